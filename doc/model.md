# Loop model

The loop model (`model/pll_model.sv`) is a real-number SystemVerilog model of the whole PLL, from the reference input to the divided clocks. It stands for the transistor loop in long runs (cold start, band search, lock detection) and in the chip team's integration, and it runs in Icarus Verilog (`iverilog -g2012`). Its parameters are fitted at each corner from block simulations of the schematic, so every figure it gives is a model figure that names the corner of its fit.

## How the model works

The model follows the transistor loop block by block.

- **Detector.** A tri-state detector. The divided clock sets `up` and the reference sets `dn`, because the pll swaps the detector's inputs for the oscillator's negative gain. Once both are set, both clear after the reset pulse `reset`.
- **Pump.** While `up` is high the pump sources `slope_minus60`, and while `dn` is high it sinks `slope_plus60`. The transistor pump's charge a cycle is steeper near the null than these currents give, so the model adds the difference during the reset pulse, while both switches are on. The net charge a cycle then follows the fitted characteristic exactly: zero at the lag `null_lag`, with a slope against lag that runs linearly through `slope_minus60` at -60 ps, `slope_null` at the null and `slope_plus60` at +60 ps, and stays flat outside. Lag is the feedback edge minus the reference edge.
- **Filter.** The pump current charges C2 directly and C1 through R. Between events the current is constant, and the two node voltages are advanced by the exact solution: the total charge grows with the current, and the voltage across R settles with the time constant R·C1·C2/(C1 + C2).
- **Oscillator.** The frequency is `band_hz[code][k]`, interpolated linearly in `vctrl` between grid points 5 mV apart. The gain is the slope of that table.
- **Divider.** The oscillator's cycles are integrated by Simpson's rule on the exact `vctrl` trajectory. `f16` toggles every eighth cycle and `fb` on each rising `f16`, so `fb` rises every 32 cycles. The next edge is found by Newton's method on the present trajectory and placed to the femtosecond, and any change of the pump current places it again.
- **Preset and enable.** `preset` high stops the pump and lets both filter nodes settle towards `vmid` with the time constant `preset`. `en` low stops the oscillator, clears the detector and settles the filter the same way.

The timescale is 1 ns/1 fs. A tick every 100 ps brings the state up to date and looks two ticks ahead for the next divider edge, and every detector event updates the state at its own time. A 200 ps phase step is therefore resolved to 1 fs, and edges placed with 25 ps and 100 ps ticks agreed to the femtosecond in a 100-cycle run of a 200 ps step.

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
| frequency | out | real | oscillator frequency (Hz) at the last event or tick |

The module parameter `PARAMETER_FILE` names the parameter file, and the plusarg `+pll_parameters=FILE` overrides it. The task `initialize(vctrl, zero, cycles)` sets the filter's two nodes and the divider's cycle count, as `.ic` does in a transient. Without it the model starts at `vmid`.

## Parameters

The parameter file holds one `name value` pair a line in SI units, then the band table as `band CODE INDEX HERTZ` lines, and ends with `end`. `sawyer/loopmodel.py` writes it (`ModelParameters.write`). A file with a missing, unknown or unreadable line stops the model at time zero.

| Name | Meaning | Where it comes from |
|---|---|---|
| slope_null | charge slope at the null (A, that is C per second of lag) | pump bench `slope_null_ua`, or the slope of its held runs within 20 ps of the null at `vmid` |
| slope_minus60, slope_plus60 | charge slope at -60 and +60 ps, used as the source and sink currents | pump bench `slope_minus60_ua` and `slope_plus60_ua`, or the null's slope |
| null_lag | lag at which the net charge is zero (s) | pump bench `phase_error_ps_mid` |
| reset | reset pulse (s) | mean time that the source (`upb` low) and the sink (`dn` high) drive `out` with both detector inputs in phase, in the bench's own transient |
| r, c1 | filter resistor and C1 | least-squares fit of the loop filter's admittance, 1 kHz to 300 MHz |
| c2 | every capacitance on `vctrl` | MIM part of C2 from the same fit, plus the varactors while oscillating (oscillator bench `ctrl_cap_pf`), the pump's own capacitance (the admittance of the pump at rest on top of the filter's, 100 kHz to 10 MHz) and the wiring (`cwvctrl` in `spice/pll.spice`) |
| band table | frequency against code and `vctrl` | the oscillator bench's tuning lines, three levels a code and the whole staircase of the locking code |
| compliance_low, compliance_high | pump compliance | 0.35 V and vdd - 0.41 V |
| vdd, vmid | supply and preset level | the corner's supply, vmid taken as vdd/2 |
| preset | preset settling time constant | 0.2 µs from the pump's page, not fitted |

Between the tuning points each code's slope runs linearly from one pair of neighbouring points to the next, so the gain is continuous. It is held beyond the outer points. Through three points this gives the parabola that holds them. In the runs below, the gain at the locking point was within 0.7% of the oscillator bench's `lock_gain_mhz_per_v`.

## Assertions

| Check | When | Severity |
|---|---|---|
| Parameters inside sane ranges, the null inside ±60 ps, the band table spanning the compliance | time zero | fatal |
| Every code tunes downwards at `vmid`, which the swapped detector inputs need | time zero | fatal |
| `vctrl` inside the pump's compliance while the pump runs | every update | error, once for each excursion |
| Oscillator frequency positive while enabled | every update | error |
| `up` and `dn` never both high longer than the reset pulse plus 50 ps | each overlap | error |

The runner in `sawyer/loopmodel.py` fails on a non-zero exit, on any line of the log with an error, a warning or an assertion, and on an edge record that does not end in its `end` line.

## The model bench

`benches/model.py` is a command bench with every leaf cell. At its corner it runs the pump bench (`benches/pfdcp.py`) and the oscillator bench (`benches/vco.py`) in subfolders of its own run folder, reads their printed figures and tuning lines from their logs, fits the filter from an AC run and times the reset pulse. `sawyer/fit.py` holds that fit. The bench then runs the model in two ways:

1. From lock at the null, the reference moves 2 ps early after 16 cycles, and the model runs 600 more cycles. The same run without the step is subtracted, so what is left of the start drops out. The output phase's step response, one sample a reference cycle, gives the closed loop's response as the transform of its differences. `bw_mhz` is the frequency at which that falls 3 dB below its DC value.
2. From the preset, with the reference 200 ps early, for 62 cycles, as the transistor loop runs. `large_step_last_ps` is the largest offset over the last 16 cycles.

`bw_mhz` comes from the SystemVerilog model's simulated response. `pm_deg` comes from the linear form of the same parameters, the continuous loop gain with the half-period sampling lag e^(-sT/2), since a closed-loop run shows no open-loop phase.

The bench checks the model against its linear equations and stops if they disagree. The linear loop is also stepped once a reference cycle in Python (the detector's charge as an impulse at each reference edge, the filter and oscillator exact between edges), and its bandwidth must be within 2% of the model's and its step response within 2% rms of the step. In the runs below both agreed within 0.3% and 0.04%. The continuous form's bandwidth is printed as `bw_linear_mhz`, and the sampled form's margin as `pm_sampled_deg`.

The half-period lag is the plan's convention and is conservative. With the plan's loop (200 µA, 100 MHz/V, 22 kΩ, 15 pF, 0.5 pF) the continuous form gives 66.1° and 3.17 MHz, the sampled form 68.8° and 3.00 MHz, and the continuous form without the lag 69.2° and 2.97 MHz. The gap grows with the bandwidth, to about 7° and 13% at 8.6 MHz.

| Figure | Meaning |
|---|---|
| bw_mhz | closed-loop -3 dB bandwidth, simulated (row `loop_bandwidth`) |
| pm_deg | phase margin, linear form with the sampling lag (row `phase_margin`) |
| pm_sampled_deg, bw_sampled_mhz | margin and bandwidth of the sampled linear loop |
| bw_linear_mhz, crossover_mhz | bandwidth and crossover of the continuous linear form |
| step_difference_pct | rms difference of the model's and the sampled linear loop's step responses, % of the step |
| large_step_last_ps | largest offset over the last 16 cycles of the 200 ps step |
| lock_code, lock_vctrl_v, kvco_mhz_per_v | locking code, the model's own `vctrl` for 4.0 GHz and minus the gain there |
| slope_null_ua, slope_minus60_ua, slope_plus60_ua, null_lag_ps, reset_ps, icp_ua | detector and pump |
| r_kohm, c1_pf, c2_pf, c2_mim_pf, varactor_pf, pump_cap_pf, wiring_pf, filter_fit_error_pct | filter and the parts of C2 |

Where the pump bench prints no slope figures, the bench says so on a line starting with `fallback:` and takes the slope at the null from the pump bench's held runs near the null at `vmid`, and the slopes at ±60 ps equal to it.

The bench takes 6.0 to 6.8 CPU-minutes a corner, about 4.5 of them in the oscillator bench and 1 in the pump bench. The filter fit, the reset pulse and the model's three runs take about 40 s.

## Results

Model figures from `signoff sim signoff/pll.toml model --corner X --samples 0 -j 1 --out build/model/X`, fitted to the schematic netlists of the work tree at the time of the run. The pump bench printed no slope figures yet, so every slope is the fallback from its held runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| bw_mhz (2 to 6) | 5.44 | 3.89 | 8.56, missed |
| pm_deg (at least 55) | 65.5 | 68.2 | 58.6 |
| pm_sampled_deg | 70.2 | 71.8 | 65.3 |
| bw_sampled_mhz, bw_linear_mhz | 5.45, 6.06 | 3.90, 4.23 | 8.56, 9.69 |
| slope at the null, µA | 412.8 | 313.4 | 548.9 |
| null lag, ps | 10.1 | 11.3 | 11.2 |
| reset pulse, ps | 153.6 | 197.4 | 116.6 |
| locking code, vctrl | 0111, 0.867 V | 0011, 0.875 V | 1011, 1.042 V |
| gain at lock, MHz/V | 87.5 | 71.1 | 116.0 |
| R, kΩ | 21.98 | 26.25 | 18.42 |
| C1, pF | 15.04 | 16.84 | 13.32 |
| C2, pF (MIM + varactors + pump + wiring) | 0.408 (0.210 + 0.145 + 0.044 + 0.010) | 0.405 (0.238 + 0.111 + 0.045 + 0.010) | 0.497 (0.183 + 0.262 + 0.042 + 0.010) |
| largest offset over the last 16 cycles of the 200 ps step, ps | 3.6 | 3.0 | 7.9 |
| bench CPU, minutes | 6.2 | 6.0 | 6.8 |

The bandwidth misses at ff because the detector and pump deliver about twice the pump current near the null (the design review's finding 12). With the pump's own current in place of that slope (206, 168 and 260 µA at tt, ss and ff in the pump's page) the same fits give 2.67, 2.08 and 3.85 MHz in the sampled linear form, with 67.2°, 68.9° and 64.1°. The slow corner then sits close to the 2 MHz floor, since the oscillator's gain at lock there (71.1 MHz/V) is below the plan's 80 MHz/V.

## Planted fault

`tests/faults/loopfilter_c1_one_unit.patch` builds the loop filter's C1 from one MIM unit instead of four, a slip that leaves the filter's zero near the crossover. On a patched copy of the work tree, netlisted again, the model bench at tt fitted C1 at 3.76 pF and read 46.5° of margin (`phase_margin` needs 55°) and 8.36 MHz.

## Using the model in the loop bench

`sawyer/fit.py` and `sawyer/loopmodel.py` give the loop bench what its comparison needs:

- `fit.loop_parameters(corner, folder, code, vctrl, frequency)` runs the same block measurements and moves the chosen code's tuning curve onto the loop bench's own point. It returns the fit and that shift.
- `model_offsets_ps(parameters, folder, vctrl, step_ps, cycles)` runs the model from a filter preset to `vctrl`, with the first reference edge `step_ps` ahead of the first feedback edge, and returns the offset (feedback edge minus reference edge) of each reference cycle in ps.
- `step_error_pct(transistor_offsets_ps, model_offsets_ps, step_ps)` is the rms difference of two such records, cycle by cycle, as a percentage of the step. The records must be of one length.

## Running the model yourself

```
iverilog -g2012 -o build/model/pll_model.vvp model/pll_model.sv model/pll_tb.sv
cd build/model && vvp -n pll_model.vvp +pll_parameters=FILE +edges=edges.txt +code=6 +vctrl=0.893 \
    +start_cycles=-24 +first_ns=8 +period_ns=8 +step_ps=200 +step_cycle=0 +cycles=62
```

The testbench `model/pll_tb.sv` presets the filter, runs the reference with its step and writes every rising edge of `reference` and `fb` to the edge record. `run_model` in `sawyer/loopmodel.py` does the same from Python and places the first reference edge for you.

## Tests

`python3 -m pytest tests/test_loopmodel.py tests/test_fit.py` checks the linear equations against a textbook loop worked by hand in the test (no C2, with and without the sampling lag, and with the slope doubled), the plan's loop figures, the bandwidth of a first-order sampled response against its closed form, the divider's edges against 32 cycles of a held frequency (within 2 fs), the model's small-step response and bandwidth against the sampled linear loop (within 0.2% rms and 0.5%), its settling to the fitted null after a 200 ps step, the effect of a doubled slope, the fatal checks for a rising tuning curve and a short parameter file, the compliance assertion, the overlap assertion (in a copy of the model whose reset waits twice its pulse), and garbled or missing edge records and bench outputs.
