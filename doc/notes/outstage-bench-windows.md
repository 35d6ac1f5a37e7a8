# Duty windows opened before the divider settled

The divide-by-2 window of the outdiv bench opened at a fixed time ten clocks after `load` fell and read a 469 ps cycle there. Each mode's duty is now read from the third rising edge after the mode starts, and the bench fails when fewer than eight whole cycles follow.

Fixed windows failed twice more while the benches were written. The first mode-change runs strobed `load` at 5.1 ns, which left divide-by-3 under two cycles after its third edge, so every change out of divide-by-3 failed at tt. The strobe now rises at 7.1 ns. At ss the outstage bench's divide-by-1 mode started 1.9 ns after `load` fell and left six cycles, so its run is 1 ns longer.
