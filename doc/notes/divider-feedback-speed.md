# Feedback divider at 5.0 GHz behind the present clkbuf

## What was open

The plan asks the feedback path to toggle at 5.0 GHz at ss. With the first cut of clkbuf, whose latching pairs needed most of the tank's swing, the path stopped at 5.0 GHz at ss even with 0.7 V a side, and `etspc_div2` had been shown at that speed only from a pulse buffer. Nothing checked the path from the swing that the tank actually gives.

## What was done

The oscillator bench now runs the feedback `clkbuf` and the whole `fbdiv` at 5.0 GHz at each corner, driven by the least tank swing over every bank code with the tank's common mode and second harmonic, `fb` loaded by the detector's input. It prints `fbdiv_ratio_5ghz`, the `fb` period furthest from 32 input cycles. Its first version judged every period from the reset's release and read 31.77 at ss, because the first `fb` period after reset is short by the stages' delay (`fb` rose at 9.3, 41.07, 73.07 and 105.07 input cycles). The bench now judges from 48 input cycles on, which leaves three whole `fb` periods and seven `f16` periods, and reads 32.000 at every corner and crossing.

Scratch runs of the bench's own divider deck at higher input frequencies, with each corner's least tank swing, found the limits:

| Corner | Least tank swing | 5.5 GHz | 6.0 GHz | 6.5 GHz | 7.0 GHz |
|---|---|---|---|---|---|
| ss | 0.507 V | 32.000 | 32.001 | fails | fails |
| slow and cold | 0.394 V | 32.000 | fails | fails | not run |

At the failing frequencies `ck` still toggles once an input cycle and reaches within 10% of both rails, while `etspc_div2` divides by 3, so `f16` comes every 24 input cycles and `fb` every 48. The limit there is the divider's own, as in "etspc_div2: ratioed extended-TSPC toggle", not the buffer's.
