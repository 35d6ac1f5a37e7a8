# Loop: clk_out counted 31 edges in one feedback period slow and cold

The loop bench's transistor run at ss, 1.71 V and -40 °C counted 32 32 32 32 31 32 32 32 full-swing `clk_out` rises in the eight feedback periods of its power window, so it refused to print power and `lock_slow_cold` failed (clean-clone `.ci/run` of commit 37164f8; the same counts in a `signoff sim` run of the `loop` bench at ss and -40 °C on commit 7780811, schematic). Every tank cycle in that window reached both thresholds. The lowest low was 0.130 V against 0.171 V, and no high missed 1.54 V after 6.6 ns.

Cause: the counting, not the output. In divide by 1 the `clk_out` rise lay 7 ps before the feedback edge at 12 ns. The corrector starts at half the supply, where slow and cold divide by 1 reads 62% duty, and it was still pulling the duty down (55.6% at 82 ns). As the trim moved, the rise's delay grew until, between the feedback edges at 52.19 and 60.17 ns, the rise moved from 0.5 ps before one edge to 0.5 ps after the next. That period lost a rise that no other period gained.

Fix: the count's boundaries are still the feedback edges, but all of them are moved later by one shift, under one tank cycle. The shift puts them half a cycle from the mean phase of the output's rises, averaged on the circle. An output rise then lies about 125 ps from every boundary, and it would have to drift by that much to change a count. The same waveform then counts 32 in every period, with the boundaries moved 117.5 ps. Tests: a clock whose rises drift across the feedback edges counts 32 between the moved boundaries and not between the fixed ones; phases either side of the boundaries average to the boundary; a swallowed pulse still counts 31.
