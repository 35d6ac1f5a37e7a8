# Loop run too long for CI

The first CPU record of the whole transistor loop (50 ns at tt, about 52 steps an oscillator cycle) read 26 to 34 CPU seconds, 9 to 12 CPU-minutes a microsecond, and the loop bench ran 1000 ns at each corner. A run of `.ci/run` on a clean clone then took over 27 CPU-minutes a corner in that bench and was still running. The record had been made with a faster ngspice build than the stock build that CI runs. The stock build took about four times as long for the same deck with the same accepted steps (the 30 ns first-edge probe at tt took 62.6 s against 16.0 s).

The record is now made with the stock build (`make cpu-time` sets `FARM_NGSPICE=0`). The loop bench runs 500 ns, because the 1000 ns runs at every corner had settled by then. Over the last 16 reference cycles they read:

| Run length | tt | ss | ff |
|---|---|---|---|
| 300 ns | 17.1 ps, +24.6 ppm | 38.4 ps, +161.3 ppm | 14.4 ps, -0.2 ppm |
| 500 ns | 16.6 ps, -5.1 ppm | 37.7 ps, -16.1 ppm | 12.2 ps, -9.0 ppm |
| 1000 ns | 14.7 ps, -1.7 ppm | 31.2 ps, -6.5 ppm | 10.1 ps, -1.2 ppm |

These figures were read from the 1000 ns runs of the first whole sign-off run, each window ending at the run length shown.
