# Oscillator: low-threshold bank switches give no tank Q

## What failed

The loaded tank Q with the bank fully on stays at 6.50 at ss (oscillator bench, `tank_q_code1111`, schematic), under the 9 that the tuning budget asks for. The three earlier attempts are in "Oscillator: tank Q with the bank on stays under 9".

## Attempt

The four bank switches (M10, M20, M30, M40) were made `nfet_01v8_lvt` of the same size, to lower their on resistance for the same off capacitance. A scratch copy of the bench's own AC run (ss, code 1111, `vctrl` at `vmid`, bias cell, both clkbuf instances and the loop's wiring, bank plates 3.91 µm wide) gave:

| Switches | Loss | Loaded Q | Start-up gain |
|---|---|---|---|
| nfet_01v8 | 3.315 mS | 6.50 | 3.10 |
| nfet_01v8_lvt | 3.312 mS | 6.51 | 3.10 |

With its gate at the supply and its plates at 0 V, the switch is driven far beyond either threshold, so the lower threshold changes its on resistance by a few percent and the loss by 3 µS. It also raised code 0000 at ss by 10 MHz through its smaller off capacitance, which the span does not need. The switches stay `nfet_01v8`.

## Why the row stays open

At 3.62 GHz the coil model alone has Q = 10.2 and takes 2.11 mS of the 3.31 mS. A loaded Q of 9 allows 2.39 mS in all, which leaves 0.28 mS for everything else, while the output conductance of the pair alone is about 0.49 mS (gds/2 of one device). The row therefore needs a coil of higher Q, which lies outside every drawn block, or a pair with much lower output conductance. A longer pair channel was not tried, because it needs a wider device for the same gm and so adds capacitance to a tank whose span the range rows already fix. The row stays listed with its best figure, 6.50 at ss.
