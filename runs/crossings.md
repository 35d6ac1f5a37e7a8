# Crossing corners

The sign-off corners pair slow transistors with hot and high passives, and fast transistors with cold and low passives. The runs below take each block's shortest bench once to the crossings that the specification's ranges also allow, on the schematic netlists of commit 36085b6, nominal and without mismatch. They are not part of CI.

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
| `vco.fmin_ghz` | specification, at most 3.90 | 3.535 | 3.835 | 3.883 | 3.513 |
| `vco.fmax_ghz` | specification, at least 4.10 | 4.208 | 4.449 | 4.467 | 4.204 |
| `vco.overlap_mhz` | specification, at least 1 | 34.1 | 57.7 | 28.5 | 56.1 |
| `vco.lock_gain_mhz_per_v` | project, 80 to 150 | 101.8 | 98.4 | **77.6** | **64.9** |
| locking code and `vctrl` | | 0100, 0.759 V | 1011, 0.832 V | 1100, 0.917 V | 0010, 1.133 V |
| `pfdcp.spur_dbc` | specification, at most -42 | -71.4 | -76.7 | -75.4 | -75.7 |
| `pfdcp.phase_error_ps` | specification, at most 100 | 20.1 | 41.2 | 26.5 | 17.4 |
| `outdiv.duty1_pct` | specification, 45 to 55 | 51.7 | **56.7** | **59.9** | 47.6 |
| `outdiv.duty2_pct` | specification, 47 to 53 | 51.1 | 50.8 | 50.8 | 47.1 |
| `outdiv.duty3_pct` | specification, 47 to 53 | **32.8** | 49.6 | 47.5 | 48.8 |
| `outdiv.runt_pulses` | specification, stretch, 0 | 0 | 0 | 0 | 0 |
| `loop.lock_error_ps` | specification, at most 100 | **no lock** | 25.1 | not run | not run |
| `loop.frequency_error_ppm` | specification, at most 100 | **no lock** | 3.4 | not run | not run |
| `loop.power_mw` | specification, typical corner only | none | 19.1 | not run | not run |

The duty and static phase error rows are judged under mismatch, and the duty rows on the extracted output stage, so a nominal schematic figure inside its row does not meet that row here. A figure outside it is a miss all the same.

## Failures

| Crossing | Bench | What failed | Likely cause | Note |
|---|---|---|---|---|
| slow and cold | outdiv | divide-by-3 duty 32.8% | the half-cycle copy `r3c` never switches, because `r3` arrives after ck falls and the transmission gate cannot charge the copy's node past the next inverter's threshold in the 83 ps left | "Output stage at slow and cold: divide-by-3 loses its half-cycle copy" |
| slow and cold | loop | no feedback edge in the open-loop probe, so no lock | the tank swings 0.39 V a side, and clkbuf needs 0.6 to 0.7 V a side when ss and cold, so neither clock buffer toggles | "Clock buffers at slow and cold: no clock from the tank" |
| fast and hot | outdiv | divide-by-1 duty 56.7% | the divide-by-1 gating and the output buffer fall later than they rise when hot at 1.71 V, which also fails the ss corner (58.8%) | "Output stage fast and hot at low supply: divide-by-1 duty high" |
| slow, passives low | outdiv | divide-by-1 duty 59.9% | the same skew as at the fast and hot crossing, with no part played by the passives | "Output stage at slow transistors with low passives: divide-by-1 duty high" |
| slow, passives low | vco | locking gain 77.6 MHz/V | the bias current rises by half with the low resistor corner, and the larger swing and higher common mode flatten the varactor's slope | "Oscillator at slow transistors with low passives: locking gain low" |
| fast, passives high | vco | locking gain 64.9 MHz/V | the chosen code locks 0.19 V above `vmid`, on the flat side of a varactor step that sits below `vmid` at ff and -40 °C | "Oscillator at fast transistors with high passives: locking gain low" |

The notes are in `doc/notes/`. Every cause above comes from one short extra run of the failing deck with more nodes saved, or of the cell alone, which the note describes. No cell was changed.

The divide-by-1 misses are not the crossings' own, because the same bench already gives 58.8% at the ss corner in the sign-off run of `signoff/pll.toml` that ran beside these runs. The clkbuf margin is thin at the ss corner too, where clkbuf needs 0.45 to 0.5 V a side and the oscillator bench reports 0.46 V a side at code 1000, though the loop locks there.

## Other figures

The oscillator bench printed `ctrl_cap_pf` as 0.0016 pF at the slow and cold crossing and -0.014 pF at fast, passives high, against 0.105 to 0.316 pF at the three corners. No row reads that figure, and a capacitance cannot be negative, so the step measurement does not hold at those crossings. This was not followed further.

At fast, passives high the tank swings only 0.33 V a side (0.67 V differential peak). clkbuf alone still toggled from 0.30 V a side at that crossing, but the loop was not run there.

## Not run

The loop bench ran only at the first two crossings. At the fast and hot crossing its closed-loop run took 539 s of analysis, and at slow and cold it stopped in its open-loop probe. No mismatch sample, extracted layout, model or noise run was made at any crossing, and the feedback divider was not run at the crossings of transistors against passives, since the loop bench is its only bench.

| Bench | ngspice time a run |
|---|---|
| vco | 73 to 97 s of CPU |
| pfdcp | not printed by the bench, about 14 s of wall time |
| outdiv | 8.6 to 9.4 s of CPU |
| loop, fast and hot | 539 s of analysis in the closed-loop run |
