# Oscillator bench: ff run crawled at a false operating point

## What failed
The first bench ran all sixteen codes as successive `tran` commands in one ngspice deck, changing the bank bits with `alter` between them. At ff, code 0100 crept forward at about 0.6 ps after 14 minutes of CPU, so the corner never finished.

## Cause
From the second run on, the operating point that ngspice printed before each transient was not a solution of the circuit. It put `tp` and `tn` at -1.7 to -2.2 V and `ct` at 2.9 to 3.3 V, across a coil that is a short at DC. A short deck that started code 0100 on its own, or after one other code, ran 2 ns in about a second. The false start, not the varactor model or the temperature, made the time steps collapse.

## Fix
The bench writes one deck per code and runs each in its own ngspice process, so every code starts from its own operating point. A corner now takes about 100 s of ngspice CPU, ff included.
