# Output stage fast and hot at low supply: divide-by-1 duty high

## What failed

At the fast and hot crossing (ff transistors, res and cap low, 1.71 V, 125 °C) the duty bench (`benches/outdiv.py`, schematic, no mismatch) gave 56.7% in divide-by-1, against the 45 to 55% of the specification's duty row. Divide-by-2 (50.8%) and divide-by-3 (49.6%) held, and no runt pulse was counted.

This is not a failure of the crossing alone. The same bench gives 58.8% in divide-by-1 at the ss corner (1.71 V, 125 °C) in the sign-off run of `signoff/pll.toml` that was in progress beside these runs, and 47.7% at ff (1.89 V, -40 °C). Low supply and high temperature push the figure up whatever the transistor corner.

## What was seen

One extra run of the bench's deck saved `ck`, `ckb` and the divider output `o` beside the load node `y`. The table gives means over the divide-by-1 window (5 to 8 ns, 11 cycles). The delays are taken at half supply. The output buffer does not invert, and its delay is close to one 250 ps cycle.

| Figure | ss corner | fast and hot | slow and cold |
|---|---|---|---|
| `ck` duty | 49.6% | 49.8% | 46.2% |
| `ck` to `o`, rising and falling | 95.0 and 100.9 ps | 75.8 and 83.9 ps | 97.1 and 100.0 ps |
| `o` duty | 52.0% | 53.0% | 47.4% |
| `o` to `y`, rising and falling | 191.8 and 208.9 ps | 162.4 and 171.6 ps | 192.8 and 203.6 ps |
| `y` duty | 58.8% | 56.7% | 51.7% |
| `y` lowest level | 0.043 V | -0.013 V | -0.055 V |

## Likely cause

In divide-by-1 every picosecond of difference between the falling and rising delays of the path adds 0.4 points of duty at `y`. Both stages behind `ck` fall later than they rise when hot: the divide-by-1 gating in outdiv by 6 to 8 ps and the output buffer into 160 fF (the load and its wiring) by 9 ps here and by 17 ps at the ss corner. At 125 °C with 1.71 V that adds 6.9 to 9.2 points to a clock that is itself close to 50%. At -40 °C the buffer's skew is about 11 ps, but `ck` runs at 46%, so the sum stays inside the row. The buffer's pull-down is the weaker side when hot, which shows as a low level that stops 43 mV above ground at the ss corner.

## Not done

The cell was not changed. The stages inside outbuf were not probed one by one, so the split of its skew between its stages is not known. Mismatch and the extracted view were not run at this crossing.
