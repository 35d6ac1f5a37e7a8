# Oscillator bench: varactor model overflows

## What failed
With twenty small varactors, the first run of the bench (code 0000) stopped with "out of range for cosh" from the varactor model and "Timestep too small", the trouble reported at the bank gate node b0. After the bank bits were given a stronger drive the failure came back at other codes and corners, for example ff code 0000 at 14 ns and ss code 0000 at 32 ns, with trap, with `xmu=0.45` and with Gear integration alike.

## Cause
The kit's `cap_var_lvt` places a resistor between the gate capacitance and the well whose value depends on the voltage across that same capacitance, with an internal node that carries no other capacitance. Now and then a Newton step from an accepted point sends that node tens of volts away, and the model's log(cosh()) overflows. Node b0 is only where ngspice reports the largest error. Which run fails changes with small edits to the deck, and the same deck runs clean with half the time step.

## Fix
The bank bits are driven through 1 kOhm with 20 fF of wiring, as from a logic driver. A code whose run ends in this overflow is repeated once at 100 time steps a cycle, and the bench prints that it was repeated. Any other ngspice failure, or a second overflow, stops the bench.
