# Start-up bench: varactor overflow in the operating point

## What failed

The tank noise run and the power-up run stopped at their operating point with "out of range for cosh" from the varactor model (`b.xvco.xc47.bcg` and others). ngspice recovered by gmin stepping and went on, but the bench takes every ngspice error as a failure. The power-up run failed this way even with every source at 0 V.

## Cause

It is the overflow described in the oscillator bench's note on varactor convergence, met here in the first Newton steps of the operating point rather than in the transient. Which way into the operating point avoids it changes with the deck and the corner. At tt, ss and ff, the start and noise decks with the `.nodeset` below solved cleanly with `gminsteps=0` (direct, then source stepping) and with `noopiter` (straight to gmin stepping), and the power-up deck only with `noopiter`.

## Fix

The noise and start decks give ngspice a `.nodeset` with `tp`, `tn` and `ct` at one value and `vctrl` and `vmid` at half the supply. Both tank nodes get the same value, so the guess kicks nothing. Each run tries a short list of operating point options in turn (`gminsteps=0`, then `noopiter`, then both for the noise and start runs, and `noopiter`, then `gminsteps=0` for the power-up run), and repeats with the next one only when the failure is this overflow. The bench prints each repeat. Any other failure, or the overflow under the last option, stops the bench.

In the bench's last runs, the noise deck at tt and at the slow and cold crossing overflowed with the first two options and solved with the third. Every other run solved with its first option.
