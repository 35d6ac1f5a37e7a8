# Model errors after the release of the preset

With the model's committed tt fit, 12 of the 16 logic testbench runs at tt printed an error of the model (13 errors, two of them in the recalibrate case, which releases the preset twice), "vctrl outside the band table's fitted span 0.351 to 1.389 V for 8 ns", a few nanoseconds after the sequencer released `preset`. The logic chose the right code in every one of them and the loop locked, and the bench counts each error line as a failure, so `logic_bench` read 13 (`python3 benches/logic.py --parameters FOLDER`, with the committed tt fit and development fits at ss and ff, which printed no such error). With the committed fits at every corner the bench printed 21 such errors in 20 of its 30 runs of the model, 4 of them at ss and 4 at ff, and no check of the logic failed (`signoff sim signoff/pll.toml logic --corner tt --samples 0 -j 1 --out build/logic/sim3`).

## Cause

The detector runs while `preset` holds the pump off, and the feedback clock's phase against the reference is arbitrary when the preset is released, because the oscillator ran freely at the chosen code through the search. The first pump pulse can therefore last up to a reference period. The pump then drives `vctrl` to its rail while the loop pulls the frequency in, At 125 MHz it stayed above 1.389 V for 291 ns with a peak of 1.77 V at the model's own 0.1 ns tick, and for 289 ns with a peak of 1.83 V at the testbench's 1 ns tick, which updates the pump's fall towards the rail only once a tick. At boundary_above it stayed above for 415 ns. At fast_inside it fell to 0.03 V and stayed below 0.351 V for 97 ns. The four runs without an error are the three that end in a calibration error, which never release the preset, and the 4000 ppm slip case, whose release gave no excursion longer than 8 ns. The model reports any excursion beyond the band table's fitted span longer than 8 ns, which suits the model bench's own start from the preset with a 200 ps phase error but not a cold start. The lock time was the same to the nanosecond with the 0.1 ns and 1 ns ticks (10.432 µs at 125 MHz).

A release at a chosen phase was considered and not taken. The logic can only see the phase to within a count (4 ns), and with the oscillator as little as 0.1% off target the phase takes up to 8 µs to come round, which the lock time cannot afford.

## Fix

Not made here, since the model is not part of the logic. The model needs either a band table fitted over the whole swing of `vctrl` (0 V to the supply) or an excursion check that allows the pull-in after a release, for example one that reports only once the model's own lock flag is set, as its compliance check does. Until then the error stands in the logic bench's failures.
