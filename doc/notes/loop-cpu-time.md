# Loop run too long for CI

The first CPU record of the whole transistor loop (50 ns at tt, about 52 steps an oscillator cycle) read 26 to 34 CPU seconds, and the loop bench ran 1000 ns at each corner. A run of `.ci/run` on a clean clone then took over 27 CPU-minutes a corner in that bench and was still running. The record had been made with a faster ngspice build than the stock build that CI runs, which took about four times as long for the same deck with the same accepted steps (the 30 ns first-edge probe at tt took 62.6 s against 16.0 s).

The bench was cut to 500 ns, because the 1000 ns runs had settled by then, and the record was made with the stock build. The last record of the whole deck read 264.5 CPU seconds for 50 ns at tt (11,322 accepted steps, 56.6 an oscillator cycle), about 44 CPU-minutes for the 500 ns, above the 30 minutes a corner that the plan allows the loop on transistors. The last clean-clone CI run spent about 48 minutes of wall time in the spec check.

## Fix

The loop bench now uses the specification's two-run form, which the guide "Loop measurements" describes. The settling run on the behavioural oscillator and dividers costs about 370 accepted steps a reference cycle with `reltol=1e-4`, most of them in the nanosecond around the detector's edges, against about 1,800 for the whole deck. With `reltol=5e-4` it takes 45,000 steps for 200 cycles instead of 73,000, and at tt its settled offset moved by 0.02 ps, its lock error by 0.4 ps and its step response by at most 0.6 ps. A step limit of 200 ps instead of 50 ps changed the settled offset by 0.01 ps. The transistor run simulates about 86 ns of the whole deck, after two short runs of 3 and 6 ns that set its start.

The bench calls the model's fit without its start-up run, which the phase-step comparison does not use.

## CPU time

Each figure below is the whole bench through `signoff sim`, on the schematic, with the stock ngspice build, measured from the bench's own child processes. Other simulations shared the 8 processors throughout, with load averages of 4 to 8, and the same deck ran at different speeds as the load changed (the transistor run at tt took 25.2 ms a step in one run and 22.1 ms in another), so these times are high by an amount that is not known.

| Corner | Block benches and fits | Settling run | Transistor run | Whole bench |
|---|---|---|---|---|
| tt | 579 s | 132 s | 471 s | 1185 s (19.7 min) |
| ss | 543 s | 137 s | 349 s | 1032 s (17.2 min) |
| ff | 556 s | 81 s | 555 s | 1193 s (19.9 min) |
| ss, -40 °C | 562 s | 87 s | 279 s | 930 s (15.5 min) |

The block benches (pump and oscillator) and the fits take about 9 minutes of each corner's time, and the transistor run 4.5 to 9 minutes (17,400 to 23,700 accepted steps, 57 an oscillator cycle at tt). The aim of 15 CPU-minutes a corner is met only slow and cold on this machine, and the bench runs 16 to 24 minutes of wall time a corner. `runs/cpu_time.md` holds the record of the tt run.
