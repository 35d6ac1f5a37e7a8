# Crossing corners

The sign-off corners pair slow transistors with hot and high passives, and fast transistors with cold and low passives. The runs below take each block's shortest bench once to the crossings that the specification's ranges also allow, on the schematic netlists, nominal and without mismatch. The pump, start-up and loop figures come from the cells of commit 3f8e322, which gave the pump's preset gate low-threshold devices, and from the start-up bench that runs an unsettled start again for longer (note "Start-up bench: start run too short for the bias current slow and cold"). The oscillator's figures come from the runs made with the cells of commit bb53fd7 and its parents of the same day, and the oscillator's cells have not changed since. The output stage's figures are older, from commit 36085b6, and are rerun with the drawn stage. None of these runs are part of CI.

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

The pump, start-up and loop benches were run the same way, one bench a command, for example:

```
signoff sim signoff/pll.toml loop --corner ss --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/xA/loop_slow_cold
```

`--samples 0` leaves out the mismatch rows, so the duty and static phase error figures below are single nominal runs.

The crossings of transistors against passives need headers of their own. `tools/crossing_headers.py` writes one for each crossing from the kit's files into the folder you give it, in the same order and form as the sign-off headers (the transistor parameters, the res and cap parameters, the models, the transistor corner's own files, and the matching `rescap` pair). Its slow and cold and fast and hot headers differ from the ones `signoff sim` wrote only in their comment lines and in how numbers are printed.

```
python3 tools/crossing_headers.py build/crossings/headers
```

Each bench then runs with the environment that `signoff sim` would give it: `SIGNOFF_HEADER` on the crossing's header, `SIGNOFF_CORNER` on its transistor corner, `SIGNOFF_VDD`, `SIGNOFF_DIR` on an empty folder, and `SIGNOFF_NETLIST` on the cells file that `signoff sim` wrote for the same bench (here the one of its slow and cold run). You must also set `SPICE_USERINIT_DIR` to a folder holding the `.spiceinit` that `signoff sim` writes (it sets `ngbehavior=hsa` among other things). Without it the same outdiv deck gave 54.6% instead of 56.7% in divide-by-1 at the fast and hot crossing. With it, a direct run at that crossing repeated the `signoff sim` figures exactly. The loop run with slow transistors and low passives, for example, was:

```
SIGNOFF_HEADER=build/xA/headers/slow_passives_low.spice SIGNOFF_CORNER=ss SIGNOFF_VDD=1.71 \
  SIGNOFF_DIR=build/xA/loop_slow_passives_low SIGNOFF_NETLIST=build/xA/loop_cells.spice \
  SPICE_USERINIT_DIR=build/xA/spiceinit python3 benches/loop.py
```

with absolute paths, the headers written by `python3 tools/crossing_headers.py build/xA/headers`, and the `.spiceinit` and cells file copied from the slow and cold `signoff sim` run of the same bench.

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
| `pfdcp.slope_ratio` | project, 0.85 to 1.15 | 1.074 | 1.107 | 1.058 | 1.074 |
| `pfdcp.gain_error_pct` | project, at most 15 | 5.0 | 8.9 | 6.5 | 8.5 |
| `pfdcp.phase_error_ps` | specification, at most 100 | 32.4 | 26.8 | 45.1 | 3.8 |
| `pfdcp.spur_dbc` | specification, at most -42 | -62.2 | -57.4 | -61.7 | -58.5 |
| `startup.time_ns` | project, at most 1000 | 123 | 113 | 127 | 94 |
| `startup.preset_time_ns` | project, at most 1000 | 540 | 200 | 260 | 150 |
| `loop.lock_error_ps` (settling run) | specification, at most 100 | 24.7 | 2.2 | 14.0 | 4.2 |
| `loop.frequency_error_ppm` (settling run) | specification, at most 100 | 1.6 | 5.5 | 0.6 | 0.3 |
| `loop.settle_drift_ps` (settling run) | project, at most 2 | 0.33 | 0.01 | 0.10 | 0.17 |
| `loop.step_error_pct` (settling run against the model) | specification, at most 20 | 1.54 | 1.04 | 1.48 | 1.52 |
| `loop.count_errors` (transistor run) | project, 0 | 0 | 0 | 0 | 0 |
| `loop.correction_sign` (transistor run) | project, at least 1 | 1 | 1 | 1 | 1 |
| `outdiv.duty1_pct` (commit 36085b6) | specification, 45 to 55 | 51.7 | **56.7** | **59.9** | 47.6 |
| `outdiv.duty3_pct` (commit 36085b6) | specification, 47 to 53 | **32.8** | 49.6 | 47.5 | 48.8 |
| `outdiv.duty1_pct` (re-styled stage, equal clkbuf drivers) | specification, 45 to 55 | 48.3 | 53.4 | 48.1 | 48.4 |
| `outdiv.duty2_pct` (re-styled stage, equal clkbuf drivers) | specification, 47 to 53 | 49.4 | 51.0 | 50.8 | 48.9 |
| `outdiv.duty3_pct` (re-styled stage, equal clkbuf drivers) | specification, 47 to 53 | 51.2 | 50.7 | 51.5 | 49.4 |
| `outdiv.duty1_pct` (with `dcc` at rest, commit 42edaa4) | specification, 45 to 55 | row in CI | row in CI | 50.58 | 50.81 |
| `outdiv.duty2_pct` (with `dcc` at rest, commit 42edaa4) | specification, 47 to 53 | row in CI | row in CI | 49.92 | 50.20 |
| `outdiv.duty3_pct` (with `dcc` at rest, commit 42edaa4) | specification, 47 to 53 | row in CI | row in CI | 49.38 | 49.92 |
| `outdiv.trim_drift_mv_us` (with `dcc` at rest, commit 42edaa4) | project, at most 100 | row in CI | row in CI | 10.8 | 6.3 |

The rows with `dcc` at rest come from direct runs of `benches/outdiv.py`, one nominal run at each crossing of passives against transistors. They used the headers of `tools/crossing_headers.py`, and the cells file and `.spiceinit` of a tt `signoff sim` run of the `outdiv` bench, as above. The rest searches took 3 runs in each mode, and 4 in divide by 3 with slow transistors and low passives. Trim rested at 0.882, 0.813 and 0.672 V there, and at 0.930, 0.969 and 0.922 V with fast transistors and high passives. The slow and cold and fast and hot duty rows run in CI with the corrector.

The static phase error and duty rows are judged under mismatch, and the duty rows on the extracted output stage, so a nominal schematic figure inside its row does not meet that row here. A figure outside it is a miss all the same.

The loop bench also measures the oscillator at each crossing before it closes the loop. Its locking gain there read 123.6, 113.3, 88.8 and 153.8 MHz/V, as the oscillator rows above give. Slow and cold, the start-up bench needed its 450 ns start runs at both codes, and everywhere else its 200 ns runs settled. CPU time with the ngspice of this machine, on a machine shared with other runs, from each bench's own count or from `time` around it:

| Bench | slow and cold | fast and hot | slow, passives low | fast, passives high |
|---|---|---|---|---|
| pfdcp, s | 35 | 31 | 33 | 33 |
| startup, s | 447 | 157 | 155 | 214 |
| loop, s | 411 | 383 | 415 | 495 |

## Failures

| Crossing | Bench | What failed | Cause | Note |
|---|---|---|---|---|
| every crossing | vco | loaded tank Q with the bank on 5.7 to 6.8 against 9 | the pair's output conductance and the bank's switches, beside a coil of Q 10.2 | "Oscillator: tank Q with the bank on stays under 9", "Oscillator: low-threshold bank switches give no tank Q" |
| fast, passives high | vco | locking gain 153.9 MHz/V | 4.0 GHz falls on code 0011 near the varactor's steepest point, and the gain near `vmid` spans 80 to 161 MHz/V over the crossings with the constant-gm bias current | "Oscillator at fast transistors with high passives: locking gain over 150 MHz/V" |
| slow and cold | outdiv | divide-by-3 duty 32.8% (older cells) | the half-cycle copy never switches | "Output stage at slow and cold: divide-by-3 loses its half-cycle copy" |
| fast and hot, slow with low passives | outdiv | divide-by-1 duty 56.7% and 59.9% (older cells) | the divide-by-1 gating and the buffer fall later than they rise | "Output stage fast and hot at low supply: divide-by-1 duty high" |

Mended since the first crossing runs:

- The loop bench read `correction_sign` 0 fast and hot and with slow transistors and low passives, because it sampled `vctrl` at one instant through the varactors' ripple and because its transistor run started only 40 ps from lock. It now reads the filter's charge as a mean over four tank cycles and starts 100 ps from lock, and both crossings read 1 (note "Loop bench at the crossings: correction sign read as 0 at two crossings"). Their other loop figures above are from the first runs and came out the same in the reruns, which were made with `signoff sim` fast and hot and the direct recipe with slow transistors and low passives, into `build/sign/`.
- Slow and cold, the preset now settles 540 ns after `en` (was 1930 ns), since the pump's preset gate has low-threshold devices (commit 3f8e322, note "Preset gate in the pump limits the settling slow and cold").
- Slow and cold, the start-up bench no longer stops on the bias current's 0.23% drift at the end of its 200 ns start run. A start still moving at its end is run again for 450 ns and then 900 ns, and the start there takes 123 ns (note "Start-up bench: start run too short for the bias current slow and cold").
- The loop now runs at every crossing, and it locks within 25 ps in the settling run and counts 32 tank cycles in every feedback period of the transistor run at each one.
- Slow and cold the loop locks (24.7 ps in the settling run, row `lock_slow_cold`), since `clkbuf` lost its latching pairs and the core current rose. The locking gain with ss transistors and low passives reads 88.9 MHz/V (was 77.6), and the oscillator's capacitance on `vctrl` reads 0.16 to 0.34 pF at every crossing.

The spur figures come from later runs of the same cells, after the pump bench took the oscillator's gain at each control level from the oscillator bench's tuning lines instead of a fixed 150 MHz/V (note "Pump bench: spur taken at a fixed oscillator gain"), in `build/sign/` with the same commands. The gain at the lowest control level with fast transistors and high passives read 184.7 MHz/V there.

Against the first crossing runs, made on the cells of commit bb53fd7, the pump's figures moved by at most 0.02 in slope ratio and 1.2 points in gain error, and its static phase errors and spurs by at most 0.1 ps and 0.1 dB.
