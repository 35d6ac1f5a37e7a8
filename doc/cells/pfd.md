# pfd

The detector is a tri-state phase-frequency detector of two dynamic flip-flops and one reset gate. A rising `ref` sets `up` and a rising `fb` sets `dn`. The reset clears both once both pulses have reached the pump's switch gates, so in lock both are on for a fixed time and the detector has no dead zone. Note that the `pll` level swaps `ref` and `fb` at this cell because the oscillator gain is negative.

Each flip-flop has a precharge node `a`, high while the clock is low and the reset is off, and an evaluate node `b` that falls on the clock edge while `a` is high (`b` low means set). The reset pulls `a` low, which returns `b` high. From `b`, one side of each pair comes through an always-on transmission gate and one inverter and the other through two inverters, so both leave `b` with about the same delay.

The reset gate is one OAI, `rst` = not((`upb` or `dni`) and `en`), where `dni` is `dn` through a small inverter. It therefore fires only when the source's out switch (`upb` low) and the sink's out switch (`dn` high) are both on. A reset taken from the evaluate nodes, as in the first cut, cut the later pulse before its switch gates had settled and made the slope of charge against phase error about twice the pump current (doc/notes/pfd-charge-slope.md). Waiting for the switch gates makes every pulse end at the same delay after the reset, whatever the phase error, at the price of a longer pulse. `en` low holds `rst` high, so `up` and `dn` stay low.

The four output inverters are skewed so that each steering pair in the pump crosses nearer the level at which its switches conduct. `upb` and `up` drive PMOS switches and have strong pull-downs, so they fall fast and rise slowly and the pair crosses low. `dn` and `dnb` drive NMOS switches and have strong pull-ups, so they rise fast and fall slowly and the pair crosses high. This shortens the time for which both switches of a pair are nearly off. At tt and `vdd`/2 the pump's node `kd` still dips by up to 270 mV and `sd` rises by up to 90 mV at a crossing (the held deck of the bench with the nodes saved). Both settle inside the pulse, and the nominal slope at the null stays within 7% of the slopes 60 ps either side of it at every corner.

Each input passes two inverters before it reaches its flip-flop. The first (1 µm P, 0.5 µm N) switches within 60 mV of half the supply at every corner (0.882, 0.896 and 0.885 V at tt, ss and ff), so each input is taken where the lag is measured, at the middle of its edge. Without them the flip-flops were set near the NMOS threshold. The divider's slow edge on `ref` (about 200 ps from 10 to 90%) then set `up` earlier than the reference's sharp edge on `fb` set `dn`, which moved the null by about 8 ps at tt. MD11, the pull-up of `dn`, is 3 µm so that `dn` rises at about the time `upb` falls. With 6 µm, `dn` crossed `vdd`/2 about 35 ps before `upb` at tt, 10 ps of it from the inputs, which moved the null by a further 12 ps. Now `upb` falls 5 to 8 ps after `dn` rises near the null at tt (note "Detector: static phase error from the input edges and the driver skew").

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | inout | supply, ground |
| ref | in | in `pll`, the divided oscillator clock |
| fb | in | in `pll`, the reference clock |
| en | in | enable, active high |
| up, upb | out | gates of the source's dummy and out switches, `up` high (and `upb` low) sources pump current into `out` |
| dn, dnb | out | gates of the sink's out and dummy switches, `dn` high (and `dnb` low) sinks pump current from `out` |

## Sizes

| Device | Size | Reason |
|---|---|---|
| MU3, MD3 | nfet 3/0.15 | reset pulls `a` down against the 8 µm pull-up's gate |
| MU4, MD4 | pfet 8/0.15 | fast return of `b` starts the end of the pulse |
| MU5, MU6 | nfet 3/0.15 | evaluate stack, `b` falls within 40 ps of the clock |
| MI1, MI2 and MI5, MI6 | pfet 1, nfet 0.5 | input inverters, threshold near `vdd`/2, light load on the divider |
| MI3, MI4 and MI7, MI8 | pfet 2, nfet 1 | drive the flip-flop's clock gates |
| MU7 to MU10 | pfet 4, nfet 2 | first inverter and transmission gate into the output inverters |
| MU11 to MU14 | pfet 3, nfet 3 | PMOS switch gate drivers, strong fall and slow rise |
| MD11, MD12 | pfet 3, nfet 1.5 | `dn` driver, rise timed to the fall of `upb`, slow fall |
| MD13, MD14 | pfet 6, nfet 1.5 | `dnb` driver, strong rise and slow fall |
| MR1, MR2 | pfet 8/0.15 in series | reset pull-up, the slow edge of the OAI |
| MC1, MC2 | pfet 4, nfet 2 | `dn` inverted for the reset gate |

## Testbench

`signoff sim signoff/pll.toml pfdcp --corner tt` runs `benches/pfdcp.py` on the detector and pump together, driven as in `pll`. A `tspc_div2`, the last stage of the feedback divider, is clocked at 250 MHz through 1 kΩ with 50 ps edges and drives `ref`. The reference comes into `fb` through 1 kΩ with 50 ps edges. Each input carries the 5 fF of wiring of `pll`, and the outputs carry its 3 fF each. The lag is the feedback edge (`ref`) minus the reference edge (`fb`), both taken where they cross `vdd`/2 at the pins, so a positive lag means the feedback is late.

Icp is the mean of the source and sink currents with the switches held on by DC gate levels and `out` held at `vdd`/2. In the held runs a source holds `vctrl` at 0.35 V, `vdd`/2 and `vdd` - 0.41 V, the reference edges move from cycle to cycle, and the charge a cycle is the pump current integrated over one reference period. A first run finds the null from two lags. A second run takes the charge slope (charge lost per ps of added lag) over 10 ps at the null and at 60 ps either side of it, each slope from one cycle at the upper lag against the mean of the cycles at the lower lag before and after it. The spur runs put the loop filter, the `pll` wiring and the vco cell's own varactors on `vctrl`, start `vctrl` at each level and hold the lag at that level's null. The varactor wells are driven by 4.0 GHz sines of the tank's swing on its common mode through 20 Ω (the oscillator testbench's figures at code 1000, written in the bench). The spur is the 125 MHz amplitude of `vctrl` over the second reference cycle, turned into a sideband at the oscillator's gain at that level. The bench runs the oscillator bench in its fit form for the tuning lines of the 16 codes, takes at each level the code whose line passes nearest 4.0 GHz there, since that is the code the loop would lock on at that level, and reads that line's slope (`gain_at_level` in `sawyer/pfdcp_measure.py`). Every deck instances the same cells in the same order, so that a mismatch sample draws the same devices in each.

A mismatch sample leaves out the spur runs, because `reference_spur` is judged on the nominal run alone. The bench tells a sample by `SIGNOFF_SEED`, which signoff sets to the sample's number and leaves empty in the nominal run. The model and loop benches run the bench with `--fit-only`, which holds runs at `vdd`/2 alone, runs no spur run and prints the figures at `vdd`/2 that their fit reads (`icp_ua`, the three slopes and `phase_error_ps_mid`).

| Figure | Meaning |
|---|---|
| `icp_ua` | Icp, µA |
| `slope_null_ua`, `slope_minus60_ua`, `slope_plus60_ua` | charge slope at `vdd`/2 at the null and 60 ps below and above it, µA (fC/ns) |
| `gain_error_pct` | largest magnitude of slope / Icp - 1 over the nine slopes, in % |
| `slope_ratio_minus60`, `slope_ratio_plus60` | slope at the null over the slope 60 ps below (above) it, the level farthest from 1 |
| `slope_ratio` | the one of those two farther from 1 |
| `phase_error_ps_low`, `_mid`, `_high` | null lag at each level, ps |
| `phase_error_ps` | largest magnitude of the three nulls |
| `gain_mhz_per_v_low`, `_mid`, `_high` | oscillator gain magnitude at each level, MHz/V |
| `spur_dbc_low`, `_mid`, `_high`, `spur_dbc` | spur at each level and the highest of them |
| `ripple_mv` | largest 125 MHz amplitude of `vctrl` over the levels |

The bench also prints each level's three slopes in fC/ps. The slope, null, ratio and worst-picking code is in `sawyer/pfdcp_measure.py`, tested by `tests/test_pfdcp_bench.py` and described in the measurements page. The null search stops the bench when the charge moves by less than a tenth of Icp per unit of lag (a dead pump or a stuck detector), when it rises with the lag (swapped inputs), or when the null lies more than 1 ns away. The held runs use tighter tolerances than ngspice's defaults (doc/notes/pump-bench-accuracy.md).

## Results

Schematic figures of the detector and pump bench, `signoff sim signoff/pll.toml pfdcp --corner tt --samples 0 -j 1` and the same at ss and ff, nominal runs, with the pump's low-threshold preset gate. Slopes are in fC/ps at 0.35 V, `vdd`/2 and `vdd` - 0.41 V, each at 60 ps below the null, at the null and 60 ps above it.

| Corner | Icp (µA) | Slopes at 0.35 V | Slopes at `vdd`/2 | Slopes at the top | `gain_error_pct` | `slope_ratio` |
|---|---|---|---|---|---|---|
| tt | 207.4 | 0.2115, 0.2175, 0.2078 | 0.2106, 0.2203, 0.2070 | 0.1944, 0.2042, 0.2043 | 6.3 | 1.064 |
| ss | 169.0 | 0.1710, 0.1776, 0.1701 | 0.1718, 0.1813, 0.1788 | 0.1589, 0.1694, 0.1732 | 7.3 | 1.066 |
| ff | 259.5 | 0.2612, 0.2754, 0.2631 | 0.2641, 0.2773, 0.2659 | 0.2496, 0.2564, 0.2658 | 6.8 | 1.054 |

| Corner | Null at 0.35 V, `vdd`/2, top (ps) | Gain at 0.35 V, `vdd`/2, top (MHz/V) | Spur at 0.35 V, `vdd`/2, top (dBc) |
|---|---|---|---|
| tt | -4.4, -7.2, -19.7 | 104.3, 117.0, 101.9 | -74.3, -58.7, -77.0 |
| ss | -10.5, -16.5, -37.0 | 67.3, 101.1, 112.2 | -72.5, -62.2, -72.9 |
| ff | +2.7, +0.6, -8.6 | 132.8, 124.4, 77.8 | -67.6, -58.0, -76.2 |

The same command with 10 mismatch samples a corner (`--corner ss,tt,ff -j 2`) gave these ranges, on the cells before the pump's low-threshold preset gate and with every spur taken at a fixed 150 MHz/V. A mismatch sample now runs no spur run.

| Corner | Icp (µA) | `gain_error_pct` | `slope_ratio` | `phase_error_ps` | `spur_dbc` |
|---|---|---|---|---|---|
| tt | 190.8 to 219.6 | 4.9 to 11.5 | 0.938 to 1.186 | 8.9 to 30.0 | -56.9 to -55.9 |
| ss | 157.5 to 178.4 | 6.2 to 11.1 | 0.941 to 1.156 | 18.4 to 51.1 | -59.2 to -57.6 |
| ff | 236.0 to 276.7 | 4.8 to 11.2 | 0.934 to 1.159 | 5.1 to 16.3 | -56.8 to -55.5 |

The worst static phase error is 51.1 ps (ss, sample 8), inside the plan's 65 ps. Five of the 30 samples put `slope_ratio` above 1.15 (tt samples 4, 9 and 10, ss sample 10 and ff sample 10, at most 1.186), while the nominal runs hold 1.064 to 1.067. In all five the worst ratio is the one 60 ps above the null at 0.35 V, and the null there lies 6 to 14 ps later than nominal. In the same samples the sink drew 2 to 7% less than the source at 0.35 V (the bench's pump current deck with `vctrl` held at 0.35 V), against less than 0.5% in the nominal runs. The cause was not traced further. The bench took 181 s of CPU for the three nominal runs together and 2953 s for all 33 runs with the mismatch samples, on a machine shared with other runs.

Once, outside CI, the bench ran at the crossings (schematic, nominal, with the pump's low-threshold preset gate and the measured gain at each level). The first two are `signoff sim` runs with `--at vdd=1.71 --at temp=-40` at ss and `--at vdd=1.71 --at temp=125` at ff, the other two ran `benches/pfdcp.py` on the headers of `tools/crossing_headers.py` with the cells file of the nominal run. Every row the bench feeds holds there:

| Crossing | Icp (µA) | `gain_error_pct` | `slope_ratio` | `phase_error_ps` | `spur_dbc` |
|---|---|---|---|---|---|
| slow and cold | 150.5 | 5.0 | 1.074 | 32.4 | -62.2 |
| fast and hot at 1.71 V | 241.6 | 8.9 | 1.107 | 26.8 | -57.4 |
| slow, passives low | 215.8 | 6.5 | 1.058 | 45.1 | -61.7 |
| fast, passives high | 197.0 | 8.5 | 1.074 | 3.8 | -58.5 |

Switch gate pulses in the bench's held run at `vdd`/2, at a lag of about -7 ps, widths at `vdd`/2 (the held deck of the nominal run repeated with a 2 ps step and the gates saved, not part of CI):

| Corner | Source on (`upb` low) | Sink on (`dn` high) | Dummy switches off (`up` high, `dnb` low) |
|---|---|---|---|
| tt | 231 ps | 214 ps | 178, 196 ps |
| ss | 281 ps | 278 ps | 217, 247 ps |
| ff | 193 ps | 166 ps | 146, 157 ps |

With `en` low in the same deck at tt, neither `up` nor `dn` rose above 0.31 mV over 25.6 ns of clocks.

The out switches stay on for 166 to 281 ps against the 150 ps that the plan assumes, the price of waiting for the switch gates (note "Detector and pump: charge slope twice Icp near the null"). Over 230 ps a 5% pump mismatch moves the null by about 12 ps instead of 8 ps. The null moves by up to 27 ps across the control range at ss, from the dummy buffer's remaining offset and the source's droop at the top (note "Pump: dummy node off `out` at the ends of the range").

Not simulated here: leakage of the dynamic nodes at 125 °C with a slow reference, and the detector with a layout.
