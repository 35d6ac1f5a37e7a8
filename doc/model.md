# Loop model

The loop model (`model/pll_model.sv`) is a real-number SystemVerilog model of the whole PLL, from the reference input to the divided clocks. It stands for the transistor loop in long runs (cold start, band search, lock detection) and in your integration, and it runs in Icarus Verilog (`iverilog -g2012`). Its parameters are fitted at each corner from block simulations of the schematic, so every figure it gives is a model figure that names the corner of its fit.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| reference | in | logic | 125 MHz reference clock |
| en | in | logic | high runs the oscillator and the detector |
| preset | in | logic | high stops the pump and pulls `vctrl` towards `vmid` |
| band[3:0] | in | logic | bank code, a higher code gives a lower frequency |
| fb | out | logic | oscillator divided by 32 |
| f16 | out | logic | oscillator divided by 16 |
| vctrl | out | real | control voltage (V) at the last event or tick |
| frequency | out | real | oscillator frequency (Hz) at the last event or tick, 0 while the oscillator is stopped |

| Module parameter | Default | Function |
|---|---|---|
| PARAMETER_FILE | `pll_model.par` | parameter file, overridden by the plusarg `+pll_parameters=FILE` |
| TICK_NS | 0.1 | interval at which the state is brought up to date between events (ns) |

The task `initialize(vctrl, zero, cycles)` sets the filter's two nodes and the divider's cycle count, as `.ic` does in a transient. Without it the model starts at `vmid`.

## Running it with the RTL

Compile the model with your logic and testbench, and give it the parameter file of the corner you want:

```
iverilog -g2012 -o build/top.vvp model/pll_model.sv rtl/*.sv your_tb.sv
vvp -n build/top.vvp +pll_parameters=model/params/ss.par
```

`model/params/tt.par`, `ss.par` and `ff.par` are generated files. Each begins with a comment line that names its generator (`benches/model.py`) and the run that wrote it. Don't edit them. `make model-params` writes all three again: it runs the model bench at each corner and copies the parameter file of each run whose checks passed. The timescale is 1 ns/1 fs. A coarser tick runs faster (the logic's bench uses 1 ns). The divider's edges are still placed by prediction, but the pump's fall towards the compliance ends is then followed in steps of the tick, so keep the default 0.1 ns where you compare with the transistor loop.

Your testbench must treat every `ERROR:` line in the log as a failure, because Icarus leaves the exit status at 0 after `$error`. The model stops with `$fatal` and a non-zero exit only for a parameter file that it can't use.

An `en` that is high at time zero starts the model with the oscillator running, as from an initial condition. A rising `en` later starts the oscillator after the start-up time `startup`, and until then `frequency` is 0 and the dividers stand still.

## How the model works

The model follows the transistor loop block by block.

- **Detector.** A tri-state detector. The divided clock sets `up` and the reference sets `dn`, because the pll swaps the detector's inputs for the oscillator's negative gain. Once both are set, both clear after the reset pulse `reset`.
- **Pump.** While `up` is high the pump sources `slope_minus60`, and while `dn` is high it sinks `slope_plus60`, each scaled by its own fitted share at the present `vctrl` (the `pump` lines). The transistor pump's charge a cycle is steeper near the null than these currents give, so the model adds the difference during the reset pulse, while both switches are on. At half the supply, where both shares are one, the net charge a cycle follows the fitted characteristic exactly: zero at the lag `null_lag`, with a slope against lag that runs linearly through `slope_minus60` at -60 ps, `slope_null` at the null and `slope_plus60` at +60 ps, and stays flat outside. Lag is the feedback edge minus the reference edge. Towards the compliance ends the source or sink current falls as the pump cell's own sweep gives, and it is updated every tick while a switch is on.
- **Filter.** The pump current charges C2 directly and C1 through R. Between events the current is constant, and the two node voltages are advanced by the exact solution: the total charge grows with the current, and the voltage across R settles with the time constant R·C1·C2/(C1 + C2).
- **Oscillator.** The frequency is `band_hz[code][k]`, interpolated linearly in `vctrl` between grid points 5 mV apart. The gain is the slope of that table. After a rising `en` the oscillator is silent for `startup`.
- **Divider.** The oscillator's cycles are integrated by Simpson's rule on the exact `vctrl` trajectory. `f16` toggles every eighth cycle and `fb` on each rising `f16`, so `fb` rises every 32 cycles. The next edge is found by Newton's method on the present trajectory and placed to the femtosecond, and any change of the pump current places it again.
- **Preset and enable.** `preset` high stops the pump and lets both filter nodes settle towards `vmid` with the time constant `preset`. `en` low stops the oscillator, clears the detector and settles the filter the same way.

A tick brings the state up to date and looks two ticks ahead for the next divider edge, and every detector event updates the state at its own time. A 200 ps phase step is therefore resolved to 1 fs. The pump's share is brought up to date on each tick while a switch is on, so the edges depend a little on the tick. With the tt parameters of an earlier model bench run, edges placed with 25 ps and 100 ps ticks agreed within 14 fs over a 100-cycle run of a 200 ps step.

## Parameters

The parameter file holds comment lines starting with `#`, one `name value` pair a line in SI units, then the band table as `band CODE INDEX HERTZ` lines and the pump table as `pump INDEX SOURCE SINK` lines on the same grid, and ends with `end`. `sawyer/loopmodel.py` writes it (`ModelParameters.write`). A file with a missing, unknown or unreadable line stops the model at time zero.

| Name | Meaning | Where it comes from |
|---|---|---|
| slope_null | charge slope at the null (A, that is C per second of lag) | pump bench `slope_null_ua`, or where it prints none, the slope of its held runs within 20 ps of the null at half the supply, which the bench reports on a line starting with `fallback:` |
| slope_minus60, slope_plus60 | charge slope at -60 and +60 ps, used as the source and sink currents at `vmid` | pump bench `slope_minus60_ua` and `slope_plus60_ua` |
| null_lag | lag at which the net charge is zero (s) | pump bench `phase_error_ps_mid` |
| reset | reset pulse (s) | mean time that the source (`upb` low) and the sink (`dn` high) drive `out` with both detector inputs in phase, in the bench's own transient |
| pump table | source and sink current against `vctrl`, each as a share of its value at half the supply | DC sweep of the pump cell's output from 0 V to the supply, with its bias cell, the source on, then the sink on, each less the current with both off |
| r, c1 | filter resistor and C1 | least-squares fit of the loop filter's admittance, 1 kHz to 300 MHz |
| c2 | every capacitance on `vctrl` | MIM part of C2 from the same fit, plus the varactors while oscillating (oscillator bench `ctrl_cap_pf`), the pump's own capacitance (the admittance of the pump at rest on top of the filter's, 100 kHz to 10 MHz) and the wiring (`cwvctrl` in `spice/pll.spice`) |
| band table | frequency against code and `vctrl` | the oscillator bench's tuning lines, three levels a code and the whole staircase of the locking code |
| table_low, table_high | span of `vctrl` over which every code's curve rests on the oscillator bench's points | the same lines |
| compliance_low, compliance_high | pump compliance | 0.35 V and vdd - 0.41 V, the pump's stated range |
| vdd, vmid | supply and preset level | the corner's supply, and `vmid` from the bias cell at the end of the preset run |
| preset | preset settling time constant | least-squares fit of one exponential to C1's node in a transient of bias, pump in preset, filter and the varactors' capacitance, from both filter nodes at 0.35 V |
| startup | time from a rising `en` to a running oscillator | the start-up run below |

Between the tuning points each code's slope runs linearly from one pair of neighbouring points to the next, so the gain is continuous. It is held beyond the outer points. Through three points this gives the parabola that holds them.

The start-up run holds the pll level with its detector, feedback divider and output stage left out (the three caps of the oscillator bench stand for the dividers' clock inputs), code 1111, `preset` high and every logic input through 1 kΩ. The tank is started by its own noise, measured by `.noise` and placed across it as 48 seeded tones, as the start-up bench does (see the start-up bench's page). `en` rises at 5 ns and the run lasts 170 ns after it. Where the start has not settled by then, the run is repeated for 450 ns and then for 900 ns, and a start that has not settled in 900 ns stops the bench. `startup` is the latest of three times from `en`: the oscillator's bias current within 2% of its final value, the tank swing within 10%, and all four clock buffer outputs at full swing. The start-up bench's own definitions are used, with the same windows.

The preset's time constant is fitted to C1's node, which settles last. `vctrl` first moves quickly through the preset gate and then follows C1 through R, so the model, which moves both nodes with one time constant, brings `vctrl` to `vmid` somewhat later than the circuit does. The fit's rms error is printed as a share of the step (`preset_fit_error_pct`).

## Assertions

| Check | When | Severity |
|---|---|---|
| Parameters inside sane ranges, the null inside ±60 ps, the band table spanning the compliance, its fitted span holding `vmid`, the pump shares near 1 at `vmid` | time zero | fatal |
| Every code tunes downwards at `vmid`, which the swapped detector inputs need | time zero | fatal |
| `vctrl` inside the pump's compliance while the loop is in lock, that is after 16 detector cycles in a row within 100 ps of the null | every update | error, once for each excursion |
| `vctrl` inside the band table's fitted span (`table_low` to `table_high`) in lock, for longer than 8 ns. During pull-in from the preset `vctrl` can run towards a rail for a few hundred nanoseconds, where the table's end slopes are held | every update in lock | error, once for each excursion |
| No unknown value on `en`, `preset`, `band` or `reference` once each has been driven to a known value | each change | error |
| Oscillator frequency positive while it runs | every update | error |
| `up` and `dn` never both high longer than the reset pulse plus 50 ps | each overlap | error |

The runner in `sawyer/loopmodel.py` fails on a non-zero exit, on any line of the log with an error, a warning or an assertion, and on an edge record that does not end in its `end` line.

## The model bench

`benches/model.py` is a command bench with every leaf cell. At its corner it runs the pump bench (`benches/pfdcp.py`) and the oscillator bench (`benches/vco.py`) in subfolders of its own run folder and reads their printed figures and tuning lines from their logs. It runs both in their fit form (`--fit-only`), which leaves out what no fit reads: the pump bench's held runs at the low and high control levels and its spur runs, and the oscillator bench's tank AC run, clkbuf swing search and 5.0 GHz divider run. Every figure and line that the fit reads is printed exactly as the whole bench prints it. It then sweeps the pump cell, fits the filter from an AC run, times the reset pulse, fits the preset and runs the start-up. `sawyer/fit.py` holds these fits. The bench writes the corner's parameter file, `pll_model.par`, into its run folder before it runs the model.

The loop figures come from the loop's equations with the fitted parameters: the detector's slope at the null (scaled by the pump's share at the locking point), the filter, and the oscillator's gain at the locking point, in the continuous loop gain with the half-period sampling lag e^(-sT/2). `bw_mhz` is the closed loop's -3 dB frequency and `pm_deg` the phase margin.

The bench checks these against the SystemVerilog model itself. From lock at the null, the model runs once with no modulation and once for each of five frequencies near 0.7, 0.85, 1, 1.15 and 1.3 times `bw_mhz`, with the reference edges moved by a 3 ps sine. Each frequency is a whole number of periods in a window of 512 reference cycles, which opens 240 cycles after the modulation starts. The difference of the two runs, plus the reference's own movement, is the output phase, and its transform over the window against the reference's gives the closed loop's transfer. `bw_model_mhz` is the -3 dB point between the two frequencies that straddle it, linear in dB against log frequency, and `bw_check_pct` is its difference from `bw_mhz`.

The bench fails where `bw_check_pct` lies outside -12 to +2%. The half-period lag is the plan's convention and is conservative for the margin, but it treats the detector's charge as held over half a period, while the pump delivers it as a short pulse at each reference edge. The model is a sampled loop, so its bandwidth lies below the lag form's. Over loops with R 18 to 26 kΩ, C1 13 to 17 pF, C2 0.3 to 0.7 pF, slopes of 150 to 400 µA and gains of 80 to 150 MHz/V, whose lag form gives 2 to 6 MHz with at least 55° of margin, the sampled loop's bandwidth lay 2.6 to 10.1% below the lag form's, and never above it (69 loops, in the test `test_lag_form_lies_above_the_sampled_loop_by_the_bench_window`). The interpolation between modulation frequencies adds about 0.5%. A slope off by a factor of 2, a gain of the wrong sign or a filter of the wrong order moves the bandwidth by far more than this window.

The bench also compares the model's transfer at each frequency with the sampled linear loop (the detector's charge as an impulse at each reference edge, the filter and oscillator exact between edges), which it should follow closely. It fails where the magnitude differs by more than 2% (`sine_magnitude_error_pct`) or the phase by more than 1° (`sine_phase_error_deg`). The two are not exactly alike, because the model's pump delivers each cycle's charge over the reset pulse (294 ps at ss) and not as an impulse at the reference edge. That delay moved the transfer by up to 0.61% and 0.18° near the bandwidth in the ss run below, and by 0.85% and 0.28° in an earlier ss run with a 283 ps pulse and the null at -36 ps. Last, the model runs the transistor loop's 200 ps step from the preset for 62 cycles, and the bench fails where the largest offset over the last 16 cycles (`large_step_last_ps`) exceeds 100 ps. It prints `model checks passed` once every check holds.

| Figure | Meaning |
|---|---|
| bw_mhz | closed-loop -3 dB bandwidth from the equations with the sampling lag (row `loop_bandwidth`) |
| pm_deg | phase margin from the same equations (row `phase_margin`) |
| crossover_mhz, pm_sampled_deg | crossover of the same form, and the margin of the sampled linear loop |
| bw_model_mhz, bw_check_pct | bandwidth of the model's modulation response, and its difference from `bw_mhz` |
| sine_magnitude_error_pct, sine_phase_error_deg | worst difference of the model's transfer from the sampled linear loop's |
| large_step_last_ps | largest offset over the last 16 cycles of the 200 ps step |
| lock_code, lock_vctrl_v, kvco_mhz_per_v | locking code, the model's own `vctrl` for 4.0 GHz and minus the gain there |
| slope_null_ua, slope_minus60_ua, slope_plus60_ua, pump_share_at_lock, null_lag_ps, reset_ps, icp_ua | detector and pump |
| source_ua, sink_ua, pump_low_v, pump_high_v | pump currents at half the supply, and where the sink and source fall to 90% of them |
| r_kohm, c1_pf, c2_pf, c2_mim_pf, varactor_pf, pump_cap_pf, wiring_pf, filter_fit_error_pct | filter and the parts of C2 |
| vmid_v, preset_us, preset_fit_error_pct | preset level, time constant and fit error |
| table_low_v, table_high_v | the band table's fitted span |
| startup_ns, startup_bias_ns, startup_swing_ns, startup_clocks_ns, tank_noise_pa | start-up time and its parts, and the tank noise density that starts it |

## Results

Model figures from `signoff sim signoff/pll.toml model --corner X --samples 0 -j 1 --out build/model/X_final`, fitted to the schematic netlists of the work tree (every leaf cell as it stood at 06:29 UTC on the day of the runs, the same for the three corners). The parameter files in `model/params` were written by these runs. CPU is the bench's own count for itself and its children, on a design machine busy with other runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| bw_mhz (row `loop_bandwidth`, 2 to 6) | 4.35 | 3.54 | 4.54 |
| pm_deg (row `phase_margin`, at least 55) | 63.0 | 65.3 | 61.1 |
| bw_model_mhz | 4.00 | 3.28 | 4.19 |
| bw_check_pct (-12 to +2) | -8.0 | -7.3 | -7.7 |
| sine_magnitude_error_pct, sine_phase_error_deg | 0.33, 0.10 | 0.61, 0.18 | 0.29, 0.08 |
| pm_sampled_deg, crossover_mhz | 66.5, 2.71 | 68.3, 2.28 | 64.8, 2.82 |
| large_step_last_ps | 24.9 | 38.5 | 15.6 |
| locking code, vctrl | 0111, 0.788 V | 0011, 0.870 V | 1010, 1.051 V |
| gain at lock, MHz/V | 118.7 | 101.6 | 117.3 |
| slope at the null, at -60 ps, at +60 ps, µA | 220.1, 208.4, 206.9 | 180.2, 171.4, 178.1 | 274.7, 263.9, 266.2 |
| null lag, ps | -7.2 | -16.5 | 0.7 |
| reset pulse, ps | 231 | 294 | 184 |
| source and sink at half the supply, µA | 205.8, 208.9 | 167.3, 170.7 | 258.7, 260.4 |
| sink and source at 90%, V | 0.175, 1.510 | 0.205, 1.410 | 0.155, 1.600 |
| R, kΩ | 21.98 | 26.25 | 18.42 |
| C1, pF | 15.04 | 16.84 | 13.32 |
| C2, pF (MIM + varactors + pump + wiring) | 0.646 (0.210 + 0.263 + 0.163 + 0.010) | 0.607 (0.238 + 0.196 + 0.162 + 0.010) | 0.678 (0.183 + 0.324 + 0.161 + 0.010) |
| vmid, V | 0.900 | 0.855 | 0.945 |
| preset time constant, µs (fit error) | 0.312 (0.82%) | 0.429 (0.81%) | 0.219 (0.80%) |
| band table's fitted span, V | 0.351 to 1.389 | 0.350 to 1.299 | 0.351 to 1.479 |
| start-up, ns (bias, swing, clocks) | 79 (79, 47, 29) | 113 (113, 77, 42) | 45 (45, 26, 20) |
| start-up run, ns after `en` | 170 | 170 | 170 |
| bench CPU, minutes | 10.1 | 8.5 | 12.6 |

Both rows are met at every corner. The model's own bandwidth lies 7.3 to 8.0% below the equations', inside the bench's window. The start-up times agree with the start-up bench's own (79, 107 and 35 ns in its page), which ran the whole pll level on earlier netlists. The bias current is the slowest part of the start at every corner.

The oscillator bench takes the largest share of the CPU time (4.7, 4.1 and 7.1 minutes at tt, ss and ff by its own log). By the times of the run's files at tt, the start-up run took about 2 minutes, the pump bench 1.3 and the pump's DC sweep 1.3, because the bias cell's vmid amplifier needs gmin stepping at each sweep point. The model's runs take under a minute. The bench is therefore above the 6 minutes a corner of the plan, and at ff above 10.

The pump and oscillator benches have since run in their fit form, and the pump sweep skips the second direct Newton attempt at each point (doc/notes/ci-cpu-time.md). Run side by side with the earlier code at tt on a lightly loaded machine, the bench took 269 CPU-seconds against 325, with every printed line the same. The oscillator bench took 157 s of it, the start-up run 46 s and the pump sweep 27 s.

## Planted fault

`tests/faults/loopfilter_c1_one_unit.patch` builds the loop filter's C1 from one MIM unit instead of four, a slip that leaves the filter's zero near the crossover.

On a copy of the work tree with the patch applied and the cells netlisted again (`patch -p1`, `make netlist`, then `signoff sim signoff/pll.toml model --corner tt --samples 0 -j 1` in the copy), the model bench at tt fitted C1 at 3.76 pF and gave 39.7° of margin against the 55° that `phase_margin` needs, and 4.92 MHz of bandwidth, inside `loop_bandwidth`. Its checks held (the model's own bandwidth read 4.69 MHz, -4.6% from the equations), so the row fails on its figure and not on a failed bench. The other cells were those of the result runs above. That run still fitted the preset to `vctrl` and ran the start-up for 450 ns, which bear on neither row.

## Using the model in the loop bench

`sawyer/fit.py` and `sawyer/loopmodel.py` give the loop bench what its comparison needs:

- `fit.loop_parameters(corner, folder, code, vctrl, frequency)` runs the same block measurements, less the start-up run, and moves the chosen code's tuning curve onto the loop bench's own point. It returns the fit and that shift.
- `model_offsets_ps(parameters, folder, vctrl, step_ps, cycles)` runs the model from a filter preset to `vctrl`, with the first reference edge `step_ps` ahead of the first feedback edge, and returns the offset (feedback edge minus reference edge) of each reference cycle in ps.
- `step_error_pct(transistor_offsets_ps, model_offsets_ps, step_ps)` is the rms difference of two such records, cycle by cycle, as a percentage of the step. The records must be of one length.

## Running the model bench and the testbench

```
signoff sim signoff/pll.toml model --corner tt --samples 0 -j 1 --out build/model/tt
```

The model's own testbench `model/pll_tb.sv` presets the filter, runs the reference with its step and an optional sinusoidal phase modulation, and writes every rising edge of `reference` and `fb` to the edge record:

```
iverilog -g2012 -o build/model/pll_model.vvp model/pll_model.sv model/pll_tb.sv
cd build/model && vvp -n pll_model.vvp +pll_parameters=../../model/params/tt.par +edges=edges.txt +code=7 \
    +vctrl=0.79 +start_cycles=-24 +first_ns=8 +period_ns=8 +step_ps=200 +step_cycle=0 +cycles=62
```

Add `+modulation_ps=3 +modulation_cycles=32 +modulation_start=16` for a 3 ps sine of 32 reference cycles from cycle 16. `run_model` in `sawyer/loopmodel.py` does the same from Python and places the first reference edge for you.

## Tests

`python3 -m pytest tests/test_loopmodel.py tests/test_fit.py` checks the linear equations against a textbook loop worked by hand in the test (no C2, with and without the sampling lag, and with the slope doubled), the plan's loop figures, the bandwidth of a first-order sampled response against its closed form, the divider's edges against 32 cycles of a held frequency (within 2 fs), the model's small-step and modulation responses against the sampled linear loop, its settling to the fitted null after a 200 ps step, the effect of a doubled slope and of a pump current halved towards the compliance end, the start-up delay after `en`, and the fatal checks for a rising tuning curve and a short parameter file. The assertions are each made to fire: the compliance in lock, the table's span, an unknown `band` after it was driven, and the overlap (in a copy of the model whose reset waits twice its pulse). The fit's tests give known answers for the pump's sweeps (source and sink in both orders, and swapped), the preset's time constant, the start-up times of built signals, and refuse garbled or missing sweeps, edge records and bench outputs.
