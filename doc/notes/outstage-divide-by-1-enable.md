# Output stage: divide-by-1 enable too slow for its half cycle at ss

In the re-sized outdiv the divide-by-1 enable `e1` first came from a clocked inverter of 1.5/1 µm, open while `ckbs` is low, as in the stage before. At ss with the estimate (`make mode-changes CORNER=ss`, commit 7a41830), every case that starts in divide by 1 failed, because `y` gave no full-swing rise within the allowance after the reset's release: `e1` climbed over about 1.1 ns in steps of one low half cycle each, since the gate had to charge the divide-by-1 NAND's 11 µm of gate and its wire. While `e1` was part way, the leg gave half-swing pulses. A clocked inverter of 6/3 µm took two half cycles, and a clocked-CMOS flip-flop whose slave drove `e1` through an inverter put `e1`'s rise 154 ps after the fall of `ckbs`, after `ckbs` had risen again.

Cause: `e1` may change only while `ckbs` is low, about 125 ps at 4 GHz, and the gate, its load and any buffer must settle in that time at ss.

Fix: a clocked-CMOS flip-flop on `ckbs` (master open while `ckbs` is high, P 4 and N 2 µm in series), whose slave (P 8, N 4 µm in series) drives `e1` itself from `e1q = NOR(hold, x1b)`, and the divide-by-1 NAND's PMOS on `e1` cut to 1 µm, since it only holds the leg off. `e1` then crosses half the supply 20 ps after the fall of `ckbs` at ss and 75 ps after it slow and cold, in scratch runs of the bench's deck with 1.5 times the estimate, and a small NMOS and PMOS hold it low in stop.
