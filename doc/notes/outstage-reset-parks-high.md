# Output stage: y parks high during a reset with the clock running

The resets of `make mode-changes`, run for two cases at tt (`CASES=r2_p0,r3_p1`, schematic with the wiring estimate, commit 4b903ca), gave one failure. With `rstb` low from 7.1 to 10.1 ns in divide by 2, `y` rose at 7.70 ns, stayed at 1.80 V through the reset, where it must stay under 0.18 V, and fell at 10.96 ns. In divide by 3 at phase 1 (`rstb` low from 7.35 to 10.35 ns), `y` fell at 7.86 ns and stayed under 2 mV until its next rise at 11.24 ns. Both modes ran cleanly before and after the reset, with no runt, at 50.2 and 50.6% in divide by 2 and 49.7 and 50.1% in divide by 3.

Cause: as the cell page describes, `rstb` forces `hold` high and stops the spine at once, with or without a clock, so `o` is not first parked low through the break-before-make path that a `load` strobe takes. The level that `y` keeps then depends on the mode and on the phase at which the reset arrives. These runs saved no node of the spine or of `hold`, so their levels were not read.

Fix: not in the bench. The cell must park `o` low through the break-before-make path before it stops the clock, and the re-sized stage is to do that. The other seven reset cases and the 36 changes were not run on the present cell.
