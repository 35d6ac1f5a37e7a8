# Loop measurements

The loop bench (`benches/loop.py`) closes the loop twice at each corner, because the whole transistor deck takes too long to settle within the CPU time that CI allows a corner. Both runs are schematic simulations.

- The settling run keeps the bias, detector, pump and loop filter on transistors, with their wiring from the `pll` level, and replaces the oscillator, both clock buffers and the first four divider stages with a behavioural oscillator that gives the divide-by-16 clock (`behav/settling.spice`). The last `tspc_div2` of `fbdiv` is on transistors and drives the detector's `ref` port, and the reference comes in on its `fb` port through 1 kΩ, as in `pll`. The run starts from the preset `vctrl` with the reference 200 ps early and runs 200 reference cycles.
- The transistor run is the whole `pll` on transistors in divide-by-1 mode into 150 fF for ten reference cycles, started in lock with the feedback edge 40 ps later than the settling run's settled offset.

Both runs start the detector's two flip-flops cleared, by `.ic` on their evaluate nodes (`ub`, `db`), which are dynamic and which only leakage would otherwise set at the operating point.

The code is in `sawyer/waves.py` and `sawyer/loopmeas.py` and uses Python 3.11 with numpy alone. Every function takes times in seconds and returns the units in its name.

## The behavioural oscillator

The settling run's oscillator is fitted at the bench's own corner from the oscillator bench that it runs first, through the model's fit (`sawyer/fit.py`). Its frequency against `vctrl` is the locking code's tuning line as the model takes it, on a 5 mV grid, divided by 16 and given to an XSPICE `d_osc`. Its clock has 50 ps edges at the supply's level through 1 kΩ, the drive that the pump bench gives `f16`. The capacitance on `vctrl` is the varactors' capacitance while the tank runs (`ctrl_cap_pf`), as a plain capacitor.

The divider by 16 has no delay of its own. A constant delay in the feedback path moves only the phase at which the oscillator runs in lock, not the offset at the detector's ports, and it adds a phase lag of 2π f τ, under 0.5° at 2 MHz for the half nanosecond of `clkbuf`, `etspc_div2` and three `tspc_div2`.

The preset is the control voltage at which that tuning line gives 4.0 GHz, and the first reference edge comes 200 ps before the first feedback edge that a short run with the reference held low finds.

## The transistor run

The corrector's `trim` starts at its divide-by-1 rest, since the run starts in lock, long after the logic released the output stage. The bench finds that rest with the `outdiv` bench's rest search (section "Corrector at rest") on the run's own cells and prints it as `trim_start_v`. A search that ends still drifting by more than 30 mV/µs fails the bench (note "Loop: clk_out stopped for 30 ns slow and cold with trim at half the supply").

Two short runs of the same deck, with the reference held low and the feedback divider and the output stage in reset for the first 3 ns (`rstb` and `stage_rstb` rise together), set the run's start:

1. From the settling run's lock voltage, the tank's frequency and the mean `vctrl` from 1 to 3 ns give the offset of the transistor tank from the tuning line, and how far `vctrl` drops as the tank starts (note "Transistor run started off its lock"). The filter is preset to the voltage at which the tuning line, shifted by that offset, gives 4.0 GHz, and `vctrl` starts higher by the drop.
2. At that preset, the first feedback edge after the release of `rstb` is found, and `vctrl` and the tank's frequency are read again (`tank_error_ppm`). `vctrl` is started once more, from the secant through both runs.

The run then places the first reference edge at that feedback edge less the settled offset and less 40 ps, and ends a quarter period after the eleventh reference edge. The phase error of each cycle is its edge offset less the settled offset. The control's move over each cycle is the filter's charge, (C1 `v(xlf.zero)` + C2 `v(vctrl)`) / (C1 + C2) with the model's C1 and C2, sampled a quarter period before one reference edge and before the next. The first cycle is left out of the sign, because the first feedback edge after reset does not keep the divider's later timing.

## Reading the vectors

Write the vectors in the single-scale form with a header line:

```
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata loop.txt v(ref) v(fb) i(vdd)
```

`read_wrdata(path)` returns a dictionary of numpy arrays keyed by the header's names, with `time` first. The default of nine significant digits resolves time to only 0.1 ps at 15 µs, so you should raise `numdgt` as shown for long runs.

The reader raises `ValueError` for any file it can't take whole:

- a missing, empty or blank file, or a header with no data
- a header that does not begin with `time`, repeats a name, or has a time column for each vector (written without `wr_singlescale`)
- a first line of numbers (written without `wr_vecnames`)
- a row whose field count differs from the header's, a field that is not a number, a non-finite value, or a blank line between rows
- a time that does not increase strictly

## Edges

`crossings(time, values, level, edge, hysteresis=0.0)` returns the times at which the trace crosses `level`, for `edge` set to `"rise"` or `"fall"`, by linear interpolation between the two samples on either side. The loop bench uses a level of vdd/2 at the corner's own supply for `ref` and `fb`, and 0 V with 50 mV of hysteresis for the tank's difference `tp - tn`. Any other edge name raises.

With a hysteresis `h`, a rising edge counts only once the trace has been below `level - h` and then goes above `level + h` (a falling edge is the mirror image). The time reported is the last crossing of `level` before the trace leaves the band, so ringing around the level gives one edge. An edge that is already under way at the first sample is not reported.

## Figures

| Figure | Function | Definition |
| --- | --- | --- |
| Edge offsets (ps) | `edge_offsets_ps(t_ref_edges, t_fb_edges, last=16)` | For each of the last `last` reference edges, the feedback edge nearest to it minus the reference edge. Positive means that the feedback edge comes after the reference edge. |
| Lock error (ps) | `lock_error_ps(t_ref_edges, t_fb_edges, last=16)` | The largest magnitude among those offsets. |
| Settled offset (ps) | `settled_offset_ps(t_ref_edges, t_fb_edges, last=16)` | The mean of those offsets, with its sign. |
| Settling drift (ps) | `settling_drift_ps(t_ref_edges, t_fb_edges, window=16, absolute=False)` | The mean of the last `window` edge offsets minus the mean of the `window` offsets before them. With `absolute=True` it returns the magnitude, which is what the row judges. It needs `2 * window` reference edges, each paired as for the lock error. |
| Frequency error (ppm) | `frequency_error_ppm(t_edges, f_target, last=16, absolute=False)` | `(f - f_target) / f_target * 1e6`, signed, where `f` is `last` divided by the time from the edge `last` periods before the final edge to the final edge. With `absolute=True` it returns the magnitude, which is what the row judges. |
| Clock frequency (Hz) | `edge_frequency(t_edges, t_start, t_stop)` | The number of whole periods between the first and last edge inside the window, over the time between them. |
| Cycle counts | `cycle_counts(t_osc_edges, t_fb_edges)` | For each pair of successive feedback edges, the oscillator edges from the first (included) to the second (excluded). |
| Count errors | `count_errors(counts, ratio)` | The number of counts that differ from `ratio`. |
| Full-swing counts | `full_swing_counts(time, values, vdd, t_boundaries, low=0.1, high=0.9)` | For each pair of successive boundaries, the rising edges from the first (included) to the second (excluded) that go from below `low * vdd` to above `high * vdd`. |
| Correction slope (V/ps, V) | `correction_slope(errors_ps, control_moves_v)` | Slope and intercept of the least-squares line through each cycle's control move against its phase error. |
| Correction sign | `correction_sign(errors_ps, control_moves_v, gain_hz_per_v, least_spread_ps=5.0)` | 1 when that slope has the sign of the oscillator's gain, which is the way that shrinks the error, and 0 otherwise. The intercept takes up a null that lies off the errors' zero. Errors that spread by under `least_spread_ps` rms decide nothing and give 0. |
| Power (mW) | `power_mw(time, supply_current, vdd, t_start, t_stop, source_current_convention="ngspice")` | The mean of the supply voltage times the current drawn, over the window from `t_start` to `t_stop`. |

For the loop you pass the rising edges of `v(ref)` and `v(fb)`. The frequency error is taken on the feedback edges with `f_target` set to 125 MHz, because each feedback period holds 32 oscillator cycles. Its window therefore needs `last + 1` edges.

The pairing uses the mean reference period over the window. A reference edge whose nearest feedback edge lies half a period or more away raises, so a missing feedback edge or a run that ends before the last feedback edge arrives is reported instead of being paired with the wrong cycle. In lock the offset is far below half a period. End the run at least one feedback delay after the last reference edge.

A full-swing edge is a `crossings` rise at the midpoint between the two thresholds, with a hysteresis of half their distance. A pulse that misses either threshold is therefore not an edge, and an edge is placed at its last crossing of the midpoint. The loop bench takes the boundaries from the feedback edges nearest the ends of the power window and every feedback edge between them. Both `fb` and `clk_out` come from the tank, so an output edge close to a boundary stays on its side, which a reference edge would not guarantee.

The power is integrated by the trapezoidal rule on the simulator's own time points, with the window ends interpolated linearly. `vdd` can be a number or an array on the same time grid. With the `"ngspice"` convention, `i(vdd)` is the current into the source's positive terminal, which is negative while the source delivers power, and the function changes its sign so that a delivering supply gives a positive result. With `"drawn"`, the current is taken as positive while the load draws it.

## What the bench prints

Every figure names the run it comes from in the bench's log.

| Figure | Run | Definition |
| --- | --- | --- |
| `lock_error_ps` | settling | Lock error over the last 16 reference cycles |
| `frequency_error_ppm` | settling | Magnitude of the frequency error of `fb` over the last 16 cycles |
| `settle_drift_ps` | settling | Magnitude of the settling drift between the last two 16-cycle windows |
| `settled_offset_ps` | settling | Settled offset over the last 16 cycles |
| `pump_null_ps` | pump bench | The pump bench's null at `vmid` (`phase_error_ps_mid`) |
| `offset_vs_bench_ps` | both | `settled_offset_ps - pump_null_ps` |
| `ripple_mv`, `spur_dbc` | settling | The 125 MHz amplitude of `vctrl` over the last 16 cycles (`tone_amplitude` of `sawyer/pfdcp_measure.py`), and its sideband at the oscillator bench's gain (`spur_dbc`) |
| `step_error_pct` | settling and model | RMS difference, cycle by cycle, between the settling run's edge offsets and the model's from the same preset and step, as a share of the 200 ps step |
| `count_errors` | transistor | Feedback periods that do not hold exactly 32 rising crossings of `tp - tn` |
| `correction_sign` | transistor | Correction sign of the cycles' control moves against their phase errors, at the sign of the oscillator bench's gain |
| `clk_out_edges_min`, `clk_out_edges_max` | transistor | Least and most full-swing rising edges of `clk_out` in a feedback period of the power window. Each period's bounds are its feedback edges moved by one shift, under one tank cycle, to half a cycle from the mean phase of the output's rises (`midway_boundaries` in `sawyer/loopmeas.py`), so a rise near a feedback edge can't drift across it (note "Loop: clk_out counted 31 edges in one feedback period slow and cold"). Both must be 32, or the bench fails, names the period and its count, and prints no power. |
| `power_mw` | transistor | Supply power over the last 8 reference cycles |
| `tank_error_ppm` | transistor | The tank's frequency error at the transistor run's preset, from its second short run |
| `preset_error_mv` | transistor | Mean `vctrl` from 1 to 3 ns less the preset |

The settling run's `vctrl` carries no ripple from the tank, because its varactors are a plain capacitor, so its `spur_dbc` reads about 30 dB below the pump bench's, whose varactors are driven like the tank (-89.2 against -58.7 dBc at tt). The row on the reference spur is judged on the pump bench.

The bench also prints the band code, the presets and lock `vctrl` of both runs, the control's whole move and the second and last phase error of the transistor run, which no row reads. Its log gives every cycle's count, phase error and control move, the slope of move against error and the error at which the line crosses no move, which is an estimate of the transistor loop's own null against the settling run's.

## What raises

Every function raises `ValueError` rather than returning a partial figure:

- fewer than `last` reference edges, or fewer than `last + 1` edges for the frequency error
- no feedback edge, or one more than half a period from its reference edge
- edge times that are not finite or do not increase strictly, and `last` below 2 for the offsets or below 1 for the frequency
- a target frequency that is not positive
- fewer than two edges inside the window of `edge_frequency`, or a window that is empty
- fewer than two feedback edges or no oscillator edge for the counts, and counts that are not whole numbers
- for the correction slope and sign, fewer than three cycles, arrays of different lengths, a value that is not finite, a gain of zero, and for the slope errors that are all equal
- for the full-swing counts, a trace that is not finite, of unequal lengths or not rising in time, fewer than two boundaries or boundaries outside the trace, a supply that is not positive, and thresholds outside 0 < `low` < `high` < 1
- for the power, an empty or reversed window, a window reaching outside the data, arrays of different lengths, a non-finite sample, or an unknown convention

## Tests

Run the tests from the top of the work tree:

```
python3 -m pytest tests/test_loopmeas.py tests/test_loop_settling.py
```

They build every signal in the test itself, on uneven time grids from fixed seeds, and check it against its known answer:

- ramps, trapezoid clocks and sines whose edges must come within 0.1 ps of their known times on a grid of up to 5 ps, with rising and falling edges kept apart
- a feedback train 37 ps late, with an 80 ps outlier inside the last 16 cycles (80 ps) and before them (37 ps), the two trains swapped (−37 ps), and two unequal outliers of either sign in both orders
- a feedback train at 125 MHz × (1 ± 50 ppm), at half and at twice the frequency, and a frequency step just before the window
- a supply current of 10 mA plus a 4 mA trapezoid, whose mean is known over whole periods, on its top, on its floor and between its ramps, with both current conventions and a stepped supply
- a tank at 4.0 GHz ± 400 ppm and at 2.0 GHz, divided by 32, 16 and 64, with one cycle swallowed and with the two edge trains swapped
- a 4 GHz trapezoid and a sine clock over 8 feedback periods (32 edges in each), a clock at 33/32 of that, one pulse swallowed, one pulse to 88% and to 92% of vdd and one from 12% and from 8%, a sine cycle at 60% of the swing, a flat output low and high, an output that stops after five periods, and the half-open periods on a hand-made trace
- the bench's check of `clk_out` in the power window, which must pass 32 edges in each period and fail with the period and the count for a swallowed pulse, a stopped output or a missing feedback edge
- the correction sign for both signs of the error, the gain and the control's move, errors that cross the null and errors whose null lies 20 ps off (read back from the intercept), in both orders, a control that did not move and errors too close together to decide, and a small loop stepped cycle by cycle with its pump the right way round (1) and reversed (0)
- the settling run's circuit taken from the real `pll` and `fbdiv` levels, from a `pll` with its detector's inputs swapped, and from seven garbled levels, each of which must raise
- the detector's initial conditions from the real `pfd` netlist, and from a netlist without the cell or without its evaluate nodes, which must raise
- the behavioural oscillator in ngspice, held at three control voltages, one of them outside its table, whose divide-by-16 clock must come within 1 ppm of the known frequency, and its capacitance on `vctrl` charged by 1 µA
- missing, empty and garbled files, non-monotonic time and too few edges, each of which must raise

# Output stage duty

The outdiv bench (`benches/outdiv.py`) drives `clkbuf`, `outdiv`, `outbuf` and `dcc` into 150 fF from the tank's least swing at its own corner, and the outstage bench (`benches/outstage.py`) drives the same stage in the configuration of the drawn cells, through the schematic `clkbuf`, in divide by 3 alone. Every other duty case is judged once, by the outdiv bench. The duty code is in `sawyer/duty.py` and reads the single-scale files of `sawyer/waves.py`.

## The outdiv bench's drive

The bench first runs the oscillator for 10 ns with `vco`, `bias`, the coil and both `clkbuf` cells wired as in the oscillator bench, at code 1111 with `vctrl` at the top of the pump's window (`vdd` - 0.41 V). That is the lowest frequency of the range and the least swing. The swing a side, the common mode and the second harmonic are read over the last 2 ns, and the run fails if the swing moved by more than 1% since the 2 ns before.

Each tank side then becomes a sine source at exactly 4.0 GHz behind half the tank: one winding half of the coil model with its mutual share and series loss, its substrate branch, and the capacitance that resonates with it at the measured frequency. The core is left out, because its current-limited pair drives a fundamental current that a load does not change. A 4 ns run in reset scales the source so that the pins swing by the tank's swing, and the bench prints both.

| Figure | Definition |
|---|---|
| `tank_swing_v` | Fundamental of half of `tp - tn` in the tank run |
| `tank_common_mode_v` | Mean of `(tp + tn) / 2` in the tank run |
| `tank_second_pct` | Second harmonic of the common mode, as a share of the swing |
| `source_amplitude_v` | Amplitude of each source after the scaling |
| `pin_swing_v` | Swing a side at `clkbuf`'s pins over the last 4 ns of the divide-by-1 run at rest |

## Corrector at rest

Each mode runs from reset (released at 2 ns) with the mode selected, `trim` placed by `.ic` and `dcc` held out of its own reset, so `trim` stays where it was put until the corrector's `run` rises. `run` rises 6.5, 9.2 and 13.5 ns after `active` at ff, tt and ss, about 11.5 ns slow and cold and 8.1 ns fast and hot. Each run therefore lasts as long as its own process and temperature need: the window opens 2.5 ns after the latest rise of `run` seen in the three modes there on the output stage before its re-sizing, rounded up to a quarter nanosecond, since the re-sized stage starts later and mismatch moved `run` by up to 0.3 ns in a CI run, and lasts 7 ns, which holds eight whole divide-by-3 cycles and the wait for the first rise. A process and temperature without a window of their own take the latest.

| Process and temperature | `run` rises, ns | Window, ns | Run that gave the rise |
|---|---|---|---|
| ff, -40 °C | 9.33 to 9.61 | 12.25 to 19.25 | outdiv bench at ff, commit e540f43 |
| ff, 125 °C, 1.71 V | 11.07 to 11.36 | 14.0 to 21.0 | outdiv bench fast and hot, commit e540f43 |
| tt, 27 °C | 12.26 to 12.54 | 15.25 to 22.25 | outdiv bench at tt, commit c76815d |
| ss, -40 °C | 14.94 to 15.41 | 18.0 to 25.0 | outdiv bench slow and cold, commit e540f43 |
| ss, 125 °C | 17.45 | 20.0 to 27.0 | outdiv bench at ss, commit e540f43 |

The rises come from the first rest run of each mode in a `signoff sim` run of the outdiv bench, nominal, on the schematic with the wiring estimate, with `rstb` released at 2 ns; at ss only divide by 1 was read. Every rest run saves `v(xdcc.run)` and fails, with the time at which `run` rose, unless `run` had risen before the window opened and stayed high through it, so a window that opens too early can't give a figure.

`drift(time, value, start, stop)` gives the slope of a least-squares line through `trim` over the window. The search takes five runs at most in each mode. Divide by 1 starts at `vdd`/2, and each later mode at divide by 1's rest, since divide by 2 rests up to 0.4 V away from the other two at ff. The second run takes a Newton step with the mode's slope near its rest at tt, at most 0.15 V. That slope is about -24, -8 and -5 mV/µs for each mV of trim in divide by 1, 2 and 3, from the rest runs of a `signoff sim` run of the outdiv bench at tt (schematic with the wiring estimate, commit c76815d). The rest runs of the outdiv bench on commit e540f43 give about -34, -6 and -3.5 at ss, -21 in divide by 1 and -6 in divide by 3 at ff, and -17 in divide by 1 and -1.3 to -3 in divide by 3 slow and cold. Once runs of both signs exist, the next run takes `secant_step(first, first_drift, second, second_drift, low, high)` between the closest on either side, the zero of the line through two (level, drift) pairs, kept 0.1 V inside the rails, and halves the bracket only where both drifts lie over 1 V/µs. Otherwise it takes a Newton step from the latest of the runs with the least drift, the longest step of 0.15 V where that drift lies over 1 V/µs, with the slope of the line through the last two runs where both drifts lie under 1 V/µs and the mode's slope at tt where one is larger, because the OTA saturates and a line through a saturated drift is too shallow. The search stops early at a drift under 30 mV/µs. The duty comes from the run with the least drift, over every whole cycle of its window.

The loop bench's divide-by-1 rest search (section "The transistor run" above) keeps the earlier form: up to ten 26 ns runs read from 18.5 ns, from `vdd`/2, with its first step kept between 0.05 and 0.15 V and a doubled step while two drifts differ by under a fifth.

| Figure | Bench | Definition |
|---|---|---|
| `trim1_v`, `trim2_v`, `trim3_v` | outdiv; outstage the last alone | `trim` at the start of the run that gives each mode's duty |
| `trim_drift1_mv_us` to `trim_drift3_mv_us` | outdiv; outstage the last alone | Drift of `trim` over that run's window, signed |
| `trim_drift_mv_us` | outdiv, outstage | Largest drift of the modes that the bench runs, which the project row `dcc_rest_drift` holds under 100 mV/µs in the outdiv bench |

Every rest run puts `clkbuf`, `outdiv`, `outbuf` and `dcc` on supplies of their own, and its deck measures the mean supply power of each over the rest window. The outdiv bench prints them from the run that gives each mode's duty.

| Figure | Bench | Definition |
|---|---|---|
| `clkbuf_power1_mw` to `clkbuf_power3_mw` | outdiv | Power of the output `clkbuf` in each mode |
| `outdiv_power1_mw` to `outdiv_power3_mw` | outdiv | Power of `outdiv` in each mode |
| `outbuf_power1_mw` to `outbuf_power3_mw` | outdiv | Power of `outbuf` in each mode |
| `dcc_power1_mw` to `dcc_power3_mw` | outdiv | Power of `dcc` in each mode |
| `stage_power1_mw` to `stage_power3_mw` | outdiv | The four blocks together in each mode |
| `stage_power_mw` | outdiv | The largest stage total of the three modes, which the project row `stage_power` holds at tt |

A power line that is missing, printed twice or not a finite number fails the bench.

The outstage bench also prints the wiring that its run carried, the largest of each class of the floorplan's estimate on the nets that `spice/outstage_wiring.spice` lists: the estimate's own values for a schematic stage and the extracted capacitors for a drawn one (`largest_wiring` of `sawyer/wiring.py`).

| Figure | Bench | Definition |
|---|---|---|
| `wiring_group_max_ff` | outstage | Largest wiring inside a group, which the project row holds to 1.5 fF |
| `wiring_between_max_ff` | outstage | Largest wiring between groups, held to 4 fF |
| `wiring_trunk_max_ff` | outstage | Largest clock trunk, held to 20 fF |

A class that is missing or whose value is not a finite number of at least 0 fF fails the bench.

`drift` raises for unequal lengths, a non-finite sample, a window outside the trace and fewer than 10 points in it. `secant_step` raises for a non-finite input, an empty range, and two levels or two drifts that are equal.

## Duty

Only full-swing edges count. A rising edge runs from below 10% of the supply to above 90%, and a falling edge back, with the thresholds taken from the corner's own `vdd`, not from the trace's swing. `full_swing_edges(time, value, vdd)` places each edge at its last crossing of `vdd`/2 before it passes the far threshold, so ringing at mid supply gives one edge and a pulse that misses either threshold is no edge.

`settled_duty(time, value, start, stop, period, vdd=...)` returns the high share in percent over every whole cycle from the first rise after `start` to the last rise before `stop`, and the time of that first rise. No rise is skipped. The window is read from its own start, which is the start of the rest window in the duty benches and the rise of `rstb` or the fall of `load` in the make targets. The output must give a full-swing edge at least once a period (within 5%) over the whole window, from `start` to its first rise, between any two edges, and from its last edge to `stop`. A window that opens at `rstb` or `load` allows the first rise `latency` more, the time the stage takes to start: 2.5 ns after `rstb` and 2 ns after `load`. The outdiv bench's nominal runs at tt, ss, ff and both crossings gave their first full-swing rise up to 2.62 ns after `rstb` and up to 1.93 ns after `load`, both at ss in divide by 3 (commits e540f43 and 4b903ca). At least `least_cycles` whole cycles (8 in both benches) must follow, and every cycle must lie within 5% of `period`, so a wrong ratio raises. `duty_cycle` does the same with at least two cycles.

An output that stops, stops high or low, swings short of either threshold or runs off its period is a failure with its reason, and never a duty. The reason says what the output did over the stretch without an edge, for example `stopped: no full-swing edge for 14.125 ns from 23.880 ns, where the output stayed low (0.00 to 0.00 V)` or `swung only from 0.45 to 1.35 V, short of both thresholds`.

A runt is a whole full-swing pulse, high or low, shorter than a given width, or any pulse that crosses `vdd`/2 (by more than 5% of the supply) but misses the far threshold. `runt_pulses` counts both kinds, `pulse_widths` gives the whole full-swing pulses, and `partial_pulses` the short-swing ones with their extremes.

| Figure | Bench | Definition |
|---|---|---|
| `duty1_pct`, `duty2_pct`, `duty3_pct` | outdiv; outstage `duty3_pct` alone | Duty of each mode at the 150 fF load over the rest window |
| `runt_pulses` | outdiv | Runts shorter than 40% of the faster mode's half period, over four mode changes in a 103 ns run of the nominal run only, with the corrector started from reset |

## Mode changes

`make mode-changes CORNER=tt` first runs the outdiv bench at the corner's own temperature, whose rest search gives each mode's trim, and then runs the six changes between the modes and a reset in each mode, and writes that corner's section of `runs/mode_changes.md`. Every case starts with `trim` at the old mode's rest and `dcc` out of reset.

- A change places `load` at each of the three divide-by-3 phases, with the rising mode bit 0 or 300 ps after the falling one. The falling bit moves 150 ps before `load` rises, and `load` lasts 16 ns. The case judges the old mode over at least two cycles from the release of `rstb`, the new mode over at least three from the fall of `load`, the runts, and the longest low pulse (the gap).
- A reset takes `rstb` of the stage and of `dcc` low for 3 ns with the oscillator running, at 7.1 ns and one and two oscillator cycles later. `y` must stay under 10% of the supply from 1 ns after `rstb` falls until it rises. The case judges the mode over at least two cycles before the reset and three after its release, and the runts from 1 ns after the first release to the end.

`CASES` picks cases by name (`r2_p0` is the reset in divide by 2 at phase 0, `m31_p1_s300` the change from 3 to 1 at phase 1 with 300 ps of skew), and `RECORD` writes the section elsewhere, which a run of a few cases should.

## What raises

The duty functions raise `MeasurementError` for a trace of unequal lengths, a non-finite sample, a time that does not increase, a supply that is not a positive number, a window outside the trace, a stretch without a full-swing edge, fewer cycles than needed, a cycle off its period, and a cycle with other than one falling edge. `window_duties` reports each window that can't be read with its reason, and raises for garbled input. Both benches print every figure that they measured and then exit non-zero if any mode could not be measured.

## Tests

```
python3 -m pytest tests/test_duty.py tests/test_edge_delay.py tests/test_outdiv_bench.py tests/test_rest.py tests/test_stage_start.py
```

They check known clocks (30%, 43%, 47% and 53%, inverted, on an uneven grid), 50 mV of ringing at every edge of 200 ps ramps, which must not move the duty, a period off by a factor of 2 either way, swapped edges, a 469 ps first cycle that is read and fails, a clock from 0.45 to 1.35 V, clocks that miss only the 10% or only the 90% threshold of the supply, three missing cycles inside a window, a clock that stops high, a first rise that comes late with and without its latency, a mode with too few cycles, runts against ringing, a glitch to 1.2 V and a dip to 0.6 V, stuck, garbled and missing inputs, the half tank's resonance, the cell checks, the 36 change cases, and a change with a runt, a short-swing pulse in its gap, an output that stops after it, or at the wrong ratio. The window duties are checked on a clock that stops for 14 ns inside a window and on one that drops to half swing. The corrector's tests check the drift of known ramps with and without ripple, in both signs and only inside the window, the secant step's zero with the pairs in both orders and its clamp at both ends, the settling time of window duties from above and below and with a late excursion, and garbled input for each.
