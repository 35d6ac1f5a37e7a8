# Output stage at slow and cold: divide-by-3 loses its half-cycle copy

## What failed

At the slow and cold crossing (ss transistors, res and cap high, 1.71 V, -40 °C) the duty bench (`benches/outdiv.py`, schematic, no mismatch) gave 32.8% in divide-by-3, against the 47 to 53% of the specification's duty row. Divide-by-1 (51.7%) and divide-by-2 (51.1%) held, and no runt pulse was counted. At the ss corner (1.71 V, 125 °C) the same bench gives 47.5% in divide-by-3. The run is listed in the crossing runs page (`runs/crossings.md`).

## What was seen

One extra run of the bench's deck at this crossing saved the nodes of the ÷3 path (`r3`, the copy's latch node `r3c_s`, `r3c`, the NOR output `div3_b`), with the same deck at the ss corner for comparison. In divide-by-3 the copy never switches at -40 °C.

| Node, divide-by-3 at 51 to 52.3 ns | ss, 125 °C | slow and cold, -40 °C |
|---|---|---|
| `r3` rises after ck rises | 170 ps | 167 ps |
| ck low while `r3` is high before the gate closes | 81 ps | 83 ps |
| `r3c_s` peak | 1.19 V | 0.96 V |
| `r3c` peak | 1.79 V | 0.05 V |

So the output is the bare one-in-three pulse of `r3`, about 33% duty, which is what the bench measured.

## Likely cause

`r3` is retimed on the rising edge of ck, and it arrives about 170 ps later, after ck has already fallen. The transmission gate that makes the copy is open only while ck is low, so it has the last 83 ps of that low phase to charge `r3c_s`, and its NMOS half is open for less because `ckb` is high for only 42% of the cycle at this crossing. At 125 °C that window brings `r3c_s` to 1.19 V, past the threshold of the inverter behind it. At -40 °C the slower gate reaches 0.96 V, which the following inverter, with its higher thresholds, does not take as a high. The copy then holds low and the duty correction is lost.

The margin is thin at the ss corner too, since `r3c_s` reaches only 1.19 of 1.71 V there. The note "Half-cycle copy of the ÷3 output" expected `r3` about 60 ps after ck at tt, which leaves most of the low phase to the gate. At 1.71 V and ss the retiming flip-flop takes nearly three times that.

## Not done

The cell was not changed. No run checked a fix, such as a copy taken on a full half cycle or an `r3` that settles within the high phase of ck. Mismatch and the extracted view were not run at this crossing.
