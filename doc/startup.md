# Start-up bench

The start-up bench (`benches/startup.py`) simulates the start step of a cold start on transistors. Once the supply is up, `en` rises with `preset` high. The bias cell and the oscillator start, the clock buffers come to full swing and the feedback divider starts to divide, while the pump's preset gate pulls `vctrl` to `vmid`. The bench measures how long each of these takes after `en`, at the bank's fully-on code (1111, the lowest frequency and the weakest start) and at the sequencer's first code (1000). The model's cold start takes its first step from the slower code's time (`time_ns`).

The start step of the sequencer lasts 1.0 µs from `en` (sawyer-clock architecture, section Logic). The oscillator start and the preset settling run side by side within it, so each must end inside that 1.0 µs.

## Circuit

The circuit is the `pll` top level itself. The bench reads the body of `pll` from `spice/pll.spice`, so it has the same connections and estimated wiring, and makes three changes:

- The output stage (`outdiv` and `outbuf`) is left out. During the start it must be held in reset, where it only loads the output `clkbuf` with its clock gates. At each corner the bench measures the charge that `outdiv` draws in reset on a 100 ps rising edge of `ck` and of `ckb`, and puts that charge over the supply back as a capacitor on each net (about 36 fF on `ck` and 13 fF on `ckb` at tt).
- A 0 V source (`vsense`) is placed between the bias cell's `ib_vco` sink and the oscillator, so the bench reads the oscillator's bias current.
- Every logic input is driven through 1 kΩ, as from a logic output, with 100 ps edges. Their high levels follow the supply.

| Input | Level during the start |
|---|---|
| `band3` to `band0` | 1111 in one start run, 1000 in the other and in the preset run |
| `preset` | high, so the pump's transmission gate ties `vctrl` to `vmid` |
| `rstb` | low, then rising with `en` in the start runs, so `fbdiv` divides by the band search's first window |
| `ref` | low |
| `en` | low, then rising at 5 ns in the start runs, and at the top of the supply ramp in the preset run |

`pll` resets `fbdiv` with `rstb` and the output stage with `stage_rstb`, which the logic holds low until the band search has ended. The bench releases `fbdiv` alone and leaves the output stage out, which is the state of the top level during the start.

## What starts the oscillator

Nothing kicks the tank. The differential tank is balanced, so in a noiseless simulation it would stay at its operating point after `en` rises. The bench starts it with the tank's own noise. A `.noise` run at the operating point with `en` high, at the run's code, gives the noise current across `tp` and `tn`, referred from `v(tp,tn)` to a current source between them, at the frequency where the output noise peaks (the tank's resonance). That density is placed across the tank from 2.5 to 5.5 GHz as 48 sine current sources with seeded Gaussian in-phase and quadrature parts (`noise_tones`, seed 16), so that the sum has the measured density. The noise is present from time zero. Sine sources set no breakpoints, which keeps the run's time step set by the circuit.

Because the tank grows from this noise, the time to the first swing depends on the noise level (logarithmically) and on the seed. At tt the swing grows from the noise floor (about 0.3 mV) with a time constant near 0.7 ns, so a tenfold error in the density would move the start by about 1.6 ns.

## Runs

The bench makes six ngspice runs at each corner, and up to four more where a start needs a longer run.

| Run | Deck | Gives |
|---|---|---|
| `clock_load` | `outdiv` in reset with `outbuf` and 150 fF, `ck` then `ckb` stepped from 0 V to the supply | the two capacitors that stand for the output divider |
| `power_up` | the supply from 0 V in 100 ns with `en` low, then `en` rising at once, code 1000, 5 µs in gear with the step at most 10 ns | `vctrl` and `vmid` after `en` |
| `noise_1111`, `noise_1000` | `.noise` at the operating point with `en` high | the tank's noise density at each code |
| `start_1111`, `start_1000` | the operating point at full supply with `en` low, then `en` and `rstb` rising at 5 ns, 200 ns after `en`, step at most 40 ps | the bias, the swing, the clocks and the divider |
| `start_1111_450ns`, `start_1111_900ns` (and the same for 1000) | the same start run for 450 ns and then 900 ns after `en`, only where the shorter run had not settled | the same |

The preset run raises `en` as soon as the supply is up, so the filter's 15 pF starts nearly empty. That is the worst case, since any wait before `en` lets the bias cell's keeper divider charge it. The tank is enabled in this run, but nothing kicks it and gear damps a mode far faster than the 10 ns step, so it stays still. The bench checks that the voltage across the tank stays under 10 mV after `en` and fails otherwise.

The start runs begin from the operating point at full supply, with `vctrl` already at `vmid`. A run at the oscillator's time step can't cover the microsecond of the preset within the bench's CPU time, so the two halves of the start step are simulated apart.

A start run in which something is still moving at its end is run again for 450 ns after `en`, and then for 900 ns. Only the last run's failure stops the bench, and figures are printed from the first run in which every part has settled. A run counts as unsettled when a final value drifts (see Figures), when a quantity has been within its band for less than 20 ns, when fewer than 20 full-swing clock cycles or 10 exact divider periods end the run, or when the tank has not started. Any other failure stops the bench at once, for example a clock that stops before the end or a waveform that can't be read. Code 1000 starts at the length that code 1111 needed, because the two codes settle alike. Slow and cold, the bias current overshoots by about 1% and needs the 450 ns run (note "Start-up bench: start run too short for the bias current slow and cold").

Each noise and start run tries up to four ways into its operating point (`gminsteps=0`, `noopiter`, both, then `gminsteps=0 srcsteps=50`) and moves to the next only when the varactor model overflows (notes "Start-up bench: varactor overflow in the operating point" and "Start-up bench: noise runs at ff overflow the varactor under every option").

## Figures

Every time below is taken from `en` crossing half the supply. The final value of a quantity is its mean over the last 20 ns of the run (200 ns in the preset run). For the bias current, the swing and `vctrl`, the two halves of that stretch must agree within a tenth of the quantity's band. A start run that misses this is run again for longer, and the preset run fails at once.

Figures of the start runs carry the code 1000 before their unit (`swing_time_1000_ns`). Without it they are the code 1111 figures.

| Figure | Definition |
|---|---|
| `bias_time_ns` | Time until the mean of `i(vsense)` over each 1 ns window stays within 2% of its final value to the end of the run (at least 20 ns) |
| `swing_time_ns` | The same for half the peak-to-peak of `v(tp) - v(tn)` in each 1 ns window, within 10% |
| `clock_time_ns` | Time to the start of the run of half cycles, lasting to the end, in which each of `ckfb`, `ckfbb`, `ckout` and `ckoutb` reaches within 10% of its rail between crossings of half the supply (the latest of the four, with at least 20 such cycles) |
| `divider_time_ns` | The same for `f16`, with at least 10 cycles. From then on `f16` must rise once every 16 rising edges of `ckfb`, or the bench fails |
| `time_1111_ns`, `time_1000_ns` | The largest of the four times above at each code |
| `time_ns` | The larger of the two codes' times |
| `ib_vco_ua` | Final oscillator bias current |
| `swing_diff_vpk` | Final differential swing, half peak-to-peak |
| `supply_ma` | Mean supply current over the last 20 ns of the start run (output stage left out). Only a drift above 10% across that stretch fails, because the pump's reference is still rising there |
| `frequency_ghz` | Tank frequency over the last 20 ns, with `vctrl` at `vmid` |
| `preset_time_ns` | Time until `vctrl` stays within 10 mV of its final value (10 ns windows, held for at least 200 ns), in the preset run |
| `preset_vctrl_v` | Final `vctrl` of the preset run |
| `preset_vctrl_from_vmid_mv` | Final `vctrl` minus final `vmid` |

A clock that stops before the end of the run stops the bench with the clock's name and code. A clock or `f16` still short of full swing or exact division at the end of the last run does the same. A code's figures are printed only once its run has settled as a whole.

## Results

Figures from the schematic netlists with the cells of commit 3f8e322 (the pump's low-threshold preset gate), from the bench's runs at the sign-off corners (`signoff sim signoff/pll.toml startup --corner X --samples 0 -j 1`). The tt run was made before the bench gained its longer start runs and its fourth operating point option, and the ss run before the fourth option. Neither needed them, and every start at the three corners settled in its 200 ns run. At ff both noise runs needed the fourth option (note "Start-up bench: noise runs at ff overflow the varactor under every option").

| Figure | tt | ss | ff |
|---|---|---|---|
| `time_ns` | 82 | 115 | 47 |
| `time_1111_ns` | 80 | 114 | 46 |
| `time_1000_ns` | 82 | 115 | 47 |
| `bias_time_ns`, code 1111 and 1000 | 80, 82 | 114, 115 | 46, 47 |
| `swing_time_ns`, code 1111 and 1000 | 48, 47 | 75, 73 | 26, 26 |
| `clock_time_ns`, code 1111 and 1000 | 29.3, 29.1 | 42.7, 41.0 | 19.8, 19.7 |
| `divider_time_ns`, code 1111 and 1000 | 29.7, 29.5 | 42.0, 41.6 | 21.4, 21.7 |
| `ib_vco_ua` | 50.1 | 51.9 | 51.3 |
| `swing_diff_vpk`, code 1111 and 1000 | 1.11, 1.16 | 1.02, 1.10 | 1.20, 1.24 |
| `supply_ma`, code 1111 and 1000 | 8.31, 8.45 | 7.66, 7.78 | 9.58, 9.73 |
| `frequency_ghz`, code 1111 and 1000 | 3.711, 3.916 | 3.538, 3.769 | 3.845, 4.047 |
| `preset_time_ns` | 310 | 360 | 260 |
| `preset_vctrl_from_vmid_mv` | −0.0000 | −0.0004 | −0.0000 |
| Tank noise, code 1111 and 1000, pA/√Hz | 17.6, 17.5 | 20.2, 20.0 | 16.0, 15.9 |
| ngspice CPU, s | 175 | 120 | 246 |

The bias current is the slowest part of the start at both codes and every corner, and the oscillator, its clocks and `f16` settle within 115 ns of `en`. The two codes start alike: code 1000 has the larger swing and the higher frequency, and its times differ from those of code 1111 by 2 ns or less. `f16` divides `ckfb` by exactly 16 within 2 ns of the time the clock buffers reach full swing.

The preset settles within 360 ns of `en` at every corner, with the filter empty when `en` rises, and leaves at least 640 ns of the 1.0 µs. With the regular-threshold preset gate it took 700, 930 and 400 ns at tt, ss and ff (note "Preset gate in the pump limits the settling slow and cold"). Before the bias cell drove `vmid` through a buffer, the same settling took 2.7 to 4.6 µs after the supply (note "Bias: vmid buffered so the preset settles within the start step"). Against those earlier runs, the start figures moved by 2 ns or less.

The bench was also run once outside CI at the crossings of the corners (`--at vdd=1.71 --at temp=-40` at ss for slow and cold, `--at vdd=1.71 --at temp=125` at ff for fast and hot, and the headers of `tools/crossing_headers.py` for the two crossings of transistors against passives, run as the crossings record describes), with the same cells and the bench's longer start runs.

| Figure | slow and cold | fast and hot | slow, passives low | fast, passives high |
|---|---|---|---|---|
| `time_ns` | 123 | 113 | 127 | 94 |
| `bias_time_ns`, code 1111 and 1000 | 121, 123 | 113, 112 | 127, 126 | 94, 92 |
| `swing_time_ns`, code 1111 and 1000 | 84, 83 | 57, 56 | 75, 74 | 24, 25 |
| `clock_time_ns`, code 1111 and 1000 | 52.7, 52.1 | 28.1, 27.5 | 38.2, 38.8 | 22.7, 21.4 |
| `divider_time_ns`, code 1111 and 1000 | 56.5, 56.0 | 42.7, 26.0 | 38.1, 42.5 | 22.7, 23.2 |
| `ib_vco_ua` | 34.4 | 76.8 | 80.4 | 34.3 |
| `frequency_ghz`, code 1111 and 1000 | 3.603, 3.832 | 3.784, 3.977 | 3.833, 4.020 | 3.547, 3.771 |
| `preset_time_ns` | 540 | 200 | 260 | 150 |
| Start run that settled, ns after `en` | 450 | 200 | 200 | 200 |
| ngspice CPU, s | 447 | 157 | 155 | 214 |

Slow and cold, the 200 ns start run at code 1111 ended while the bias current was still falling back from an overshoot of about 1% (0.25% across the last 20 ns), so the bench ran it again for 450 ns. Both codes settled there, and code 1000 began at 450 ns (note "Start-up bench: start run too short for the bias current slow and cold"). The preset settles within 540 ns at every crossing. Before the pump's gate had low-threshold devices it took 1930 ns slow and cold.

Fast and hot, `f16` at code 1111 divided exactly only from 42.7 ns, 15 ns after the clock buffers reached full swing, while at code 1000 it did so from 26 ns. Before that its periods held 15, 15, 17 and 15 edges of `ckfb`.

Note that `f16` toggles from about 1 ns after `rstb` rises, at every corner, long before the tank swings (note "Start-up bench: feedback divider runs before its clock"). A count of `f16` is meaningful only once `divider_time_ns` has passed.

The CPU times were measured on a machine shared with other design runs, and two runs of one deck differed by 20% (note "Start-up bench: two codes within the CPU time of one"). The bench has not been timed on an idle machine.

## Limits of the bench

- The release of `preset` and the pump's first pulses are not simulated. They belong to the band search and lock steps.
- The output stage is represented by the charge that it draws in reset on a rising clock edge. Its start after `stage_rstb` is recorded by `make stage-start` (runs/output_stage_start.md).
- The preset settling and the oscillator start are separate runs, each from `en`. In the preset run the tank does not oscillate, so the varactors load `vctrl` with their capacitance at rest.
- No mismatch samples are run. The buffer's offset in the bias cell moves `vmid` under mismatch, which the bench does not see.
- The noise sources are a fixed seed and a fixed band. The growth from noise is physical, but its exact timing is one sample of it.

## Running the bench

```
signoff sim signoff/pll.toml startup --corner tt --samples 0 -j 1 --out build/startup/tt
```

The bench prints each run as it starts, the measured clock load and noise densities, the time and steps of each transient, and the figures. Its decks, logs and waveforms stay in the run folder. To run the measurement tests:

```
python3 -m pytest -q tests/test_startup.py
```

The tests build each signal with a known answer: a settling exponential at 2% and 10%, a growing sine whose envelope reaches 90%, clocks with runt half cycles on either rail, a stopped clock, divided clocks at 16, 8 and 3 and the two clocks swapped, a tone set whose power must match its density, and a small subcircuit whose output stage is left out and whose probe is cut in. Further tests run the choice of run length on a bias current with a known time constant (50 ns needs the 450 ns run and settles at 50 ns · ln 50, 25 ns settles in the first run, 1 µs fails after all three), check that a failure other than settling stops at once, and read a whole start run as the bench does, with known times, a slow tail that must run again, a stopped clock and a missing vector. Missing, repeated and garbled inputs must raise, and they must not be taken for a start that is still settling.
