# Corrector: three rest runs leave divide by 1 drifting slow and cold, and ff with the lean outdiv

The duty benches' rest search takes three runs in each mode. Its first version stepped from the slopes that the ten-run search used, -40, -13 and -9 mV/µs for each mV of trim in divide by 1, 2 and 3, and at tt it left divide by 1 drifting -332 mV/µs at trim 0.832 V, where divide by 1 read 51.43% (`signoff sim signoff/pll.toml outdiv --corner tt --at temp=27 --samples 0 -j 1`, schematic with the wiring estimate, commit c76815d). Slow and cold, the search as it stands leaves divide by 1 drifting -1162 mV/µs at trim 0.718 V, where it reads 54.63%, against a rest at 0.627 V and 51.22% that the ten-run search found (`signoff sim signoff/pll.toml outdiv --corner ss --samples 0 -j 1`, commits 4b903ca and e540f43).

Cause: at tt the drift near the rest moves only -24, -8 and -5 mV/µs for each mV of trim, so the Newton step from the first run fell short by 40%. Slow and cold, divide by 1 rests 0.23 V under half the supply, and the OTA slews at its limit, about -1.6 to -1.8 V/µs, from half the supply down to about 0.72 V. Two runs there give two drifts at the limit, which say how far the rest lies only as a lower bound, and the third run, a Newton step of at most the mode's slope, still lands on the limit.

Fix: the first step uses the slopes measured near the rest at tt, and the next run at tt rested divide by 1 at 0.819 V with 12 mV/µs left after three runs (commit 4b903ca). Slow and cold is not mended. The row `dcc_rest_drift` holds the drift at tt, ss and ff only, so the slow-and-cold duty rows read divide by 1 off its rest without failing. The mean of `y` over the window moves with trim where the drift is at its limit (183, 123 and 48 mV over half the supply at 0.855, 0.805 and 0.705 V slow and cold, in the rest runs of commit e540f43), so a step on it, or a start nearer each corner's rest, could close the gap, and neither was tried. The test `test_duty_search_settles_far_from_half_the_supply` holds the case as an expected failure.

A bracket needs care too. The ten-run search halves a bracket where the secant lands within a tenth of its width of either end, and in ss mismatch sample 7 that sent the third divide-by-1 run from a bracket of +1813 and -74 mV/µs to its middle, which ended at 74 mV/µs (commit 4b903ca). A Newton step from the bracket's near end at the slope of tt overshot instead, since divide by 1 moves about 34 mV/µs a mV at ss, and samples 3 and 5 ended at 112 and 132 mV/µs where the secant had left 55 and 7 (commit 53b5cd3). The search now takes the secant inside a bracket and halves it only where both ends lie over 1 V/µs. Over ss samples 1 to 7 it then ended at 7.7 to 54.6 mV/µs, sample 7 at 33.0 (commit c5eda4b).

With outdiv re-sized to its floorplan, the rests moved: at ff divide by 2 rests near 1.49 V and divide by 1 and 3 near 1.08 V, against 0.945 V at half the supply, and three runs left divide by 2 drifting 387 mV/µs, over the 100 mV/µs of `dcc_rest_drift` (`signoff sim signoff/pll.toml outdiv --corner ff --samples 0`, commit ce7ae50). Two equal saturated drifts also sent the next run back to the same level, because the step was taken from the first of the two.

Fix: the search takes up to five runs, a saturated drift (over 1 V/µs) takes the longest step, 0.15 V, from the latest of the runs with the least drift, and every mode starts from divide by 1's rest. The same command on the fixed search ended at 34.2 mV/µs at ff (divide by 2 after five runs) and at 20.5 mV/µs slow and cold, where divide by 1 read 51.32% after four runs, and tt and ss took three runs a mode as before. The test `test_duty_search_settles_far_from_half_the_supply` now passes.

With the smaller trim legs of an attempt that the cell did not keep (note "Output stage: divide by 1 swings fully only near its trim rest at ss", attempt 2), divide by 2 slow and cold drifted -294 mV/µs at 1.074 V and -331 mV/µs at 1.037 V, more steeply the further down it went, and the step from the run with the least drift sent the search back to 1.037 V three times (`signoff sim signoff/pll.toml outdiv --corner ss --at temp=-40 --samples 0`, working tree on commit 9eb5e4e).

Fix: a step that lands within 1 mV of a level already run goes on past the furthest run in the drifts' direction instead, as far as the latest drift says at the mode's slope. The test `test_duty_search_never_repeats_a_trial` holds the case in both orders.

With the corrector's capacitor a mode, divide by 1 slow and cold rests near 1.01 V, against 0.96 V before, and the loop bench's ten-run search failed in the clean-clone CI run of commit 7457245 (row `lock_slow_cold`): from half the supply it read +3368 mV/µs at 0.855 V and +5182 mV/µs at 0.939 V, a drift that grows towards the rest there, and the secant through the two turned back to 0.699 V. Every later run sat at the OTA's limit, about +1.9 V/µs, and the doubling step carried the search down to its floor at 0.1 V.

Fix: while every drift so far has one sign, the rest lies beyond the furthest run in that direction, so a secant or doubling step that lands short of that run is replaced by a step past it, as long as the last step and between 0.05 and 0.15 V. The test `test_loop_search_steps_towards_the_rest_when_the_drift_grows_towards_it` holds the case in both directions.
