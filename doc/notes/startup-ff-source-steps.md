# Start-up bench: noise runs at ff overflow the varactor under every option

## What failed

With the pump's low-threshold preset gate (commit 3f8e322), the start-up bench stopped at the ff corner (ff transistors, passives low, 1.89 V, −40 °C) in its noise run at code 1111. All three operating point options of the bench met "out of range for cosh" in the varactor model (`b.xvco.xc53.bcg`), and the bench takes every ngspice error as a failure. ngspice recovered each time and printed the same density, 15.97 pA/√Hz.

## Cause

This is the overflow of the note "Start-up bench: varactor overflow in the operating point". With `gminsteps=0`, ngspice goes from the direct solve to its dynamic source stepping, and the new gate moves that path into the overflow. The same deck with the old regular-threshold gate in place of MT1 and MT2 (a scratch copy of the cells file) stepped through cleanly with `gminsteps=0`. Direct Newton iterations did not converge at all, even with `itl1=3000`. `noopiter` overflowed in gmin stepping, as it did before. The model bench's own start-up noise deck, which leaves out the detector and dividers, solved cleanly at ff with all three options in the same scratch check.

## Fix

The noise and start runs now try a fourth option last, `gminsteps=0 srcsteps=50`. Fifty fixed source steps reach the operating point at ff without an overflow and give the same density to eight digits (a scratch run of the failed deck). `srcsteps=10` failed its source stepping and fell back to a transient operating point, so it was not taken. The earlier options come first, so no run that passed before changes.

In the bench's rerun at ff, both noise runs (codes 1111 and 1000) needed the fourth option, and every start run solved with the first.
