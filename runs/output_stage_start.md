# Output stage start-up

The sequencer raises `rstb` 16 logic cycles (256 ns) after `en`, which starts `fbdiv`, so that `f16` counts for the band search. It holds the output stage (`outdiv` and `dcc`) in reset with `stage_rstb` until the search has ended, and raises it with the release of `preset`, about 9 µs after `en`. A transistor run of 9 µs at 4 GHz is out of reach, so these runs raise `stage_rstb` 64 logic cycles (1024 ns) after `en`, at the end of the start step, where the sequencer raises it when the bank override skips the search. That time stands in for the end of the search. The runs hold the bank at code 1000 throughout, whereas the search steps the code through the bank while the stage is held, so they show the stage held still beside a running `fbdiv` and its start from a running oscillator, not the search itself.

Each section comes from one transistor run of the whole pll with its output stage (`outdiv`, `outbuf` and `dcc`), 150 fF on `clk_out` and the output stage's wiring estimate where the stage is a schematic. `preset` is high, the reference is low and divide-by-1 is selected. The tank is started by its own noise, as in the start-up bench, and every logic input is driven through 1 kΩ.

`f16` is counted from 20 ns after `rstb` until `stage_rstb` and must agree with the tank's rising zero crossings over 16 within 1 count. A full-swing edge runs from within 10% of one rail to within 10% of the other, and `clk_out` must give none before `stage_rstb`. The duty of `clk_out` is read in 20 ns windows from `stage_rstb`, the first from the third rising edge after `stage_rstb`, as the duty bench reads a mode that has just started, and the others over their whole cycles. Every cycle must lie within 5% of the tank's period, so a window that holds a wrong cycle is not measured. The duty has settled from the start of the stretch of windows, running to the end of the run, that lie within 0.5 points of the last window, and the stretch must last at least 3 windows.

## tt

Run in `build/stage-start/tt/start` at tt, 1.8 V and 27 °C, with the header and start-up file of the signoff sim startup run in `build/stage-start/tt/base` and the schematic netlists of that run. The tank noise was sized at 17.51 pA/sqrt(Hz). `en` rises at 5 ns, `rstb` at 261 ns and `stage_rstb` at 1029 ns, and the run ends at 1429 ns. It took 2482 s of ngspice CPU. This section is written by `make stage-start CORNER=tt`.

| Figure | Value |
|---|---|
| First full-swing rise of `f16` after `rstb` | 0.946 ns |
| Rises of `f16` from 276 ns after `en` until `stage_rstb` | 185 |
| Tank cycles over 16 in the same stretch | 184.75 |
| Tank differential peak over the 1 ns before `stage_rstb` | 1.175 V |
| Full-swing edges of `clk_out` before `stage_rstb` | 0 |
| Highest level of `clk_out` before `stage_rstb` | 0.000 V |
| Tank frequency after `stage_rstb` | 3.9514 GHz |
| First rising edge of `clk_out` after `stage_rstb` | 1.416 ns |
| `trim` at `stage_rstb` (half the supply is 0.9 V) | 0.9000 V |
| `trim` at the end of the run | 0.8136 V |

| Window after `stage_rstb`, ns | Duty, % |
|---|---|
| 0 to 20 | 54.90 |
| 20 to 40 | 53.43 |
| 40 to 60 | 52.22 |
| 60 to 80 | 51.55 |
| 80 to 100 | 51.19 |
| 100 to 120 | 51.00 |
| 120 to 140 | 50.90 |
| 140 to 160 | 50.84 |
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

The duty settles 80 ns after `stage_rstb`, from where every window lies within 0.5 points of the last window's 50.78%.

The run passes: `f16` counted the tank over 16 while `stage_rstb` was low, `clk_out` gave no full-swing edge before `stage_rstb`, and it started and settled after it.
