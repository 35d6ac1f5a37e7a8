# Loop measurements

The loop bench reads its vectors from ngspice and reduces them to three figures: the lock error, the frequency error and the supply power. The code is in `sawyer/waves.py` and `sawyer/loopmeas.py` and uses Python 3.11 with numpy alone. Every function takes times in seconds and returns the units in its name.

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

`crossings(time, values, level, edge, hysteresis=0.0)` returns the times at which the trace crosses `level`, for `edge` set to `"rise"` or `"fall"`, by linear interpolation between the two samples on either side. The loop bench uses a level of vdd/2 at the corner's own supply. Any other edge name raises.

With a hysteresis `h`, a rising edge counts only once the trace has been below `level - h` and then goes above `level + h` (a falling edge is the mirror image). The time reported is the last crossing of `level` before the trace leaves the band, so ringing around the level gives one edge. An edge that is already under way at the first sample is not reported.

## Figures

| Figure | Function | Definition |
| --- | --- | --- |
| Edge offsets (ps) | `edge_offsets_ps(t_ref_edges, t_fb_edges, last=16)` | For each of the last `last` reference edges, the feedback edge nearest to it minus the reference edge. Positive means that the feedback edge comes after the reference edge. |
| Lock error (ps) | `lock_error_ps(t_ref_edges, t_fb_edges, last=16)` | The largest magnitude among those offsets. |
| Settling drift (ps) | `settling_drift_ps(t_ref_edges, t_fb_edges, window=16, absolute=False)` | The mean of the last `window` edge offsets minus the mean of the `window` offsets before them. With `absolute=True` it returns the magnitude, which is what the row judges. It needs `2 * window` reference edges, each paired as for the lock error. |
| Frequency error (ppm) | `frequency_error_ppm(t_edges, f_target, last=16, absolute=False)` | `(f - f_target) / f_target * 1e6`, signed, where `f` is `last` divided by the time from the edge `last` periods before the final edge to the final edge. With `absolute=True` it returns the magnitude, which is what the row judges. |
| Power (mW) | `power_mw(time, supply_current, vdd, t_start, t_stop, source_current_convention="ngspice")` | The mean of the supply voltage times the current drawn, over the window from `t_start` to `t_stop`. |

The loop bench also takes the reference spur from its own control voltage in lock: the 125 MHz amplitude of `v(xpll.vctrl)` over the last 16 reference cycles (`tone_amplitude` of `sawyer/pfdcp_measure.py`), turned into a sideband with the oscillator gain that the bench measured itself (`spur_dbc`).

For the loop you pass the rising edges of `v(ref)` and `v(fb)`. The frequency error is taken on the feedback edges with `f_target` set to 125 MHz, because each feedback period holds 32 oscillator cycles. Its window therefore needs `last + 1` edges.

The pairing uses the mean reference period over the window. A reference edge whose nearest feedback edge lies half a period or more away raises, so a missing feedback edge or a run that ends before the last feedback edge arrives is reported instead of being paired with the wrong cycle. In lock the offset is far below half a period. End the run at least one feedback delay after the last reference edge.

The power is integrated by the trapezoidal rule on the simulator's own time points, with the window ends interpolated linearly. `vdd` can be a number or an array on the same time grid. With the `"ngspice"` convention, `i(vdd)` is the current into the source's positive terminal, which is negative while the source delivers power, and the function changes its sign so that a delivering supply gives a positive result. With `"drawn"`, the current is taken as positive while the load draws it.

## What raises

Every function raises `ValueError` rather than returning a partial figure:

- fewer than `last` reference edges, or fewer than `last + 1` edges for the frequency error
- no feedback edge, or one more than half a period from its reference edge
- edge times that are not finite or do not increase strictly, and `last` below 2 for the offsets or below 1 for the frequency
- a target frequency that is not positive
- for the power, an empty or reversed window, a window reaching outside the data, arrays of different lengths, a non-finite sample, or an unknown convention

## Tests

Run the tests from the top of the work tree:

```
python3 -m pytest tests/test_loopmeas.py
```

They build every signal in the test itself, on uneven time grids from fixed seeds, and check it against its known answer:

- ramps, trapezoid clocks and sines whose edges must come within 0.1 ps of their known times on a grid of up to 5 ps, with rising and falling edges kept apart
- a feedback train 37 ps late, with an 80 ps outlier inside the last 16 cycles (80 ps) and before them (37 ps), the two trains swapped (−37 ps), and two unequal outliers of either sign in both orders
- a feedback train at 125 MHz × (1 ± 50 ppm), at half and at twice the frequency, and a frequency step just before the window
- a supply current of 10 mA plus a 4 mA trapezoid, whose mean is known over whole periods, on its top, on its floor and between its ramps, with both current conventions and a stepped supply
- missing, empty and garbled files, non-monotonic time and too few edges, each of which must raise
