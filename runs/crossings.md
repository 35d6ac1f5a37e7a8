# Crossing corners

The sign-off corners pair slow transistors with hot and high passives, and fast transistors with cold and low passives. The runs below take each block's shortest bench once to the crossings that the specification's ranges also allow, on the schematic netlists, nominal and without mismatch. The oscillator, pump, start-up and loop figures below come from the runs made with the cells of commit bb53fd7 and its parents of the same day (the bias cell's vmid buffer was still changing under some of them, as each block's page says); the output stage's figures are older, from commit 36085b6, and are rerun with the drawn stage. They are not part of CI.

| Crossing | Transistors | res and cap | vdd | Temperature |
|---|---|---|---|---|
| slow and cold | ss | high | 1.71 V | -40 °C |
| fast and hot at low supply | ff | low | 1.71 V | 125 °C |
| slow, passives low | ss | low | 1.71 V | 125 °C |
| fast, passives high | ff | high | 1.89 V | -40 °C |

## Running them

`signoff sim` keeps a corner's res and cap corner when `--at` moves its supply and temperature, so it serves the first two crossings directly:

```
signoff sim signoff/pll.toml vco pfdcp outdiv --corner ss --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/crossings/slow_cold
signoff sim signoff/pll.toml vco pfdcp outdiv --corner ff --at vdd=1.71 --at temp=125 --samples 0 -j 1 --out build/crossings/fast_hot
```

The loop bench was run the same way, with `loop` in place of the three benches. `--samples 0` leaves out the mismatch rows, so the duty and static phase error figures below are single nominal runs.

The crossings of transistors against passives need headers of their own. `tools/crossing_headers.py` writes one for each crossing from the kit's files into the folder you give it, in the same order and form as the sign-off headers (the transistor parameters, the res and cap parameters, the models, the transistor corner's own files, and the matching `rescap` pair). Its slow and cold and fast and hot headers differ from the ones `signoff sim` wrote only in their comment lines and in how numbers are printed.

```
python3 tools/crossing_headers.py build/crossings/headers
```

Each bench then runs with the environment that `signoff sim` would give it: `SIGNOFF_HEADER` on the crossing's header, `SIGNOFF_CORNER` on its transistor corner, `SIGNOFF_VDD`, `SIGNOFF_DIR` on an empty folder, and `SIGNOFF_NETLIST` on the cells file that `signoff sim` wrote for the same bench. You must also set `SPICE_USERINIT_DIR` to a folder holding the `.spiceinit` that `signoff sim` writes (it sets `ngbehavior=hsa` among other things). Without it the same outdiv deck gave 54.6% instead of 56.7% in divide-by-1 at the fast and hot crossing. With it, a direct run at that crossing repeated the `signoff sim` figures exactly.

## Results

Schematic figures, one nominal run of each bench at each crossing. A figure in bold misses its row.

| Figure | Row | slow and cold | fast and hot | slow, passives low | fast, passives high |
|---|---|---|---|---|---|
| `vco.fmin_ghz` | specification, at most 3.90 | 3.596 | 3.772 | 3.836 | 3.548 |
| `vco.fmax_ghz` | specification, at least 4.10 | 4.238 | 4.322 | 4.367 | 4.202 |
| `vco.overlap_mhz` | specification, at least 1 | 50.2 | 67.9 | 44.7 | 65.5 |
| `vco.lock_gain_mhz_per_v` | project, 80 to 150 | 123.6 | 113.3 | 88.9 | **153.9** |
| `vco.bank_step_max_mhz` | project, at most 45 | 43.8 | 34.3 | 34.7 | 43.9 |
| `vco.clock_margin` | project, at least 1.5 | 3.67 | 18.9 | 13.3 | 40.4 |
| `vco.tank_q_code1111` | project, at least 9 | **6.84** | **5.69** | **6.18** | **6.31** |
| `vco.fbdiv_ratio_5ghz` | project, 32 | 32.000 | 32.000 | 32.000 | 32.000 |
| `pfdcp.slope_ratio` | project, 0.85 to 1.15 | 1.081 | 1.125 | 1.058 | 1.069 |
| `pfdcp.gain_error_pct` | project, at most 15 | 5.2 | 9.0 | 7.7 | 8.5 |
| `pfdcp.phase_error_ps` | specification, at most 100 | 32.4 | 26.8 | 45.2 | 3.8 |
| `pfdcp.spur_dbc` | specification, at most -42 | -60.8 | -54.8 | -56.9 | -57.6 |
| `startup.time_ns` | project, at most 1000 | **bench stopped** | 112 | 127 | 93 |
| `startup.preset_time_ns` | project, at most 1000 | **1930** | 410 | 650 | 560 |
| `loop.lock_error_ps` (settling run) | specification, at most 100 | 24.7 | not run | not run | not run |
| `loop.settle_drift_ps` (settling run) | project, at most 2 | 0.34 | not run | not run | not run |
| `loop.count_errors` (transistor run) | project, 0 | 0 | not run | not run | not run |
| `outdiv.duty1_pct` (commit 36085b6) | specification, 45 to 55 | 51.7 | **56.7** | **59.9** | 47.6 |
| `outdiv.duty3_pct` (commit 36085b6) | specification, 47 to 53 | **32.8** | 49.6 | 47.5 | 48.8 |

The static phase error and duty rows are judged under mismatch, and the duty rows on the extracted output stage, so a nominal schematic figure inside its row does not meet that row here. A figure outside it is a miss all the same.

## Failures

| Crossing | Bench | What failed | Cause | Note |
|---|---|---|---|---|
| every crossing | vco | loaded tank Q with the bank on 5.7 to 6.8 against 9 | the pair's output conductance and the bank's switches, beside a coil of Q 10.2 | "vco-tank-q", "vco-tank-q-switches" |
| fast, passives high | vco | locking gain 153.9 MHz/V | 4.0 GHz falls on code 0011 near the varactor's steepest point, and the gain near `vmid` spans 80 to 161 MHz/V over the crossings with the constant-gm bias current | "vco-gain-fast-passives-high" |
| slow and cold | startup | preset 1930 ns against the 1.0 µs start step | the pump's regular-threshold preset gate; a low-threshold gate gave 257 to 544 ns at all seven corners in a scratch copy, not taken yet | "Preset gate in the pump limits the settling slow and cold" |
| slow and cold | startup | start run stopped on a 0.23% bias drift over its last 20 ns against 0.2% | the bias current settles slowly when cold; within 2% from about 130 ns | doc/startup.md |
| slow and cold | outdiv | divide-by-3 duty 32.8% (older cells) | the half-cycle copy never switches | "Output stage at slow and cold: divide-by-3 loses its half-cycle copy" |
| fast and hot, slow with low passives | outdiv | divide-by-1 duty 56.7% and 59.9% (older cells) | the divide-by-1 gating and the buffer fall later than they rise | "Output stage fast and hot at low supply: divide-by-1 duty high" |

Mended since the first crossing runs: slow and cold the loop now locks (24.7 ps in the settling run, row `lock_slow_cold`), since `clkbuf` lost its latching pairs and the core current rose; the locking gain with ss transistors and low passives reads 88.9 MHz/V (was 77.6); the oscillator's capacitance on `vctrl` reads 0.16 to 0.34 pF at every crossing.
