# Oscillator bench: varactor model fails to converge

## What failed
With twenty small varactors, the first run of the bench (code 0000) stopped with "out of range for cosh" from the varactor model and "Timestep too small", the trouble reported at the bank gate node b0.

## Cause
The bank bits were driven through 1 kOhm, so b0 and its kin held only gate capacitance. A Newton iterate on those nodes ran far enough to put about 100 V across a varactor in the trial solution, where the model's log(cosh()) overflows. The waveforms just before the failure were ordinary.

## Fix
The bits are driven through 100 Ohm, the output resistance of a logic driver, and the bench uses `.options method=trap xmu=0.45` for light damping. Every corner then ran to the end. The bench still fails outright if ngspice stops, so a recurrence cannot pass unnoticed.
