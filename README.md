# sawyer-clock

sawyer-clock is the sampling-clock IP of an ADC test chip. It is an integer-N charge-pump PLL in SKY130 at 1.8 V ± 5% and -40 to 125 °C that locks an LC oscillator at 4.0 GHz to a 125 MHz reference (N = 32). Behind the oscillator, an extended-TSPC output stage divides by 1, 2 or 3 and drives the ADC's 150 fF clock load with 4.0, 2.0 or 1.333 GHz. In divide-by-3 the stage ORs its one-in-three output with a copy retimed half a cycle later, which corrects it to half duty.

```
 ref 125 MHz ──► pfd ──up/dn──► chargepump ──vctrl──┬──► vco ◄── band[3:0]        coil (pi model, Q 11)
                  ▲                  ▲            loopfilter    │ tp/tn ─────────── outside every cell
                  │ fb 125 MHz       │ preset, vmid             ├──► clkbuf ─► fbdiv: etspc_div2 + 4 × tspc_div2 ─► fb, f16
                  │                  │                          └──► clkbuf ─► outdiv (÷1/2/3) ─► outbuf ─► clk_out, 150 fF
                  │                  │                                     active │             trim ▲         │
              bias (constant-gm beta multiplier, vmid/R leg for the pump)         └────── dcc ───────┴─ mean ──┘
```

The oscillator's gain is negative (varactor gates on `vctrl`, wells on the tank), so the top level feeds the divided clock to the detector's `ref` input and the reference to its `fb` input.

## Status

Every analog block exists as transistors, and the loop locks at tt, ss, ff and slow and cold in the specification's two-run form. The SystemVerilog logic (`rtl/`, `doc/logic.md`) runs the start-up, the band search and the lock detection, and its benches close their loops around the real-number loop model (`model/`, `doc/model.md`), whose parameters the `model` bench fits from block simulations at each corner. The output stage (`outdiv`, `outbuf` and the duty-cycle corrector `dcc`) is sized to the floorplans in its cell pages: every schematic run carries the estimate of `spice/outstage_wiring.spice`, each net's wire at its floorplan length, and the stage was sized to count and hold its duty with 1.5 times it at ss and slow and cold. Only the selected divider's clocks run, a reset parks the output low before the stage's clock stops, and the stage has its own reset, `stage_rstb`, which the logic holds low until the band search ends. The stage draws 12.0 to 12.8 mW at tt in every mode, within its 13, and the loop within its 36 mW. `dcc` holds the mean of the output at half the supply in every mode through a trim on `outbuf`'s first stage, with one integrating capacitor for each mode, so a mode change restarts at the new mode's own rest, and the duty benches start it at rest and read every duty from full-swing cycles only. The stage is not drawn yet, and it does not count at 4.5 GHz at ss, which the plan asks for. At ss divide by 1 swings fully only near its trim rest, not within the 0.3 V that the plan asks, and there the first or last divide-by-1 pulse around a mode change or a reset misses 90% of the supply. The noise budget and the logic's flow through OpenROAD are not built yet. Every row that is not met, and every part that is not built, stands in `signoff/pending`, which CI prints.

Only `SIGNOFF PASS`, the last line of `signoff run`, signs the design off. Until `signoff/pending` is empty the run ends in `SIGNOFF OPEN` at best, which means that everything that failed is on that list.

## How to run

You need the tools of this machine's image (ngspice, xschem, Icarus Verilog, Yosys, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the project's sign-off command). The two commands below install the Python packages, netlist the cells, and run the main job and the tests:

```
make loop        # the closed loop at tt, through `signoff sim`
make test        # the measurement code's, model's and logic's tests (pytest)
```

`make loop` prints the loop's figures and the verdict of each row that the loop bench feeds. `signoff sim` exits non-zero while any row that the bench feeds is open, so the target succeeds when the bench itself has finished and written its figures (`build/loop/spec/loop/tt/figures.txt`). Set `CORNER=ss` or `CORNER=ff` for another corner.

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | netlists every xschem cell into `build/xschem/`, beside the cells written as SPICE |
| `make mode-changes CORNER=ss` | the 36 mode changes of the output stage and a reset with the clock running at each of three phases in each mode, every case from the old mode's rest, recorded in `runs/mode_changes.md` |
| `make settling CORNER=ss` | the corrector's settling after reset in each mode and after each of the six mode changes, recorded in `runs/dcc_settling.md` |
| `make dcc-range CORNER=ss` | the duty of every mode against a held trim, and where `dcc` leaves trim with `y` held at each rail, recorded in `runs/dcc_range.md` |
| `make duty-spread CORNER=ss` | the duty of every mode over 30 mismatch samples, recorded in `runs/duty_spread.md` |
| `make stage-start CORNER=tt` | the whole loop from `en`, with `fbdiv` released 256 ns later as the logic does and the output stage 1024 ns after `en` in place of the end of the band search, recorded in `runs/output_stage_start.md` |
| `make outstage-wiring CORNER=ss` | every mode of the output stage at rest with its wiring estimate and with 1.5 times it, and its dividers' count with 1.5 times it at 4.5 GHz at ss or at the oscillator's highest frequency at ff (`TEMP=-40` with `CORNER=ss` for slow and cold), recorded in `runs/outstage_wiring.md` |
| `make vco CORNER=ss` | one bench at one corner (also `pfdcp`, `outdiv`, `model`, `startup`, `loop`) |
| `make logic` | the logic's Icarus benches around the model, once |
| `make model-params` | rewrites `model/params/{tt,ss,ff}.par` from the model bench at each corner |
| `make cpu-time` | times the loop bench at tt, part by part, and rewrites the loop's part of `runs/cpu_time.md` |
| `make signoff` | `signoff run` on `signoff/outdiv.toml` and `signoff/pll.toml`, every bench at every corner, as CI does |

CI (`.ci/run`) installs what it uses, netlists every cell, runs `make test`, prints `signoff/pending` and runs `signoff run` whole on `signoff/outdiv.toml` (the output stage and its `outstage` bench) and on `signoff/pll.toml` (the loop), planted faults included.

## Closed loop

The whole transistor deck takes about 44 CPU-minutes a corner for a settled run with the stock ngspice that CI runs (56.6 accepted steps an oscillator cycle), more than the 30 minutes a corner that the specification allows. The loop bench (`benches/loop.py`) therefore uses the specification's two-run form, and each figure names its run (`doc/measurements.md`).

1. **Settling run.** The transistor bias, detector, pump and loop filter, with the detector driven as in `pll` (its `ref` port from a real `tspc_div2`, its `fb` port through the pll's input path), close the loop around a behavioural oscillator and divider fitted at that corner from the oscillator bench's tuning line, with the varactors' capacitance on `vctrl`. It starts from the preset `vctrl` with the reference 200 ps early and runs 200 reference cycles. It gives the lock error, the frequency error, the settling drift, the spur from its own `vctrl`, its settled offset against the pump bench's null, and the step response that the model is compared with.
2. **Transistor run.** The whole transistor `pll`, in divide-by-1 mode into 150 fF, for ten reference cycles started near lock, with the corrector's `trim` at its divide-by-1 rest from the `outdiv` bench's own rest search. It gives the count of oscillator cycles in every feedback period, the sign of the correction, and the power. The power is printed only once `clk_out` has given 32 full-swing rising edges in every feedback period of its window, each period's bounds moved half a tank cycle from the output's rises.

The bench measures the pump and the oscillator itself first, since benches share no results, and runs their benches in the fit form that leaves out what no fit reads (`doc/model.md`). `runs/cpu_time.md` records its CPU time part by part (`make cpu-time`).

The loop was first closed on the behavioural blocks of `behav/blocks.spice`, and the blocks were swapped for transistors one group at a time. `runs/loop_swaps.md` records each step.

## Logic and model

The logic (`rtl/`) divides the reference by two for its 62.5 MHz clock, holds the preset while it counts `f16` against the reference in Gray-read free-running counters, searches the bank in four binary decisions and a final comparison of the two codes around the crossing, releases the preset and with it the output stage's own reset `stage_rstb`, and watches lock on the accumulated count difference. `rstb` resets only the feedback divider, so `f16` counts while the output stage is held. The `logic` bench runs its cases around the loop model at the committed fits of each corner (`model/params/`), and a reset test fails on any unknown output. `doc/logic.md` gives the sequence, the register map and the cases.

The model (`model/pll_model.sv`) is what a chip team integrates for long runs. The `model` bench measures the pump, the oscillator, the filter, the start-up and the preset at its corner, writes the fitted parameters, prints the bandwidth and margin from the loop's equations with the sampling lag, checks them against the model's response to a small phase modulation, and runs the cold start under the logic at five reference placements for the lock time.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 6427df0 (the stock ngspice, 8 processors), which ran `signoff run` on `signoff/outdiv.toml` and on `signoff/pll.toml`. It passed its tests, and both runs ended in `SIGNOFF OPEN`: every row that failed stands in `signoff/pending`, and the three planted faults of the loop were caught. It took 40 minutes 45 seconds of wall time, over the 30 minutes that CI aims at, and 229 CPU-minutes of user time (`/usr/bin/time` around `.ci/run`, alone on the machine). Every cell is simulated from its schematic, the output stage carries its floorplan's wiring estimate, and the duty rows start the corrector at rest and count only full-swing cycles.

A later clean-clone run of `.ci/run` on commit 7457245, which added the corrector's capacitor for each mode, passed its 560 tests, ended `SIGNOFF OPEN` on `signoff/outdiv.toml` and `SIGNOFF FAIL` on `signoff/pll.toml`, whose only failing row was `lock_slow_cold`: the loop bench's rest search for the corrector ran away from divide by 1's rest slow and cold. The commit after it mends the search, and a `signoff sim` run of the loop bench at ss and -40 °C on it then met the row with 24.5 ps; the whole of CI has not been run again on it. In the run of 7457245 the output stage drew 12.15, 12.12 and 12.86 mW at tt in divide by 1, 2 and 3, the duty rows read 48.6 to 51.5% over the 30 mismatch samples of each mode, and the stretch row `mode_change_runts` counted no runt at tt, ss and ff (26 at ss in the run of 6427df0) and one slow and cold. It took 51 minutes 11 seconds of wall time and 254 CPU-minutes, with make targets of the output stage running on the machine during its first 10 minutes. The table below is from the run of 6427df0.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| `loop_bandwidth` | 2 to 6 MHz | 4.30 | 3.56 | 4.61 | model, fitted by the model bench |
| `phase_margin` | at least 55° | 63.0 | 65.3 | 61.0 | model, model bench |
| `lock_time`, cold start under the logic | at most 15 µs | 10.39 | 10.85 | 10.35 | model, model bench |
| `lock_corners`, settling run | at most 100 ps | 10.2 | 16.8 | 4.0 | schematic, loop bench |
| `lock_slow_cold`, settling run | at most 100 ps | | 24.5 (−40 °C) | | schematic, loop bench |
| `loop_settled` | at most 2 ps | 0.32 | 0.30 | 0.06 | schematic, loop bench |
| `model_agreement` | at most 20% | 1.47 | 0.82 | 1.55 | schematic against model, loop bench |
| `loop_count`, `loop_correction_sign`, transistor run | 0, 1 | 0, 1 | 0, 1 | 0, 1 | schematic, loop bench |
| `power`, transistor run | at most 36 mW | 24.0 | 20.9 | 28.0 | schematic, loop bench |
| `stage_power`, largest mode | at most 13 mW | 12.86 | 10.95 | 14.78 | schematic, outdiv bench (the row holds tt) |
| `pump_gain_linearity` | 0.85 to 1.15 | 1.064 | 1.066 | 1.054 | schematic, pfdcp bench |
| `pump_gain_error`, 10 samples | at most 15% | 10.4 | | | schematic, pfdcp bench |
| `static_phase_error`, 10 samples | at most 100 ps | 32.2 | 52.3 | 21.5 | schematic, pfdcp bench |
| `reference_spur`, at the measured gain | at most −42 dBc | −58.7 | −62.2 | −58.0 | schematic, pfdcp bench |
| `vco_clock_margin` | at least 1.5 | 30.9 | 10.1 | 48.7 | schematic, vco bench (3.67 slow and cold) |
| `vco_tank_q` | at least 9 | **6.33** | **6.50** | **5.91** | schematic, vco bench; pending |
| `startup_time`, `preset_settling` | at most 1000 ns | 82, 310 | 115, 360 | 48, 260 | schematic, startup bench |
| `logic_bench`, `logic_calibration_failure`, `logic_reset` | 0, 1, 0 | 0, 1, 0 | | | model and RTL, logic bench |
| `duty_div1`, 10 samples | 45 to 55% | 50.4 to 51.5 | 50.3 to 51.4 | 50.3 to 51.3 | schematic, outdiv bench |
| `duty_div2`, 10 samples | 47 to 53% | 49.7 to 50.8 | 49.6 to 50.8 | 49.5 to 50.5 | schematic, outdiv bench |
| `duty_div3`, 10 samples | 47 to 53% | 49.2 to 50.3 | 49.4 to 50.6 | 48.9 to 49.9 | schematic, outdiv bench |
| `dcc_rest_drift`, 10 samples | at most 100 mV/µs | 27.5 | 27.4 | 28.2 | schematic, outdiv bench |
| `duty_div1` to `duty_div3`, slow and cold; fast and hot | as above | | 50.96, 50.28, 50.01 | 50.51, 49.95, 49.49 | schematic, outdiv bench |
| `outstage_duty_div3` and the three wiring rows | | | | | outdiv is drawn only in part; pending |
| Jitter, flow rows | | | | | pending (`signoff/pending`) |

The output stage is being drawn in Magic, one hand-placed script a cell under `layout/` (`make layout` writes the GDS under `build/layout`). outbuf (33.2 by 8.1 µm, 268.9 µm²) and dcc (47.6 by 30.3 µm, 1442.3 µm²) pass the kit's KLayout deck and Magic's full rules with no error and match their schematics in LVS (`signoff run signoff/outdiv.toml`, areas as signoff gives them). dcc is signed off in `signoff/outdiv.toml`. outbuf is left out of it, because its inner nets extract at 4.2 to 9.3 fF against estimates of 0.9 to 1.8 fF and it must be redrawn. outdiv is drawn only in part, so the stage's total area is not known yet, and every duty row above still runs on the three schematics.

At tt the output stage draws 12.15, 12.12 and 12.86 mW in divide by 1, 2 and 3: the output clkbuf 4.68 mW, outdiv 3.03, 5.07 and 6.52 mW, outbuf 4.40, 2.33 and 1.63 mW, and dcc 0.04 mW (outdiv bench, same run). Before its re-sizing the stage drew 35.5 mW and the loop 47.3 mW.

On a 2-core machine 229 CPU-minutes is about 1.9 hours if both cores stay busy, at the edge of CI's two hours; `ci_two_cores` in `signoff/pending` holds it open (runs/cpu_time.md).

![Lock transient at tt](doc/img/lock_tt.png)

![Tuning curves of the 16 bank codes](doc/img/vco_tuning.png)

The plots are written by `tools/plot_lock.py` and `tools/plot_tuning.py` from an earlier run's loop data and oscillator logs, before the two-run form.


## Cells and benches

| Cell | Source | Page |
|---|---|---|
| bias | `cells/bias.sch` | `doc/cells/bias.md` |
| pfd | `cells/pfd.sch` | `doc/cells/pfd.md` |
| chargepump | `cells/chargepump.sch` | `doc/cells/chargepump.md` |
| loopfilter | `cells/loopfilter.sch` | `doc/cells/loopfilter.md` |
| vco | `cells/vco.sch`, coil in `models/coil.spice` | `doc/cells/vco.md` |
| clkbuf | `cells/clkbuf.sch` | `doc/cells/clkbuf.md` |
| etspc_div2 | `cells/etspc_div2.sch` | `doc/cells/etspc_div2.md` |
| tspc_div2 | `cells/tspc_div2.sch` | `doc/cells/tspc_div2.md` |
| fbdiv | `spice/fbdiv.spice` | `doc/cells/fbdiv.md` |
| outdiv | `cells/outdiv.sch`, wiring estimate in `spice/outstage_wiring.spice` | `doc/cells/outdiv.md` |
| outbuf | `cells/outbuf.sch` | `doc/cells/outbuf.md` |
| dcc | `cells/dcc.sch` | `doc/cells/dcc.md` |
| pll | `spice/pll.spice` | this page |

| Bench | Command | Rows |
|---|---|---|
| vco | `benches/vco.py` | oscillator range and band overlap, gain at the locking point |
| pfdcp | `benches/pfdcp.py` | reference spur, static phase error |
| outdiv | `benches/outdiv.py` | duty in each mode from the oscillator's own least swing with the corrector at rest, its remaining drift, runt pulses after mode changes |
| outstage | `benches/outstage.py` (in `signoff/outdiv.toml`) | divide-by-3 duty of the stage, buffer and corrector alone behind clkbuf with the corrector at rest, and the wiring that the run carries; every other duty case is judged by the outdiv bench |
| loop | `benches/loop.py` | lock, frequency error, settling, model agreement (settling run); count, sign, power (transistor run) |
| model | `benches/model.py` | bandwidth, phase margin, lock time |
| startup | `benches/startup.py` | start-up time, preset settling |
| logic | `benches/logic.py` | logic bench, calibration failure, reset |

Every leaf cell is an xschem schematic, netlisted with the kit's xschemrc. Several of them were first laid out by one-off placement scripts that are not kept, and every schematic is maintained by hand as the source. The levels above them, `fbdiv` and `pll`, are plain SPICE and carry the estimated wiring of every long net as plain capacitors. Every device is a kit device, and the coil's pi model is the one ideal element. Design failures met on the way are kept in `doc/notes/`, and the design review's findings with their tests in `doc/design_review.rst`.

The reference paper for the divider style is "An Ultra-Low-Voltage LC-VCO with a Frequency Extension Circuit for Future 0.5-V Clock Generation" (W. Deng, K. Okada, A. Matsuzawa), Section II.A.
