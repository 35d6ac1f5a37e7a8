# Output stage: first divide-by-1 high after a change from divide by 3 misses 90% at ss

With the full-swing reader, the outdiv bench's mode change run counts one runt at ss and one slow and cold, where the earlier reader counted none in the same waveforms (`signoff sim signoff/pll.toml outdiv --corner ss --samples 0 -j 1`, schematic with the wiring estimate, commit f3aebf7). The change from divide by 3 into divide by 1 holds `load` from 60 to 76 ns, and divide by 1 starts again at about 77.6 ns. Its first high peaks at 1.49 V at ss (77.93 ns) and 1.47 V slow and cold (77.68 ns), under the 1.54 V of 90% of 1.71 V. The later highs reach 1.57 to 1.62 V.

Cause: this run starts the corrector from reset, so `trim` sits near half the supply, and at ss divide by 1 reaches its rails at the load only near its own trim rest. Its highs are within 0.1 V of the threshold in every cycle, and the first after the gap falls short. The earlier reader took edges within a band 10% of the trace's own swing wide, so a high of 1.49 V counted as an ordinary pulse.

Fix: none in the bench, which now reports the pulse. The row `mode_change_runts` is a stretch row and gates nothing. The pulse comes from the stage's divide-by-1 drive and is left to the cell.

## With the corrector's memory

With one capacitor a mode in `dcc`, and on the stronger divide-by-1 drive of attempt 2 in the note "Output stage: divide by 1 swings fully only near its trim rest at ss", which the cell did not keep, the same run still counts one runt at ss and one slow and cold (`signoff sim signoff/pll.toml outdiv --corner ss --at temp=125 --samples 0`, working tree on commit 9eb5e4e). At ss the first high after the change peaks at 1.43 V, and the next ones at 1.66 and 1.69 V, with `trim` at 0.87 V, above divide by 1's rest of 0.77 V, so the corrector no longer explains it.

A scratch rerun of that deck to 79 ns, saving the divide-by-1 leg, shows the cause. `e1` rises while `ckbs` is low, from 77.22 ns, but when `ckbs` first rises, at 77.36 ns, `e1` stands at only 1.44 to 1.48 V. The divide-by-1 NAND's NMOS on `e1` then pulls `div1_b` down to only 0.16 V and for a shorter time than in the later cycles (0.07 V), so the first pulse of `o` is about 100 ps wide against about 120 ps later, and outbuf shortens it further.

Attempts 1 to 3 ran in the same scratch deck on that cell, and 4 and the fix on the cell as kept, with the sizes of 6427df0 in outbuf and the output NAND:
1. The NMOS on `e1` 7 µm in place of 5: the first high peaks at 1.56 V and the later ones at 1.73 V. But the stronger leg moves divide by 1's duty up by 4 points at tt and 10 at ss at a held trim, so every rest moves, and after the corrector re-centres the first pulse shortens again.
2. The same at 9 µm: first high 1.59 V, later highs 1.75 V, with the duty moved as in 1.
3. The slave's data PMOS 14 µm in place of 8: the larger load on `e1m` slowed `e1` instead (1.38 V when `ckbs` first rises), and the first high fell to 1.23 V.

4. The master's data NMOS 6 µm in place of 2 and the slave's data PMOS 11 µm in place of 8. Neither loads a clock trunk. `e1` stood at 1.69 V when `ckbs` first rose, and the first high peaked at 1.55 V with the later ones unchanged. But the wider slave device loads `e1m`, whose rise at a change out of divide by 1 then took two master phases: `e1` dipped to 1.35 V in between, and the last divide-by-1 pulse before the gap peaked at 1.52 V at ss (the `outdiv` bench's mode-change run on the cell of 6427df0's sizes with this flip-flop, and a scratch rerun of it to 12 ns).

Fix: the master's data devices wider both ways, PMOS 6 µm and NMOS 8 µm in place of 4 and 2, and the slave as it was (`cells/outdiv.sch`, devices M145 and M148). In a scratch rerun of the mode-change run at ss to 79 ns, on the cell of 6427df0's sizes with `dcc`'s capacitors from reset, no pulse from 8 to 79 ns missed a threshold: the last highs before the change into divide by 2 peaked at 1.65 V, and the first highs after the change from divide by 3 at 1.57, 1.63 and 1.64 V. The first high still comes out about 0.07 V under the later ones, since it starts from nodes that have sat at their rails through the gap, and clears the 1.54 V of 90% by about 30 mV; `make mode-changes` at ss and in the ss mismatch samples, with divide by 1 at its own rest, judges it (runs/mode_changes.md).

## At divide by 1's own rest

With each mode's capacitor at its own rest, `make mode-changes` still fails at ss and slow and cold on the first divide-by-1 high after a change or a reset and on the last before a change out of it (runs/mode_changes.md, schematic, working tree on commit 9eb5e4e and, for the ten ss mismatch samples, f514fff). In the samples 49 of the 90 cases pass, and all 41 that fail start in, leave or enter divide by 1.

A scratch rerun of the slow and cold change from divide by 2 into divide by 1 (the deck of that make run, `m21_p0_s0`, saving the leg and outbuf's inner nodes) shows where the pulse is lost. `e1` stands at 1.50 V 20 ps before `ckbs` first rises, so the enable is no longer late. The first pulse of `o` is about 102 ps wide at half the supply and the next ones 110 and 115 ps, and each of outbuf's stages shortens the first pulse a little more, because it starts from nodes that sat at their rails through the gap while the later ones start from the partial swing of the running clock. `b2`'s first high peaks at 1.59 V against 1.72 V later, and `y`'s first high is 80 ps wide and peaks at 1.48 V against 125 ps and 1.69 V for the second. The loss is the divide-by-1 path's lack of bandwidth at ss and slow and cold, the same that leaves it full swing only near its trim rest (note "Output stage: divide by 1 swings fully only near its trim rest at ss"), and the cases stay on `signoff/pending` until that is mended.
