# Detector: static phase error from the input edges and the driver skew

## What failed

Once the charge slope was mended, the detector and pump nulled at -21.1, -25.2 and -38.4 ps at tt (0.35 V, `vdd`/2 and `vdd` - 0.41 V) and at -29.3, -36.1 and -56.8 ps at ss, with the feedback leading. Under mismatch the worst sample at ss read 71.8 ps. That meets the specification's 100 ps but not the plan's budget of 65 ps, of which 40 ps is allowed for the detector and its input paths.

## Cause

A scratch copy of the bench's held deck at tt, with the detector's inner nodes saved, showed two parts of about equal weight.

1. The divider's last stage drives `ref` with a slow edge (about 200 ps from 10 to 90%, 38 ps from 0.5 to 0.9 V), while the reference comes into `fb` through 1 kΩ with a sharp one (12 ps from 0.5 to 0.9 V). Both flip-flops were set once their clock passed the NMOS threshold, well below the `vdd`/2 at which the lag is measured, so the slow edge on `ref` set its flip-flop earlier within its edge than the sharp one did.
2. After the flip-flops set, `dn` rose through `vdd`/2 about 35 ps before `upb` fell through it. `dn` comes from the evaluate node through a transmission gate and one inverter with a 6 µm pull-up, and `upb` through two inverters. Both pulses end together at the reset, so the sink was on longer than the source.

## Attempts

Each variant was a hand-edited copy of the cells file of a `signoff sim` run, run through `benches/pfdcp.py` with the same header, nominal, schematic (the added inverters without junction areas). That cells file predates later changes to the bias and oscillator cells, so the attempts differ from the final figures below by up to 2 ps. The nulls are at 0.35 V, `vdd`/2 and the top.

| Variant | Corner | Nulls (ps) | `gain_error_pct` | `slope_ratio` |
|---|---|---|---|---|
| As it was | tt | -21.1, -25.2, -38.4 | 6.2 | |
| Two inverters on each input, the first 1 µm P and 0.5 µm N | tt | -14.1, -18.0, -30.0 | 6.8 | 1.089 |
| | ss | -23.0, -29.5, -48.8 | 8.0 | 1.104 |
| The same, MD11 (pull-up of `dn`) 4 µm | tt | -8.1, -11.5, -23.8 | 6.7 | 1.098 |
| The same, MD11 3 µm | tt | -3.1, -5.9, -18.3 | 6.5 | 1.050 |
| | ss | -9.3, -15.0, -35.3 | 8.1 | 1.070 |
| | ff | +3.8, +1.7, -7.3 | 7.3 | 1.066 |
| The same, MD11 2 µm | ss | +2.4, -3.2, -23.9 | 8.7 | 0.939 |
| | ff | +11.1, +11.7, +4.3 | 16.6 | 0.837 |

With 2 µm the sink's pair crossed too low at ff, so `kd` dipped at every crossing again and the slope 60 ps above the null rose above the slope at the null. That variant fails the linearity band, so 3 µm was kept.

## Fix

Each input of the detector now passes two inverters whose first switches near half the supply, and MD11 is 3 µm. The schematic (`signoff sim signoff/pll.toml pfdcp --corner tt,ss,ff --samples 0 -j 2`) gives:

| Corner | Nulls (ps) | `gain_error_pct` | `slope_ratio` | `spur_dbc` |
|---|---|---|---|---|
| tt | -4.4, -7.2, -19.7 | 6.3 | 1.064 | -56.5 |
| ss | -10.5, -16.5, -37.0 | 6.6 | 1.066 | -58.7 |
| ff | +2.7, +0.6, -8.6 | 6.7 | 1.067 | -56.3 |

With 10 mismatch samples a corner (`signoff sim signoff/pll.toml pfdcp --corner ss,tt,ff -j 2`), `phase_error_ps` reads 8.9 to 30.0 ps at tt, 18.4 to 51.1 ps at ss and 5.1 to 16.3 ps at ff. The worst, 51.1 ps, is inside the plan's 65 ps. At the crossings the nominal runs read 32.4 ps slow and cold, 26.8 ps fast and hot at 1.71 V, 45.2 ps slow with low passives and 3.8 ps fast with high passives.

The remaining spread across the control range is the pump's (the source falls by 3 to 4% at the top, and the dummy buffer's offset), as the note "Pump: dummy node off `out` at the ends of the range" describes. The spur at `vdd`/2 rose by 1.3 to 2.7 dB, which was not traced further, and stays 14 dB inside its limit.
