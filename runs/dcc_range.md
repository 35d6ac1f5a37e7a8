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
