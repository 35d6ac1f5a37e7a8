# Trim range

Written by `make dcc-range CORNER=... TEMP=...` (`benches/outdiv.py --trim-range`), one section a corner. Each run drives the schematic stage through `clkbuf` from the tank's least swing, as the `outdiv` bench does, with `trim` held by a source in place of `dcc`, and reads the duty at the load in percent over every whole cycle from 5 ns, counting only edges that cross 10% and 90% of the supply. 'No count' means that the output stopped, swung short of either threshold or ran off the mode's period somewhere in the window. Beside each duty stand the lowest high and the highest low of `y` over the window's periods, and whether every cycle reached 90% and 10% of the supply. The second table holds divide by 1 within 0.3 V of its rest, with the wiring estimate and with 1.5 times it, which the stage is sized for. The limits of trim come from `dcc` alone, out of reset and active, with `y` held at one rail for 3 µs from trim at half the supply: the OTA's own output swing is what bounds trim.

## tt

Run in `build/dcc-range/tt_27/range` at tt, 1.8 V and 27 °C, on the schematic netlists of `build/xschem`, in 298 s of ngspice CPU. Each cell gives the duty in percent, the lowest high and highest low of `y` in volts, and whether every cycle crossed 10% and 90% of the supply.

| Mode | 0.2 V: duty | high / low | full | 0.5 V: duty | high / low | full | 0.8 V: duty | high / low | full | 1.1 V: duty | high / low | full | 1.4 V: duty | high / low | full | 1.7 V: duty | high / low | full |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| divide by 1 | 35.57 | 1.68 / -0.04 | yes | 37.84 | 1.71 / -0.04 | yes | 45.18 | 1.80 / -0.04 | yes | 56.50 | 1.86 / -0.01 | yes | 60.02 | 1.86 / 0.01 | yes | 61.12 | 1.87 / 0.02 | yes |
| divide by 2 | 46.30 | 1.88 / -0.04 | yes | 46.98 | 1.88 / -0.04 | yes | 49.26 | 1.88 / -0.04 | yes | 52.90 | 1.88 / -0.05 | yes | 53.97 | 1.88 / -0.04 | yes | 54.27 | 1.88 / -0.05 | yes |
| divide by 3 | 46.90 | 1.88 / -0.04 | yes | 47.35 | 1.88 / -0.04 | yes | 48.85 | 1.88 / -0.04 | yes | 51.25 | 1.88 / -0.04 | yes | 51.96 | 1.88 / -0.04 | yes | 52.14 | 1.88 / -0.04 | yes |

Divide by 1 within 0.3 V of its rest. With the estimate the rest is the `outdiv` bench's (0.9177 V); with 1.5 times it, the rest search's best of 3 runs (0.9367 V, drifting +1.6 mV/µs).

| Wiring | -0.30 V | -0.15 V | +0.00 V | +0.15 V | +0.30 V | Every cycle full swing |
|---|---|---|---|---|---|---|
| 1 times | 0.618 V: 39.57, 1.74 / -0.04, yes | 0.768 V: 43.83, 1.78 / -0.04, yes | 0.918 V: 50.60, 1.83 / -0.03, yes | 1.068 V: 55.77, 1.85 / -0.02, yes | 1.218 V: 58.41, 1.86 / -0.00, yes | yes |
| 1.5 times | 0.637 V: 38.71, 1.72 / -0.04, yes | 0.787 V: 43.57, 1.78 / -0.04, yes | 0.937 V: 50.60, 1.83 / -0.03, yes | 1.087 V: 55.53, 1.85 / -0.02, yes | 1.237 V: 58.04, 1.86 / -0.00, yes | yes |

With `y` held low, `dcc` takes trim to 1.8000 V (moving +0.00 mV over the last 0.5 µs), and with `y` held high to 0.2490 V (+0.00 mV).

## ss

Run in `build/dcc-range/ss_125/range` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem`, in 395 s of ngspice CPU. Each cell gives the duty in percent, the lowest high and highest low of `y` in volts, and whether every cycle crossed 10% and 90% of the supply.

| Mode | 0.2 V: duty | high / low | full | 0.5 V: duty | high / low | full | 0.8 V: duty | high / low | full | 1.1 V: duty | high / low | full | 1.4 V: duty | high / low | full | 1.7 V: duty | high / low | full |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| divide by 1 | no count | 0.01 / -0.01 | no | no count | 0.01 / -0.02 | no | no count | 0.96 / -0.03 | no | no count | 1.74 / 0.18 | no | no count | 1.77 / 0.41 | no | no count | 1.77 / 0.49 | no |
| divide by 2 | 45.49 | 1.79 / -0.04 | yes | 46.19 | 1.79 / -0.04 | yes | 49.30 | 1.79 / -0.04 | yes | 54.61 | 1.79 / -0.04 | yes | 55.95 | 1.79 / -0.04 | yes | 56.30 | 1.79 / -0.04 | yes |
| divide by 3 | 46.58 | 1.79 / -0.04 | yes | 47.01 | 1.79 / -0.04 | yes | 48.97 | 1.79 / -0.04 | yes | 52.35 | 1.79 / -0.04 | yes | 53.22 | 1.79 / -0.04 | yes | 53.42 | 1.79 / -0.04 | yes |

Divide by 1 within 0.3 V of its rest. With the estimate the rest is the `outdiv` bench's (0.9422 V); with 1.5 times it, the rest search's best of 2 runs (0.9776 V, drifting -3.2 mV/µs).

| Wiring | -0.30 V | -0.15 V | +0.00 V | +0.15 V | +0.30 V | Every cycle full swing |
|---|---|---|---|---|---|---|
| 1 times | 0.642 V: no count, 0.04 / -0.03, no | 0.792 V: no count, 0.87 / -0.04, no | 0.942 V: 50.03, 1.64 / 0.03, yes | 1.092 V: no count, 1.73 / 0.17, no | 1.242 V: no count, 1.76 / 0.32, no | no |
| 1.5 times | 0.678 V: no count, 0.01 / -0.01, no | 0.828 V: no count, 0.47 / -0.04, no | 0.978 V: 49.74, 1.63 / 0.03, yes | 1.128 V: 60.26, 1.72 / 0.15, yes | 1.278 V: no count, 1.75 / 0.27, no | no |

With `y` held low, `dcc` takes trim to 1.7091 V (moving +0.00 mV over the last 0.5 µs), and with `y` held high to 0.2611 V (+0.00 mV).

## ss at -40 °C

Run in `build/dcc-range/ss_-40/range` at ss, 1.71 V and -40 °C, on the schematic netlists of `build/xschem`, in 589 s of ngspice CPU. Each cell gives the duty in percent, the lowest high and highest low of `y` in volts, and whether every cycle crossed 10% and 90% of the supply.

| Mode | 0.2 V: duty | high / low | full | 0.5 V: duty | high / low | full | 0.8 V: duty | high / low | full | 1.1 V: duty | high / low | full | 1.4 V: duty | high / low | full | 1.7 V: duty | high / low | full |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| divide by 1 | no count | 0.45 / -0.05 | no | no count | 1.27 / -0.05 | no | 44.51 | 1.59 / -0.05 | yes | 56.75 | 1.73 / 0.03 | yes | no count | 1.77 / 0.22 | no | no count | 1.77 / 0.29 | no |
| divide by 2 | 45.89 | 1.80 / -0.06 | yes | 48.38 | 1.80 / -0.06 | yes | 50.60 | 1.80 / -0.06 | yes | 53.41 | 1.80 / -0.06 | yes | 55.21 | 1.80 / -0.06 | yes | 55.70 | 1.80 / -0.06 | yes |
| divide by 3 | 48.07 | 1.80 / -0.06 | yes | 49.65 | 1.80 / -0.06 | yes | 51.02 | 1.80 / -0.06 | yes | 52.87 | 1.80 / -0.06 | yes | 54.02 | 1.80 / -0.06 | yes | 54.34 | 1.80 / -0.06 | yes |

Divide by 1 within 0.3 V of its rest. With the estimate the rest is the `outdiv` bench's (1.0086 V); with 1.5 times it, the rest search's best of 5 runs (1.0911 V, drifting -6.8 mV/µs).

| Wiring | -0.30 V | -0.15 V | +0.00 V | +0.15 V | +0.30 V | Every cycle full swing |
|---|---|---|---|---|---|---|
| 1 times | 0.709 V: 42.69, 1.55 / -0.05, yes | 0.859 V: 46.42, 1.62 / -0.04, yes | 1.009 V: 53.03, 1.70 / -0.01, yes | 1.159 V: 58.89, 1.74 / 0.07, yes | 1.309 V: 63.18, 1.76 / 0.17, yes | yes |
| 1.5 times | 0.791 V: no count, 1.22 / -0.05, no | 0.941 V: 45.97, 1.59 / -0.04, yes | 1.091 V: 53.17, 1.70 / -0.01, yes | 1.241 V: 57.83, 1.73 / 0.05, yes | 1.391 V: 60.53, 1.74 / 0.11, yes | no |

With `y` held low, `dcc` takes trim to 1.7100 V (moving +0.00 mV over the last 0.5 µs), and with `y` held high to 0.1675 V (+0.00 mV).

## ff

Run in `build/dcc-range/ff_-40/range` at ff, 1.89 V and -40 °C, on the schematic netlists of `build/xschem`, in 399 s of ngspice CPU. Each cell gives the duty in percent, the lowest high and highest low of `y` in volts, and whether every cycle crossed 10% and 90% of the supply.

| Mode | 0.2 V: duty | high / low | full | 0.5 V: duty | high / low | full | 0.8 V: duty | high / low | full | 1.1 V: duty | high / low | full | 1.4 V: duty | high / low | full | 1.7 V: duty | high / low | full |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| divide by 1 | 37.74 | 1.90 / -0.04 | yes | 39.02 | 1.91 / -0.04 | yes | 43.05 | 1.93 / -0.04 | yes | 49.62 | 1.95 / -0.04 | yes | 51.75 | 1.96 / -0.04 | yes | 52.47 | 1.96 / -0.04 | yes |
| divide by 2 | 44.79 | 1.97 / -0.04 | yes | 45.32 | 1.97 / -0.04 | yes | 46.93 | 1.97 / -0.04 | yes | 49.72 | 1.97 / -0.04 | yes | 50.66 | 1.97 / -0.04 | yes | 50.92 | 1.97 / -0.04 | yes |
| divide by 3 | 46.13 | 1.97 / -0.04 | yes | 46.48 | 1.97 / -0.04 | yes | 47.57 | 1.97 / -0.04 | yes | 49.43 | 1.97 / -0.04 | yes | 50.04 | 1.97 / -0.04 | yes | 50.20 | 1.97 / -0.04 | yes |

Divide by 1 within 0.3 V of its rest. With the estimate the rest is the `outdiv` bench's (1.1544 V); with 1.5 times it, the rest search's best of 3 runs (1.1970 V, drifting +14.4 mV/µs).

| Wiring | -0.30 V | -0.15 V | +0.00 V | +0.15 V | +0.30 V | Every cycle full swing |
|---|---|---|---|---|---|---|
| 1 times | 0.854 V: 44.47, 1.94 / -0.04, yes | 1.004 V: 48.13, 1.95 / -0.04, yes | 1.154 V: 50.19, 1.95 / -0.04, yes | 1.304 V: 51.33, 1.96 / -0.04, yes | 1.454 V: 51.94, 1.96 / -0.04, yes | yes |
| 1.5 times | 0.897 V: 45.12, 1.94 / -0.04, yes | 1.047 V: 48.48, 1.95 / -0.04, yes | 1.197 V: 50.23, 1.95 / -0.04, yes | 1.347 V: 51.22, 1.96 / -0.04, yes | 1.497 V: 51.77, 1.96 / -0.04, yes | yes |

With `y` held low, `dcc` takes trim to 1.8900 V (moving +0.00 mV over the last 0.5 µs), and with `y` held high to 0.2499 V (+0.00 mV).
