# Output stage: first divide-by-1 high after a change from divide by 3 misses 90% at ss

With the full-swing reader, the outdiv bench's mode change run counts one runt at ss and one slow and cold, where the earlier reader counted none in the same waveforms (`signoff sim signoff/pll.toml outdiv --corner ss --samples 0 -j 1`, schematic with the wiring estimate, commit f3aebf7). The change from divide by 3 into divide by 1 holds `load` from 60 to 76 ns, and divide by 1 starts again at about 77.6 ns. Its first high peaks at 1.49 V at ss (77.93 ns) and 1.47 V slow and cold (77.68 ns), under the 1.54 V of 90% of 1.71 V. The later highs reach 1.57 to 1.62 V.

Cause: this run starts the corrector from reset, so `trim` sits near half the supply, and at ss divide by 1 reaches its rails at the load only near its own trim rest. Its highs are within 0.1 V of the threshold in every cycle, and the first after the gap falls short. The earlier reader took edges within a band 10% of the trace's own swing wide, so a high of 1.49 V counted as an ordinary pulse.

Fix: none in the bench, which now reports the pulse. The row `mode_change_runts` is a stretch row and gates nothing. The pulse comes from the stage's divide-by-1 drive and is left to the cell.
