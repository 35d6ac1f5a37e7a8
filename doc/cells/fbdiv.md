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

clkbuf and fbdiv from schematic netlists, driven by tank-like sines (0.7 V peak a side, 0.7 V common mode, 40 mV second harmonic) through 50 Ω, 10 fF on `fb` and `f16`, 400 input cycles. The ratio is the number of input crossings between the first and last `fb` rising edges over the number of `fb` periods. The delay traces each `fb` edge back through the edges that clocked it to the input crossing.

| Corner | Divides by 32 | Fails at | Delay at 4.0 GHz |
|---|---|---|---|
| tt | 0.25 to 5.5 GHz | 6.0 GHz | 1.00 ns |
| ss | 0.25 to 4.4 GHz | 5.0 GHz | 1.30 ns |
| ff | 0.25 to 7.0 GHz (highest tried) | not reached | 0.81 ns |

At tt and 4.0 GHz the supply current was 0.82 mA for clkbuf and 0.18 mA for fbdiv. The inputs tried were 0.25, 1, 2, 3.5, 4, 4.4, 5, 5.5, 6 and 7 GHz, so the limits lie between the last pass and the first failure.
