# Trim range

Written by `make dcc-range CORNER=...` (`benches/outdiv.py --trim-range`), one section a corner. Each run drives the schematic stage through `clkbuf` from the tank's least swing, as the `outdiv` bench does, with `trim` held by a source in place of `dcc`, and reads the duty at the load in percent from the third rise after 4 ns. 'No count' means no whole cycles of the mode's period, where the output stops high or low. The limits of trim come from `dcc` alone, out of reset and active, with `y` held at one rail for 3 µs from trim at half the supply: the OTA's own output swing is what bounds trim.

## tt

Run in `build/dcc-range/tt/range` at tt, 1.8 V and 27 °C, on the schematic netlists of `build/xschem`, in 167 s of ngspice CPU.

| Mode | 0.2 V | 0.5 V | 0.8 V | 1.1 V | 1.4 V | 1.7 V |
|---|---|---|---|---|---|---|
| divide by 1 | 38.11 | 41.01 | 49.95 | 63.05 | 67.87 | 69.50 |
| divide by 2 | 46.06 | 46.87 | 49.46 | 53.48 | 54.80 | 55.17 |
| divide by 3 | 47.51 | 48.04 | 49.75 | 52.41 | 53.28 | 53.51 |

With `y` held low, `dcc` takes trim to 1.8000 V (moving +0.00 mV over the last 0.5 µs), and with `y` held high to 0.2490 V (+0.00 mV).

## ss

Run in `build/dcc-range/ss/range` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem`, in 128 s of ngspice CPU.

| Mode | 0.2 V | 0.5 V | 0.8 V | 1.1 V | 1.4 V | 1.7 V |
|---|---|---|---|---|---|---|
| divide by 1 | no count | no count | 37.69 | 82.61 | no count | no count |
| divide by 2 | 45.29 | 46.13 | 49.65 | 55.56 | 57.21 | 57.64 |
| divide by 3 | 48.01 | 48.52 | 50.73 | 54.45 | 55.54 | 55.79 |

With `y` held low, `dcc` takes trim to 1.7096 V (moving +0.00 mV over the last 0.5 µs), and with `y` held high to 0.2611 V (+0.00 mV).

## ff

Run in `build/dcc-range/ff/range` at ff, 1.89 V and -40 °C, on the schematic netlists of `build/xschem`, in 177 s of ngspice CPU.

| Mode | 0.2 V | 0.5 V | 0.8 V | 1.1 V | 1.4 V | 1.7 V |
|---|---|---|---|---|---|---|
| divide by 1 | 40.52 | 42.10 | 46.81 | 54.08 | 56.56 | 57.48 |
| divide by 2 | 45.81 | 46.45 | 48.29 | 51.32 | 52.42 | 52.78 |
| divide by 3 | 47.36 | 47.79 | 49.02 | 51.04 | 51.78 | 52.01 |

With `y` held low, `dcc` takes trim to 1.8900 V (moving +0.00 mV over the last 0.5 µs), and with `y` held high to 0.2499 V (+0.00 mV).
