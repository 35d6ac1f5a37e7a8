# Output stage at slow transistors with low passives: divide-by-1 duty high

## What failed

With ss transistors and res and cap low (1.71 V, 125 °C) the duty bench (`benches/outdiv.py`, schematic, no mismatch) gave 59.9% in divide-by-1, against the 45 to 55% of the specification's duty row. Divide-by-2 (50.8%) and divide-by-3 (47.5%) held, and no runt pulse was counted.

The passives play almost no part here. The output stage and its buffer hold no kit resistor, and the figure is 58.8% at the ss corner (res and cap high, same supply and temperature) in the sign-off run of `signoff/pll.toml` that was in progress beside these runs.

## What was seen

One extra run of the bench's deck saved `ck` and the divider output `o` beside the load node `y` (means over the divide-by-1 window, 5 to 8 ns, 11 cycles, at half supply).

| Figure | ss corner | ss, passives low |
|---|---|---|
| `ck` duty | 49.6% | 49.7% |
| `ck` to `o`, rising and falling | 95.0 and 100.9 ps | 94.9 and 101.1 ps |
| `o` duty | 52.0% | 52.2% |
| `o` to `y`, rising and falling | 191.8 and 208.9 ps | 190.5 and 209.7 ps |
| `y` duty | 58.8% | 59.9% |
| `y` lowest level | 0.043 V | 0.059 V |

## Likely cause

The cause is the one given in "Output stage fast and hot at low supply: divide-by-1 duty high". The divide-by-1 gating falls 6 ps later than it rises and the output buffer falls 19 ps later than it rises into 160 fF, which at 250 ps a cycle adds 10 points to a clock near 50%. The buffer's pull-down does not bring `y` to ground within the low half-cycle when hot at 1.71 V.

## Not done

The cell was not changed. Mismatch and the extracted view were not run at this crossing.
