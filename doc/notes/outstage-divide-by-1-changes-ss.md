# Output stage: divide by 1 at ss stops after a change from divide by 3 and starts short of its lows

Two cases of the mode-change target at ss, run from the rests that the outdiv bench found there (trim 0.880, 0.826 and 0.735 V in divide by 1, 2 and 3), failed with the full-swing reader. They ran in a scratch copy with the bench code of commit a7e7cfd, whose wiring module took the estimate's scale as a factor on the present estimate, on the schematic.

- From divide by 3 into divide by 1 (`m31_p0_s0`), `y` never rose past 0.92 V from the fall of `load` at 23.1 ns to the end of the run at 28.9 ns, so the new mode reads as stopped.
- From divide by 1 into divide by 3 (`m13_p2_s300`), divide by 1 started at 3.0 ns, 2 ns after `rstb` rose, and its first five lows reached only 0.28, 0.67, 0.52, 0.34 and 0.21 V, above the 0.17 V of 10% of the supply, before they settled at 0.04 V from about 5 ns. The old mode reads as stopped and the case counts five runts.

Cause: `dcc` holds `trim` through a change, so divide by 1 starts at the divide-by-3 rest, 0.15 V under its own, where at ss it does not reach its high rail. The short lows after reset were not traced further, since these runs saved `y`, the tank and `trim` only. The earlier reader took edges within a band of the trace's own swing and read from the third rise, so both cases passed the mode-change record at ss before.

Fix: not in the bench. Both belong to the cell and its corrector. The other 34 changes and the 9 resets were not run at ss.
