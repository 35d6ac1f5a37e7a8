# sawyer-clock

sawyer-clock is the sampling-clock IP of an ADC test chip. It is an integer-N charge-pump PLL in SKY130 at 1.8 V ± 5% and -40 to 125 °C that locks an LC oscillator at 4.0 GHz to a 125 MHz reference (N = 32). Behind the oscillator, an extended-TSPC output stage divides by 1, 2 or 3 and drives the ADC's 150 fF clock load with 4.0, 2.0 or 1.333 GHz. In divide-by-3 the stage ORs its one-in-three output with a copy retimed half a cycle later, which corrects it to half duty.

```
 ref 125 MHz ──► pfd ──up/dn──► chargepump ──vctrl──┬──► vco ◄── band[3:0]        coil (pi model, Q 11)
                  ▲                  ▲            loopfilter    │ tp/tn ─────────── outside every cell
                  │ fb 125 MHz       │ preset, vmid             ├──► clkbuf ─► fbdiv: etspc_div2 + 4 × tspc_div2 ─► fb, f16
                  │                  │                          └──► clkbuf ─► outdiv (÷1/2/3) ─► outbuf ─► clk_out, 150 fF
              bias (constant-gm beta multiplier, vmid/R leg for the pump)
```

The oscillator's gain is negative (varactor gates on `vctrl`, wells on the tank), so the top level feeds the divided clock to the detector's `ref` input and the reference to its `fb` input.

## Status

Every analog block exists as first-cut transistors, and the whole transistor loop locks at the typical corner. The SystemVerilog logic, the loop model, the noise budget and the drawn output stage are not built yet. Every row that is not met, and every part that is not built, stands in `signoff/pending`, which CI prints.

Only `SIGNOFF PASS`, the last line of `signoff run`, signs the design off. Until `signoff/pending` is empty the run ends in `SIGNOFF OPEN` at best, which means that everything that failed is on that list.

## How to run

You need the tools of this machine's image (ngspice, xschem, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the project's sign-off command). The two commands below install the Python packages, netlist the cells, and run the main job and the tests:

```
make loop        # the closed transistor loop at tt, through `signoff sim`
make test        # the measurement code's tests (pytest)
```

`make loop` prints the loop's figures and the verdict of each row that the loop bench feeds. Until the loop model exists, `signoff sim` reports the model agreement row as not measured and exits non-zero, so the target instead succeeds when the bench itself has finished and written its figures (`build/loop/spec/loop/tt/figures.txt`). Set `CORNER=ss` or `CORNER=ff` for another corner.

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | netlists every xschem cell into `build/xschem/` |
| `make vco CORNER=ss` | one bench at one corner (also `pfdcp`, `outdiv`, `loop`) |
| `make cpu-time` | times 50 ns of the whole transistor deck and rewrites `runs/cpu_time.md` |
| `make signoff` | `signoff run signoff/pll.toml`, every bench at every corner, as CI does |

CI (`.ci/run`) installs what it uses, netlists every cell, runs `make test`, prints `signoff/pending` and runs `signoff run signoff/pll.toml` whole.

## Closed loop on transistors

The loop bench (`benches/loop.py`) first runs the oscillator with its two clock buffers and its bias to choose the band code whose frequency at `vmid` is nearest 4.0 GHz, then searches `vctrl` for 4.0 GHz at that code. It presets the loop filter to that voltage, finds the first feedback edge with the loop open, and then runs the whole transistor loop for 500 ns with the reference 200 ps early, in divide-by-1 mode into 150 fF. The lock error is the largest reference-to-feedback edge offset over the last 16 reference cycles, the frequency error is the feedback clock's mean frequency over those cycles, and the power is the supply's mean over them (`doc/measurements.md`).

`make cpu-time` measured 50 ns of the whole deck at tt with the stock ngspice build that CI runs: 57.6 accepted steps an oscillator cycle and 61.4 CPU seconds (`runs/cpu_time.md`), about 10 CPU-minutes for the bench's 500 ns. The stock build takes about four times as long as the faster build of a design session, and a clean-clone CI run of the earlier 1000 ns loop took over 30 CPU-minutes a corner (doc/notes/loop-cpu-time.md). At 500 ns the loop stays under the 30 minutes a corner that the plan allows for the whole transistor loop, so the loop runs on transistors at every corner and the two-run form is not used. In the clean-clone CI run below, the 500 ns closed-loop transients took 11.8, 10.0 and 16.0 CPU-minutes at tt, ss and ff. The corners run in parallel in `signoff run`. The 1000 ns runs had settled by 500 ns at every corner (5 to 16 ppm and 12 to 38 ps over the last 16 cycles).

The loop was first closed on the behavioural blocks of `behav/blocks.spice` and the blocks were swapped for transistors one group at a time. `runs/loop_swaps.md` records each step.

## Results

Every figure below is from the schematic netlists (no layout is drawn yet), in the whole `signoff run signoff/pll.toml` of a clean-clone run of `.ci/run` on this machine with the stock ngspice build (25 minutes on 8 cores, 88 CPU-minutes). It ended in SIGNOFF OPEN. "Met" means met at every corner that the row names.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Lock on transistors, edge offset over the last 16 cycles (`lock_typical`, `lock_corners`) | at most 100 ps | 18.4 ps | 39.5 ps | 14.1 ps | met |
| Frequency error over the last 16 cycles | at most 100 ppm | 5.1 ppm | 16.1 ppm | 9.0 ppm | met |
| Power in lock, divide-by-1 into 150 fF | at most 36 mW (tt) | 17.1 mW | | | met |
| Oscillator's lowest frequency (`vco_range_low`) | at most 3.90 GHz | 3.698 GHz | 3.533 GHz | 3.871 GHz | met |
| Oscillator's highest frequency (`vco_range_high`) | at least 4.10 GHz | 4.347 GHz | 4.159 GHz | 4.528 GHz | met |
| Least overlap of adjacent codes (`vco_band_overlap`) | at least 1 MHz | 54.4 MHz | 26.9 MHz | 75.8 MHz | met |
| Gain at the locking point (`vco_gain_at_lock`, own row) | 80 to 150 MHz/V | 125.1 | 88.1 | 129.7 | met |
| Reference spur (`reference_spur`, at 150 MHz/V) | at most -42 dBc | -75.0 dBc | -74.6 dBc | -77.2 dBc | met |
| Static phase error, 10 mismatch samples a corner | at most 100 ps | | | | met, worst 27.9 ps (ss) |
| Duty, divide-by-1, 2, 3, under mismatch | 50 ± 5, ± 3, ± 3 % | | | | pending: no output in 6 of 10 ss samples, divide-by-1 up to 60.4% at tt |
| Runt pulses after a change into divide-by-3 (stretch) | 0 | 0 | 0 | 0 | met (stretch) |
| Bandwidth, phase margin, jitter, lock time, model agreement | | | | | pending: no model yet |
| Logic bench, reset, calibration failure, slack, routing | | | | | pending: no logic yet |

The oscillator bench also reports the design review's figures. At code 1000 the gain peaks 0.02 V above `vmid` at tt, 0.21 V above at ss and 0.20 V below at ff. The capacitance on `vctrl` while oscillating is 0.18, 0.10 and 0.32 pF at tt, ss and ff, and the worst voltage across any pair device or bank switch at code 0000 is 1.44 V (ff). An on bank switch at code 1111 sees 1.92 V from gate to plate at ff, from the supply alone. The core draws 2.8 mA.

![Lock transient at tt](doc/img/lock_tt.png)

![Tuning curves of the 16 bank codes](doc/img/vco_tuning.png)

The plots are written by `tools/plot_lock.py` and `tools/plot_tuning.py` from that run's loop data and oscillator logs.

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
| outdiv | `cells/outdiv.sch` | `doc/cells/outdiv.md` |
| outbuf | `cells/outbuf.sch` | `doc/cells/outbuf.md` |
| pll | `spice/pll.spice` | this page |

| Bench | Command | Rows |
|---|---|---|
| vco | `benches/vco.py` | oscillator range and band overlap, gain at the locking point |
| pfdcp | `benches/pfdcp.py` | reference spur, static phase error |
| outdiv | `benches/outdiv.py` | duty in each mode, runt pulses after mode changes |
| loop | `benches/loop.py` | lock at tt and at every corner, frequency error, power |

The leaf cells are xschem schematics, netlisted with the kit's xschemrc. Several of them were first laid out by one-off placement scripts that are not kept, and every schematic is maintained by hand as the source. The levels above them, `fbdiv` and `pll`, are plain SPICE and carry the estimated wiring of every long net as plain capacitors. Every device is a kit device, and the coil's pi model is the one ideal element. Design failures met on the way are kept in `doc/notes/`, and the design review's findings with their tests in `doc/design_review.rst`.

The reference paper for the divider style is "An Ultra-Low-Voltage LC-VCO with a Frequency Extension Circuit for Future 0.5-V Clock Generation" (W. Deng, K. Okada, A. Matsuzawa), Section II.A.
