# fbdiv

fbdiv divides the 4.0 GHz clock from clkbuf by 32. An etspc_div2 takes it to 2.0 GHz, and four tspc_div2 follow at 1.0 GHz, 500 MHz, 250 MHz and 125 MHz, each clocked by the previous stage's `q`. `f16` is the 250 MHz output for the counter and `fb` the 125 MHz output for the detector. `rstb` resets every stage, so `fb` and `f16` start low. Each inter-stage net carries 3 fF of estimated wiring. The subcircuit is hand-written SPICE in spice/fbdiv.spice and instantiates the netlisted cells by name.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ck | in | 4.0 GHz clock from clkbuf |
| rstb | in | reset, active low |
| fb | out | ck / 32 |
| f16 | out | ck / 16 |

## Simulated here

The oscillator bench (`benches/vco.py`) runs the feedback `clkbuf` and the whole fbdiv at 5.0 GHz at each corner, the clkbuf driven through 75 Ω a side by sines with the least tank swing over every bank code and the tank's own common mode and second harmonic, `fb` loaded by the detector's input and 5 fF and `f16` by 5 fF. It prints the `fb` period furthest from 32 input cycles as `fbdiv_ratio_5ghz` (the first period after reset is left out), and `f16_ratio_5ghz` for the ÷16 output. Schematic figures, `signoff sim signoff/pll.toml vco --samples 0 -j 1`:

| Corner | Least tank swing a side | fbdiv_ratio_5ghz | f16_ratio_5ghz |
|---|---|---|---|
| tt | 0.547 V | 32.000 | 16.017 |
| ss | 0.507 V | 32.000 | 16.020 |
| ff | 0.595 V | 32.000 | 15.984 |
| slow and cold (ss, 1.71 V, -40 °C) | 0.394 V | 32.000 | 16.022 |
| fast and hot (ff, 1.71 V, 125 °C) | 0.650 V | 32.000 | 16.016 |
| ss transistors, passives low | 0.694 V | 32.000 | 16.020 |
| ff transistors, passives high | 0.401 V | 32.000 | 16.016 |

The same deck was then run in a scratch folder at higher input frequencies, with each corner's least tank swing (doc/notes/divider-feedback-speed.md):

| Corner | Divides by 32 | First failure |
|---|---|---|
| ss | 5.0 to 6.0 GHz | 6.5 GHz |
| slow and cold | 5.0 to 5.5 GHz | 6.0 GHz |

Where it fails, `ck` still toggles once an input cycle, but `etspc_div2` divides by 3, so `f16` comes every 24 input cycles and `fb` every 48 (slow and cold at 6.5 GHz). The feedback path therefore divides at least 1.8 GHz above the tank's highest frequency at ss (4.17 GHz) and 1.2 GHz above it slow and cold (4.24 GHz).

The first cut of clkbuf, with latching pairs, stopped this path at 5.0 GHz at ss even with 0.7 V a side.
