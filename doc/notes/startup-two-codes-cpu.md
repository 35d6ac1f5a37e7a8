# Start-up bench: two codes within the CPU time of one

## What was at stake

The bench now starts the oscillator at two codes (1111 and 1000), each in its own 200 ns transistor run, and times the preset in a run of its own. With the old settings a single start run took 396 to 870 CPU seconds a corner (note "Start-up bench: first runs far over their CPU time"), so two would have taken 13 to 29 CPU-minutes against an aim of 8.

## What was changed

- The start runs cap the step at 40 ps instead of 20 ps. Once the tank swings, the truncation error sets the step below both caps, so the cap only sets the step before the oscillator starts. The earlier comparison of caps of 10, 20 and 40 ps over the first 60 ns at tt (same note) gave the same swing envelope within 1% and the same clock start within 0.2 ns. That comparison was not repeated on the present cells.
- The preset run lasts 5 µs instead of 8 µs and runs in gear with the step at most 10 ns. At tt it takes 8 CPU seconds for 611 steps.
- The tank noise run at each code solves its operating point in a few seconds, the overflow repeats included.

## Result

| Corner | ngspice CPU, whole bench | start run, code 1111 | start run, code 1000 |
|---|---|---|---|
| tt | 423 s | 212 s, 13,470 steps | 171 s, 14,015 steps |
| ss | 284 s | 140 s, 9,038 steps | 126 s, 10,407 steps |
| ff | 759 s | 408 s, 16,355 steps | 374 s, 18,016 steps |

These come from `signoff sim signoff/pll.toml startup --corner X --samples 0 -j 1` on a machine shared with other design runs. The time of a run moved by 20% between two runs of the same deck during this work (260 s and 212 s for code 1111 at tt), so the figures carry the machine's load.

The aim of 8 CPU-minutes a corner is met at tt and ss and missed at ff by about 5 minutes. At ff each start run needs 6.2 Newton iterations a step against 5.9 at tt and 5.7 at ss, and each iteration costs more (4.0 ms against 2.7 ms at tt and ss, as read from the logs on the loaded machine). The bench's `minutes` in the sign-off configuration is 45, which leaves room for a busy machine at ff.
