# pfd

The detector is a tri-state phase-frequency detector of two dynamic flip-flops and one reset gate. A rising `ref` sets `up` and a rising `fb` sets `dn`. The reset clears both once both pulses have reached the pump's switch gates, so in lock both are on for a fixed time and the detector has no dead zone. Note that the `pll` level swaps `ref` and `fb` at this cell because the oscillator gain is negative.

Each flip-flop has a precharge node `a`, high while the clock is low and the reset is off, and an evaluate node `b` that falls on the clock edge while `a` is high (`b` low means set). The reset pulls `a` low, which returns `b` high. From `b`, one side of each pair comes through an always-on transmission gate and one inverter and the other through two inverters, so both leave `b` with about the same delay.

The reset gate is one OAI, `rst` = not((`upb` or `dni`) and `en`), where `dni` is `dn` through a small inverter. It therefore fires only when the source's out switch (`upb` low) and the sink's out switch (`dn` high) are both on. A reset taken from the evaluate nodes, as in the first cut, cut the later pulse before its switch gates had settled and made the slope of charge against phase error about twice the pump current (doc/notes/pfd-charge-slope.md). Waiting for the switch gates makes every pulse end at the same delay after the reset, whatever the phase error, at the price of a longer pulse. `en` low holds `rst` high, so `up` and `dn` stay low.

The four output inverters are skewed so that each steering pair in the pump crosses nearer the level at which its switches conduct. `upb` and `up` drive PMOS switches and have strong pull-downs, so they fall fast and rise slowly and the pair crosses low. `dn` and `dnb` drive NMOS switches and have strong pull-ups, so they rise fast and fall slowly and the pair crosses high. This shortens the time for which both switches of a pair are nearly off. At tt the pump's node `kd` still dips by up to 155 mV and `sd` rises by up to 95 mV at a crossing, but both settle well inside the pulse, so the charge they exchange is the same for every pulse.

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
| MU7 to MU10 | pfet 4, nfet 2 | first inverter and transmission gate into the output inverters |
| MU11 to MU14 | pfet 3, nfet 3 | PMOS switch gate drivers, strong fall and slow rise |
| MD11 to MD14 | pfet 6, nfet 1.5 | NMOS switch gate drivers, strong rise and slow fall |
| MR1, MR2 | pfet 8/0.15 in series | reset pull-up, the slow edge of the OAI |
| MC1, MC2 | pfet 4, nfet 2 | `dn` inverted for the reset gate |

## Testbench

`signoff sim signoff/pll.toml pfdcp --corner tt` runs `benches/pfdcp.py` on the detector and pump together, driven as in `pll`. A `tspc_div2`, the last stage of the feedback divider, is clocked at 250 MHz through 1 kΩ with 50 ps edges and drives `ref`. The reference comes into `fb` through 1 kΩ with 50 ps edges. Each input carries the 5 fF of wiring of `pll`, and the outputs carry its 3 fF each. The lag is the feedback edge (`ref`) minus the reference edge (`fb`), both taken where they cross `vdd`/2 at the pins, so a positive lag means the feedback is late.

Icp is the mean of the source and sink currents with the switches held on by DC gate levels and `out` held at `vdd`/2. In the held runs a source holds `vctrl` at 0.35 V, `vdd`/2 and `vdd` - 0.41 V, the reference edges move from cycle to cycle, and the charge a cycle is the pump current integrated over one reference period. A first run finds the null from two lags. A second run takes the charge slope (charge lost per ps of added lag) over 10 ps at the null and at 60 ps either side of it, each slope from one cycle at the upper lag against the mean of the cycles at the lower lag before and after it. The spur runs put the loop filter, the `pll` wiring and the vco cell's own varactors on `vctrl`, start `vctrl` at each level and hold the lag at that level's null. The varactor wells are driven by 4.0 GHz sines of the tank's swing on its common mode through 20 Ω (the oscillator testbench's figures at code 1000, written in the bench). The spur is the 125 MHz amplitude of `vctrl` over the second reference cycle, turned into a sideband at 150 MHz/V. Every deck instances the same cells in the same order, so that a mismatch sample draws the same devices in each.

| Figure | Meaning |
|---|---|
| `icp_ua` | Icp, µA |
| `slope_null_ua`, `slope_minus60_ua`, `slope_plus60_ua` | charge slope at `vdd`/2 at the null and 60 ps below and above it, µA (fC/ns) |
| `gain_error_pct` | largest magnitude of slope / Icp - 1 over the nine slopes, in % |
| `phase_error_ps_low`, `_mid`, `_high` | null lag at each level, ps |
| `phase_error_ps` | largest magnitude of the three nulls |
| `spur_dbc_low`, `_mid`, `_high`, `spur_dbc` | spur at each level and the highest of them |
| `ripple_mv` | largest 125 MHz amplitude of `vctrl` over the levels |

The bench also prints each level's three slopes in fC/ps. The slope, null and worst-picking code is in `sawyer/pfdcp_measure.py`, tested by `tests/test_pfdcp_bench.py`. The held runs use tighter tolerances than ngspice's defaults (doc/notes/pump-bench-accuracy.md).

## Results

Schematic figures of the detector and pump bench, `signoff sim signoff/pll.toml pfdcp --corner ss,tt,ff -j 2`, nominal runs. Slopes are in fC/ps at 0.35 V, `vdd`/2 and `vdd` - 0.41 V, each at 60 ps below the null, at the null and 60 ps above it.

| Corner | Icp (µA) | Slopes at 0.35 V | Slopes at `vdd`/2 | Slopes at the top | `gain_error_pct` |
|---|---|---|---|---|---|
| tt | 207.4 | 0.2107, 0.2178, 0.2012 | 0.2142, 0.2202, 0.2061 | 0.1966, 0.2037, 0.2081 | 6.2 |
| ss | 169.1 | 0.1750, 0.1822, 0.1636 | 0.1718, 0.1823, 0.1689 | 0.1592, 0.1642, 0.1724 | 7.8 |
| ff | 259.5 | 0.2639, 0.2748, 0.2555 | 0.2653, 0.2802, 0.2592 | 0.2510, 0.2605, 0.2583 | 8.0 |

| Corner | Null at 0.35 V, `vdd`/2, top (ps) | Spur at 0.35 V, `vdd`/2, top (dBc) |
|---|---|---|
| tt | -21.1, -25.2, -38.4 | -60.5, -58.3, -66.7 |
| ss | -29.3, -36.1, -56.8 | -62.6, -60.0, -69.6 |
| ff | -12.5, -16.2, -26.7 | -63.4, -59.0, -65.4 |

The same command with 10 mismatch samples a corner gave `gain_error_pct` from 6.1 to 9.7% at tt, 7.3 to 10.5% at ss and 6.3 to 8.6% at ff, `phase_error_ps` from 11.5 to 71.8 ps over the 30 samples (the largest at ss), and `spur_dbc` no higher than -57.4 dBc. The bench took about 100 s of CPU at tt alone on the machine, and up to 170 s with other runs sharing it.

Once, outside CI, the bench ran at the crossings (schematic, nominal). The first two are `signoff sim` runs with `--at vdd=1.71 --at temp=-40` at ss and `--at vdd=1.71 --at temp=125` at ff, the other two use the headers of `tools/crossing_headers.py`. Every row the bench feeds holds there:

| Crossing | Icp (µA) | `gain_error_pct` | `phase_error_ps` | `spur_dbc` |
|---|---|---|---|---|
| slow and cold | 150.5 | 8.7 | 53.7 | -60.0 |
| fast and hot at 1.71 V | 241.7 | 6.8 | 45.7 | -55.4 |
| slow, passives low | 215.8 | 7.0 | 64.2 | -57.8 |
| fast, passives high | 197.0 | 8.1 | 23.4 | -60.4 |

Switch gate pulses with `ref` and `fb` in phase at 125 MHz through 1 kΩ with 50 ps edges, the pump, filter and 0.25 pF on `vctrl` as the load, widths at `vdd`/2 (scratch deck, not part of CI):

| Corner | Source on (`upb` low) | Sink on (`dn` high) | Dummy switches off (`up` high, `dnb` low) | First cut, `up` and `dn` |
|---|---|---|---|---|
| tt | 226.5 ps | 218.1 ps | 171.9, 170.3 ps | 153, 157 ps |
| ss | 283.5 ps | 282.3 ps | 218.9, 214.2 ps | 195, 205 ps |
| ff | 183.8 ps | 170.2 ps | 134.5, 137.1 ps | 109, 106 ps |

With `en` low in the same deck, neither `up` nor `dn` rose above 0.3 mV over 26 ns of clocks at tt.

The pulse is 70 to 90 ps longer than the first cut's, the price of waiting for the switch gates (doc/notes/pfd-charge-slope.md). The null moves by up to 28 ps across the control range at ss, from the dummy buffer's remaining offset and the source's droop at the top (doc/notes/pump-dummy-offset.md).

Not simulated here: leakage of the dynamic nodes at 125 °C with a slow reference, and the detector with a layout.
