# Output stage start-up

The sequencer holds the output stage in reset while the oscillator starts, and raises `rstb` 16 logic cycles (256 ns) after `en`. Each section comes from one transistor run of the whole pll with its output stage (`outdiv`, `outbuf` and `dcc`), 150 fF on `clk_out` and the output stage's wiring estimate where the stage is a schematic. The bank is at code 1000 with `preset` high, the reference is low and divide-by-1 is selected. The tank is started by its own noise, as in the start-up bench, and every logic input is driven through 1 kΩ.

A full-swing edge runs from within 10% of one rail to within 10% of the other. The duty of `clk_out` is read in 20 ns windows from `rstb`, the first from the third rising edge after `rstb`, as the duty bench reads a mode that has just started, and the others over their whole cycles. Every cycle must lie within 5% of the tank's period, so a window that holds a wrong cycle is not measured. The duty has settled from the start of the stretch of windows, running to the end of the run, that lie within 0.5 points of the last window, and the stretch must last at least 3 windows.

## tt

Run in `build/stage-start/tt/start` at tt, 1.8 V and 27 °C, with the header and start-up file of the signoff sim startup run in `build/stage-start/tt/base` and the schematic netlists of that run. The tank noise was sized at 17.52 pA/sqrt(Hz). `en` rises at 5 ns and `rstb` at 261 ns, and the run ends at 661 ns. It took 1069 s of ngspice CPU. This section is written by `make stage-start CORNER=tt`.

| Figure | Value |
|---|---|
| Tank differential peak over the 1 ns before `rstb` | 1.176 V |
| Tank frequency after `rstb` | 3.9513 GHz |
| Full-swing edges of `clk_out` before `rstb` | 0 |
| First rising edge of `clk_out` after `rstb` | 1.578 ns |
| `trim` at `rstb` (half the supply is 0.9 V) | 0.9000 V |
| `trim` at the end of the run | 0.8151 V |

| Window after `rstb`, ns | Duty, % |
|---|---|
| 0 to 20 | 54.91 |
| 20 to 40 | 53.45 |
| 40 to 60 | 52.22 |
| 60 to 80 | 51.55 |
| 80 to 100 | 51.19 |
| 100 to 120 | 51.00 |
| 120 to 140 | 50.90 |
| 140 to 160 | 50.85 |
| 160 to 180 | 50.82 |
| 180 to 200 | 50.80 |
| 200 to 220 | 50.79 |
| 220 to 240 | 50.79 |
| 240 to 260 | 50.78 |
| 260 to 280 | 50.78 |
| 280 to 300 | 50.78 |
| 300 to 320 | 50.78 |
| 320 to 340 | 50.78 |
| 340 to 360 | 50.78 |
| 360 to 380 | 50.78 |
| 380 to 400 | 50.78 |

The duty settles 80 ns after `rstb`, from where every window lies within 0.5 points of the last window's 50.78%.

## ss

Run in `build/stage-start/ss/start` at ss, 1.71 V and 125 °C, with the header and start-up file of the signoff sim startup run in `build/stage-start/ss/base` and the schematic netlists of that run. The tank noise was sized at 19.98 pA/sqrt(Hz). `en` rises at 5 ns and `rstb` at 261 ns, and the run ends at 661 ns. It took 1067 s of ngspice CPU. This section is written by `make stage-start CORNER=ss`.

| Figure | Value |
|---|---|
| Tank differential peak over the 1 ns before `rstb` | 1.119 V |
| Tank frequency after `rstb` | 3.8186 GHz |
| Full-swing edges of `clk_out` before `rstb` | 0 |
| First rising edge of `clk_out` after `rstb` | 2.379 ns |
| `trim` at `rstb` (half the supply is 0.855 V) | 0.8550 V |
| `trim` at the end of the run | 0.8836 V |

| Window after `rstb`, ns | Duty, % |
|---|---|
| 0 to 20 | 47.61 |
| 20 to 40 | 48.73 |
| 40 to 60 | 49.71 |
| 60 to 80 | 50.17 |
| 80 to 100 | 50.39 |
| 100 to 120 | 50.49 |
| 120 to 140 | 50.54 |
| 140 to 160 | 50.57 |
| 160 to 180 | 50.58 |
| 180 to 200 | 50.59 |
| 200 to 220 | 50.59 |
| 220 to 240 | 50.59 |
| 240 to 260 | 50.59 |
| 260 to 280 | 50.59 |
| 280 to 300 | 50.59 |
| 300 to 320 | 50.59 |
| 320 to 340 | 50.59 |
| 340 to 360 | 50.59 |
| 360 to 380 | 50.59 |
| 380 to 400 | 50.59 |

The duty settles 60 ns after `rstb`, from where every window lies within 0.5 points of the last window's 50.59%.
