# Start-up bench

The start-up bench (`benches/startup.py`) simulates the first step of a cold start on transistors. The supply comes up with `en` low and `preset` high, and `en` then rises with the bank fully on (code 1111, the lowest frequency and the weakest start). The bench measures how long the bias, the tank and the clock buffers take to settle after `en`, and how long the preset takes to bring `vctrl` to `vmid` after the supply. The model's cold start takes its first step from these figures.

The circuit is the `pll` top level itself. The bench reads the body of `pll` from `spice/pll.spice`, so it has the same connections and estimated wiring, and makes three changes:

- The output stage (`outdiv` and `outbuf`) is left out. During the start the dividers are held in reset, and the output stage only loads the output `clkbuf` with its clock gates. At each corner the bench measures the charge that `outdiv` draws in reset on a 100 ps rising edge of `ck` and of `ckb`, and puts that charge over the supply back as a capacitor on each net (about 36 fF on `ck` and 13 fF on `ckb` at tt).
- A 0 V source (`vsense`) is placed between the bias cell's `ib_vco` sink and the oscillator, so the bench reads the oscillator's bias current.
- Every logic input is driven through 1 kΩ, as from a logic output. Their high levels follow the supply.

| Input | Level during the start |
|---|---|
| `band3` to `band0` | 1111 |
| `preset` | high, so the pump's transmission gate ties `vctrl` to `vmid` |
| `rstb` | low, so `fbdiv` (and the output stage, which shares it in `pll`) is held in reset |
| `ref` | low |
| `en` | low, then a 100 ps edge at 5 ns in the start run |

## What starts the oscillator

Nothing kicks the tank. The differential tank is balanced, so in a noiseless simulation it would stay at its operating point after `en` rises. The bench starts it with the tank's own noise. A `.noise` run at the operating point with `en` high and code 1111 gives the noise current across `tp` and `tn`, referred from `v(tp,tn)` to a current source between them, at the frequency where the output noise peaks (the tank's resonance). That density (14 to 22 pA/√Hz over the corners and crossings) is placed across the tank from 2.5 to 5.5 GHz as 48 sine current sources with seeded Gaussian in-phase and quadrature parts (`noise_tones`, seed 16), so that the sum has the measured density. The noise is present from time zero. Sine sources set no breakpoints, which keeps the run's time step set by the circuit.

Because the tank grows from this noise, the time to the first swing depends on the noise level (logarithmically) and on the seed. At tt the swing grows from the noise floor (about 0.3 mV) with a time constant near 0.7 ns, so a tenfold error in the density would move the start by about 1.6 ns.

## Runs

The bench makes four ngspice runs at each corner.

| Run | Deck | Gives |
|---|---|---|
| `clock_load` | `outdiv` in reset with `outbuf` and 150 fF, `ck` then `ckb` stepped from 0 V to the supply | the two capacitors that stand for the output divider |
| `power_up` | the supply from 0 V to its corner value in 100 ns, `en` low, 8 µs, step at most 10 ns | `vctrl` and `vmid` after the supply |
| `noise` | `.noise` at the operating point with `en` high | the tank's noise density |
| `start` | the operating point at full supply with `en` low, then `en` rising at 5 ns, 200 ns after `en`, step at most 20 ps | the bias, the swing and the clocks |

The supply ramp and the start from `en` are two runs. With `preset` high, `vctrl` needs several microseconds after the supply to reach `vmid` (see the results), and a run at the time step of the oscillator can't cover that within the bench's CPU time. The start run therefore begins from the settled supply, which is the state in which the start step of the sequencer budget begins (sawyer-clock architecture, section Logic), with `preset` holding `vctrl` at `vmid`.

## Figures

Every window below is taken from `en` crossing half the supply. The final value of a quantity is its mean over the last 20 ns of the run. For the bias current, the swing and `vctrl`, the two halves of that stretch must agree within a tenth of the quantity's band, or the bench fails rather than print a figure that is still moving.

| Figure | Definition |
|---|---|
| `bias_time_ns` | Time from `en` until the mean of `i(vsense)` over each 1 ns window stays within 2% of its final value to the end of the run (at least 20 ns) |
| `swing_time_ns` | The same for half the peak-to-peak of `v(tp) - v(tn)` in each 1 ns window, within 10% |
| `clock_time_ns` | Time from `en` to the start of the run of half cycles, lasting to the end, in which each of `ckfb`, `ckfbb`, `ckout` and `ckoutb` reaches within 10% of its rail between crossings of half the supply (the latest of the four, with at least 20 such cycles) |
| `time_ns` | The largest of the three times above |
| `ib_vco_ua` | Final oscillator bias current |
| `swing_diff_vpk` | Final differential swing, half peak-to-peak |
| `supply_ma` | Mean supply current over the last 20 ns of the start run (output stage left out, dividers in reset). Only a drift above 10% across that stretch fails, because the pump's reference is still rising there |
| `frequency_ghz` | Tank frequency over the last 20 ns, with `vctrl` at `vmid` and code 1111 |
| `preset_time_ns` | Time from the supply reaching its full value until `vctrl` stays within 10 mV of its final value, with `en` low (10 ns windows, held for at least 200 ns) |
| `preset_vctrl_v` | Final `vctrl` of the power-up run |
| `preset_vctrl_from_vmid_mv` | Final `vctrl` minus final `vmid` |

A clock that does not reach full swing, or stops before the end of the run, stops the bench with the clock's name. The bias and swing figures are printed before the clocks are judged.

## Results

Figures from the schematic netlists, from the bench's last runs (`signoff sim signoff/pll.toml startup --corner X --samples 0 -j 1`, with `--at vdd=1.71 --at temp=-40` at ss and `--at vdd=1.71 --at temp=125` at ff for the two crossings). All five runs used the same cell netlists.

| Figure | tt | ss | ff | ss, 1.71 V, −40 °C | ff, 1.71 V, 125 °C |
|---|---|---|---|---|---|
| `time_ns` | 79 | 107 | 35 | 101 | 99 |
| `bias_time_ns` | 79 | 107 | 35 | 101 | 99 |
| `swing_time_ns` | 44 | 70 | 26 | 75 | 51 |
| `clock_time_ns` | 28.6 | 40.1 | 19.4 | 50.0 | 27.0 |
| `ib_vco_ua` | 50.1 | 52.0 | 51.3 | 34.4 | 76.8 |
| `swing_diff_vpk` | 1.10 | 1.02 | 1.20 | 0.81 | 1.30 |
| `supply_ma` | 8.14 | 7.48 | 9.45 | 5.92 | 10.61 |
| `frequency_ghz` | 3.701 | 3.543 | 3.836 | 3.594 | 3.774 |
| `preset_time_ns` | 3550 | 4600 | 2670 | 4500 | 2860 |
| `preset_vctrl_from_vmid_mv` | 0.0001 | −0.04 | 0.0004 | −0.24 | −0.0003 |
| Tank noise, pA/√Hz | 17.7 | 20.2 | 16.0 | 13.7 | 22.2 |
| ngspice CPU, s | 653 | 497 | 870 | 593 | 396 |

The bias current is the slowest part of the start at every corner and at both crossings, and everything settles within 110 ns of `en`, well inside the 1.0 µs of the start step. At tt the bias cell passes a short pulse of current at the `en` edge, and its core then starts about 13 ns after `en`. The current rises from there with a time constant near 26 ns. The tank starts to grow about 12 ns after the bias core, the clock buffers run at full swing from 29 ns, and the swing is within 10% of its final value at 44 ns. The clocks toggle at the slow and cold crossing too, from 50 ns, with 0.81 V of differential swing.

The preset is much slower than the start. With `en` low, `vctrl` reaches `vmid` within 10 mV only 2.7 to 4.6 µs after the supply is up, because the `vmid` divider charges the loop filter's 15 pF through the preset gate (see the note "Preset takes 3.5 µs after the supply to bring vctrl to vmid"). The start step holds its 1.0 µs only if `en` rises at least that long after the supply.

The pump's reference current `ib_cp` is not timed by the bench. In a scratch run at ff without the tank noise, the bias cell's `sense` node reached its final value about 250 ns after `en`, and the supply current of the start run at ff rises by about 3% over its last 40 ns for that reason. The pump is needed only at the lock step.

The CPU times were measured on a machine shared with other design runs. A fixed 20 ns reference deck took 21.7 s, 33.5 s and 39.7 s of CPU at three times during the same session, so these figures are inflated by the load by an unknown factor. The bench has not been timed on an idle machine, and its CPU time in CI is not known.

## Limits of the bench

- The release of `preset` and of `rstb`, and the pump's first pulses, are not simulated. They belong to the band search and lock steps.
- `en` rises only after the supply has settled. Counted from the supply, the start step is complete once `preset_time_ns` has passed since the supply and `time_ns` since `en`.
- The output stage is represented by the charge that it draws in reset on a rising clock edge. Its loading while it divides is not part of the start.
- No mismatch samples are run.
- The noise sources are a fixed seed and a fixed band. The growth from noise is physical, but its exact timing is one sample of it.

## Running the bench

```
signoff sim signoff/pll.toml startup --corner tt --samples 0 -j 1 --out build/startup/tt
```

The bench prints each run as it starts, the measured clock load and noise density, and the figures. Its decks, logs and waveforms stay in the run folder. To run the measurement tests:

```
python3 -m pytest -q tests/test_startup.py
```

The tests build each signal with a known answer: a settling exponential at 2% and 10%, a growing sine whose envelope reaches 90%, clocks with runt half cycles on either rail, a stopped clock, a tone set whose power must match its density, and a small subcircuit whose output stage is left out and whose probe is cut in. Missing, repeated and garbled inputs must raise.
