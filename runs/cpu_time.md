# CPU time

## Loop bench

Written by `make cpu-time` (benches/loop.py with LOOP_CPU_RECORD set) from its run in `build/cpu-time/spec/loop/tt_temp_27.0`: the whole loop bench at tt, 1.8 V and 27.0 °C, on the schematic, sub-benches in their fit form included, one ngspice thread, with the stock ngspice build that CI runs.

| Part | CPU |
|---|---|
| pump bench | 8 s |
| oscillator bench | 182 s |
| pump current sweep | 27 s |
| filter admittance | 1 s |
| detector reset pulse | 4 s |
| preset run | 1 s |
| settling run | 51 s |
| model run | 1 s |
| transistor run | 162 s |
| bench itself, python | 1 s |
| Whole bench | 436 s (7.3 min) |

The transistor run simulated 85.9 ns (344 oscillator cycles) in 19514 accepted steps, 56.8 a cycle, and 144.3 s of ngspice analysis.

Other simulations shared the machine, whose load average over the last 15 minutes was 2.0 on 8 processors when the bench finished.

## Other benches and the whole CI run

This section is kept by hand, and `make cpu-time` leaves it as it is. Each bench was run at tt on the schematic with the stock ngspice, through the command given, on an 8-processor design machine at load averages of 1 to 3. "Before" is the code of the commit that the fit form and the sample form start from, and "after" is the present code. Runs named as side by side ran at the same time from the two trees, so the same load bore on both.

| Bench | Command | Before | After | Parts after |
|---|---|---|---|---|
| loop | `make cpu-time`, and the same `signoff sim` on the earlier code, side by side | 490 s | 436 s | above |
| model | `signoff sim signoff/pll.toml model --corner tt -j 1`, side by side | 325 s | 269 s | oscillator bench 157 s, start-up runs 46 s, pump sweep 27 s, phase modulation 17 s, pump bench 10 s, cold start 7 s, reset pulse 3.5 s, filter and preset 2 s |
| vco | `signoff sim signoff/pll.toml vco --corner tt` | 171 s | 185 s | code staircases 145 s, locking code's staircase 24 s, fbdiv at 5.0 GHz 8.5 s, clkbuf swing search 7 s, tank AC run 0.7 s |
| pfdcp, nominal | `signoff sim signoff/pll.toml pfdcp --corner tt --samples 2 -j 1` | 33 s | 35 s | held runs 18 s, spur runs 15 s, pump current 1 s, edge probe 1 s |
| pfdcp, mismatch sample | the same, samples 1 and 2 | 32 s | 19 to 21 s | held runs 17 to 19 s, pump current 1 s, edge probe 1 s |
| outdiv | `signoff sim signoff/pll.toml outdiv --corner tt --samples 2 -j 1`, nominal and two samples | 27 to 29 s | not changed | |
| startup | `signoff sim signoff/pll.toml startup --corner tt -j 1` | 169 s | not changed | |
| logic | `signoff sim signoff/pll.toml logic --corner tt -j 1` | 58 s | not changed | |
| tests | `make test` | | 43 s | |

The oscillator bench runs the same decks in both forms, and its figures were identical in both runs. Its 185 s came from a run beside other simulations, and 171 s stands for it in the estimate below.

The estimate takes each bench's CPU at tt for every one of its runs in CI, planted faults and the rows with `at` keys included. The earlier records on a busy machine gave ff up to 1.5 times the CPU of tt in the oscillator bench and 1.25 times in the model bench, so the estimate is likely low by about a tenth.

| Bench | Runs in CI | Before, min | After, min |
|---|---|---|---|
| loop | 4: tt, ss, ff, and ss at -40 °C | 32.7 | 29.1 |
| model | 6: tt, ss, ff, and `loopfilter_c1_one_unit` at each | 32.5 | 26.9 |
| vco | 7: tt, ss, ff, ss at 1.71 V and -40 °C, and `varactor_reversed` at each corner | 20.0 | 20.0 |
| pfdcp | 33: 3 nominal runs and 30 mismatch samples | 18.2 | 11.8 |
| outdiv | 33: 3 nominal runs and 30 mismatch samples | 15.4 | 15.4 |
| startup | 3 | 8.5 | 8.5 |
| logic | 2: the bench and `logic_search_keeps_code_above` | 1.9 | 1.9 |
| tests | 1 | 0.7 | 0.7 |
| Whole CI run | | 129.8 | 114.2 |

The whole run therefore lies under the plan's 180 CPU-minutes on this machine at this load, and under an hour of wall time on two cores if both stay busy. The earlier estimate of about 280 CPU-minutes came from records made at load averages of 4 to 8, where the loop's transistor run took 431.6 s for the same 19514 accepted steps that took 144.3 s in the record above. A later run of `.ci/run` on a clean clone of commit e1e6710, on 8 processors and alone on the machine, took 25 minutes 57 seconds of wall time and 121.7 CPU-minutes of user time. The benches' own counts in that run are below. After it, the pump bench's nominal runs took the oscillator's gain from the oscillator bench's fit form, about 160 CPU-seconds more each, and the next clean-clone run, of commit 6cc27d6, took 27 minutes 54 seconds and 130.5 CPU-minutes, with 197 to 208 s for each nominal pump run.

| Bench | CPU a run |
|---|---|
| loop | 385 to 539 s (tt 442, ss 385, ff 539, ss at -40 °C 416) |
| model | 263 to 321 s |
| vco | 183 to 203 s |
| pfdcp | 35 to 39 s nominal, 20 to 26 s a mismatch sample |
| startup | 145 to 271 s |
| logic | 67 s |

The outdiv bench now runs the oscillator itself before the output stage, and the output stage is simulated from its extracted netlist. In the clean-clone run of commit 8a7a016 (30 minutes of wall time on 8 processors, total CPU not recorded) its nominal runs took 54, 49 and 66 s of ngspice CPU at tt, ss and ff (a tank run of about 6 s, a calibration run of 2 s and the duty run), about 0.4 minutes a run more than before over its 33 runs. `signoff/outdiv.toml` adds the outstage bench, 10 to 13 s a run over 33 runs. The other benches' counts in that run lay within a tenth of the table above, except pfdcp (204 to 244 s nominal) and startup (151 to 305 s).

### Clean-clone run of commit c023df1, with the corrector

`.ci/run` on a clean clone of commit c023df1, on 8 processors, under `/usr/bin/time -v`, took 56 minutes 15 seconds of wall time and 308.5 CPU-minutes of user time (4.0 of system time), exit status 0. A `make settling CORNER=ff` run with two ngspice processes shared the machine for its first half hour, so the counts below are likely high by some tenths. The benches' own ngspice counts in that run:

| Bench | Runs | CPU |
|---|---|---|
| outstage (`signoff/outdiv.toml`) | 35: 3 nominal, 30 samples, 2 crossings | 94.5 min |
| outdiv (`signoff/pll.toml`) | 35: 3 nominal, 30 samples, 2 crossings | 86.6 min; 180 to 210 s a nominal run, 139 s a sample on average |
| loop | 4: tt, ss, ff, ss at -40 °C, the corrector's rest search included | 42.1 min |
| pfdcp | 33 | 22.0 min |
| vco | 4 | 13.1 min |
| startup | 3 | 10.9 min |

The two duty benches take 181 of the 308 CPU-minutes. Before the corrector they took about 30, and each run now searches the corrector's rest in every mode with runs of 26 ns, 2 to 7 of them a mode. On two cores the whole run would take about 2.6 hours, past the two hours that CI must keep to. It is held open in `signoff/pending` (`ci_two_cores`). What to cut is the rest runs' length, whose window waits for the slowest corner's `run` delay at every corner, and the number of runs a search takes.

### Duty benches with rest runs sized by corner

Each rest run now lasts as long as its own process and temperature need, the search stops at three runs a mode, and the outstage bench runs divide by 3 alone (section "Corrector at rest" of "Output stage duty"). The counts below are the benches' own (`bench CPU`, ngspice), from `signoff sim` runs of the schematic with the wiring estimate, one ngspice thread, on an 8-processor machine that other simulations shared at load averages of 5 to 9. "Before" is commit e540f43 and "after" commit 4b903ca for outdiv and cde5536 for outstage. No clean-clone run of CI was made.

| Run | Before, s | After, s | Rest runs after, divide by 1, 2, 3 |
|---|---|---|---|
| outdiv, tt | not run | 156.2 | 3, 2, 2 |
| outdiv, ss | 230.9 | 194.2, and 167.3 in a second run | 3, 3, 3 |
| outdiv, ff | 197.4 | 166.8, and 159.5 in a second run | 2, 3, 3 |
| outdiv, slow and cold | 301.6 | 196.8, and 167.7 in a second run | 3, 3, 3 |
| outdiv, fast and hot | 179.3 | 124.7 | 3, 1, 3 |
| outdiv, ss, 10 mismatch samples | | 91.3 to 121.4, 110.0 on average | 7 to 9 in all |
| outstage, tt | | 28.3 | 2 |
| outstage, ss | | 55.0 | 3 |
| outstage, ff | | 41.4 | 3 |

A second run of the ss samples 1 to 7, on commit c5eda4b, whose third rest run takes the secant inside a bracket unless both ends saturate, gave the same rest runs except in sample 7 and took 89.2 to 120.1 s a sample. It ran in a scratch copy whose wiring module took the estimate's scale as a factor on the present estimate.

Every nominal outdiv run holds a 103 ns mode change run of 49 to 65 s, which the samples leave out. The tt and ff samples were not run, and the estimate takes each as its nominal run less that mode change run, 100 and 113 s.

| Bench | Runs in CI | Estimate, CPU-minutes | Clean-clone run of c023df1 |
|---|---|---|---|
| outdiv | 35: 3 nominal, 30 samples, 2 crossings | 67.8 | 86.6 |
| outstage | 33: 3 nominal, 30 samples | 22.7 | 94.5 |
| Both | | 90.5 | 181.1 |

The two duty benches are thus estimated at about 90 CPU-minutes, against the 60 that the plan allows them. Most of each rest run waits for the corrector's `run`: the window opens 10.75 to 18.5 ns into a run of 17.75 to 25.5 ns.

The clean-clone run of `.ci/run` on commit 6427df0, with the re-sized output stage, its five-run rest searches and the divide-by-3-only `outstage` bench, took 40 minutes 45 seconds of wall time and 229.4 CPU-minutes of user time on 8 processors, alone on the machine (`/usr/bin/time -v`). Its `signoff run` on `signoff/pll.toml` took 581 s for its three planted faults. The benches' own part-by-part counts of that run were not collected into this record.
