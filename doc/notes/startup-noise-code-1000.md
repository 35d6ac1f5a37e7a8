# Start-up bench: no operating point for the tank noise run at code 1000

## What failed

The tank noise run at code 1000 stopped on the varactor model's overflow ("out of range for cosh") under each of the three operating point options that the bench tries in turn (`gminsteps=0`, `noopiter`, both), at tt and at ff. The same deck at code 1111 solves with the first or the third.

A fourth option, `gminsteps=0 srcsteps=20`, solved the deck at tt but ran for more than 10 CPU-minutes at ff without an answer and was stopped by hand. `noopiter srcsteps=20`, `itl1=500`, `gmin=1e-10` and `gminsteps=10` overflowed.

## Cause

It is the overflow of the note "Start-up bench: varactor overflow in the operating point". At code 1000 three bank pairs are off, and their switch nodes (`sp`, `sn` and `sm` of each bit in the oscillator) reach `vmid` only through their resistors. The guess left them at 0 V, so the first Newton steps swing the plates that couple them to the tank, and the varactors with them.

## Fix

The noise and start runs also guess each bank switch's nodes, at 0 V for a bit that is on and at half the supply for a bit that is off. With that guess `noopiter gminsteps=0` solved the noise deck cleanly at both codes at tt, ss and ff, and gave the same densities as before (17.52 pA/√Hz at tt, code 1000). The `srcsteps` option was taken out again, since it can run without end. The bench still repeats a run only on this overflow and prints each repeat.

The guess names nodes inside the oscillator cell. If they are renamed, ngspice drops the guess and the overflow can return, which stops the bench with the model's message.
