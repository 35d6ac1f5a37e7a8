# Output stage: first divide-by-3 pulse lost after a mode change at ss

With the four-stage outbuf, one of ten mismatch samples of the `outstage` bench at ss failed in divide by 3: its first output pulse after the mode change was missing, so the measurement window held 7 whole cycles where the bench needs 8. In the nominal ss run of the same bench, `r3c_s` also missed the first pulse of `r3_s`, and `y` began with a 130 ps runt.

Cause: `en3` rises late in a clock's high phase as `hold` falls, so the first evaluation of the divide-by-3 counter starts from a second-stage node (`div3a_y`, then `div3b_y`) that its 5 µm precharge device had not finished charging. The third stage then pulled `div3b` down only to 0.67 V in its first low cycle (0.18 V in steady state), `div3b_b` rose only to about 0.8 V while the retimer's master was open, and neither `r3_s` nor its copy took the pulse. In steady state the same node reached its rail in time.

Fix: the precharge devices of both divide-by-3 flip-flops are 7 µm. At ss `div3b` then reaches 0.05 V in steady state, the `outstage` bench counts in all ten ss samples, and the wiring sweep at ss counts up to 7 fF a node, where it stopped at 6 fF before. Divide by 3 reads about 0.4 points higher at ss and slow and cold.
