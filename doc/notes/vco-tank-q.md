# Oscillator: tank Q with the bank on stays under 9

## What failed

The plan asks for a tank Q of at least 9 with the bank fully on. An AC run of the schematic at ss, code 1111, `vctrl` at `vmid`, with the bias cell, both clkbuf instances and the loop's wiring (a scratch deck, not part of the testbench) gives a loaded Q of 6.45 at 3.61 GHz, and 7.28 at code 0000 (4.20 GHz). Q is read from the differential admittance Y of the tank at its non-oscillating operating point as (w/2)(dB/dw)/G, where B is the imaginary part of Y, w the frequency where B crosses zero, and G the tank's loss: the real part of Y plus gm/2 of one pair device.

## Cause

The loss at ss, code 1111, 3.61 GHz is 3.35 mS, made up as follows:

| Part | Loss | How it was found |
|---|---|---|
| coil, pi model with Q 11 at 4.0 GHz | 2.11 mS | AC run of the coil alone, `ct` grounded |
| pair output conductance, gds/2 | 0.49 mS | operating point, gds of one device 0.99 mS |
| bank switches, all on | about 0.35 mS | the same run with every switch twice as wide lost 0.18 mS less |
| both clkbuf inputs | 0.26 mS | the same run without the clkbuf instances |
| varactors and the rest | about 0.14 mS | remainder |

The coil alone has Q = 10.2 at 3.61 GHz, since its series resistance is fixed and its Q falls with frequency. A tank Q of 9 at the bottom of the band would leave every other part together about 13% of the coil's own loss, and the bank switches alone take 17%. Without the pair and the buffers the tank reaches Q = 8.3.

## Attempts

Each attempt was an AC run like the one above, at the pair, current and varactor sizes of its time, so the figures compare within a row and not down the column.

| Attempt | Loaded Q at ss, code 1111 | Why it was kept or not |
|---|---|---|
| bank switches twice as wide | 6.65 to 7.04 | kept out: the off switches' capacitance cut the span by 1.9% (code 0000 fell from 4.158 to 4.079 GHz), which the range rows cannot spare |
| clkbuf first-stage feedback resistor four times longer (0.35 x 40 µm) | 6.41 to 6.65 | kept |
| cap_var_hvt in place of cap_var_lvt, ten a side | 6.62 to 6.58 | kept for the gain at ss (doc/notes/vco-core-current.md), no help to Q |

The row stays open at 6.45 loaded and 8.3 for the passive tank. Raising it needs a coil of higher Q, which is outside every drawn block, or a bank switch with less on resistance for its off capacitance than `nfet_01v8` gives.
