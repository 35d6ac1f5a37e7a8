# Loop: no operating point at ff with the re-styled output stage

In the first clean-clone run with the re-styled output stage, the loop bench's transistor run at ff (1.89 V, −40 °C) stayed in ngspice's operating-point search for over 30 minutes. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point that ngspice then tries crawled on. Larger step counts (`itl1`, `gminsteps` and `srcsteps`) did not help, and nodesets on the spine did not either. The same deck found its operating point by dynamic gmin stepping at tt and ss.

Cause: at DC clkbuf's self-biased outputs sit near their thresholds, so the output stage's four-inverter spines, the cross-coupled aligner and the local clock inverters all sit at high gain together, which the default gmin of 1e-12 S does not tame at ff and −40 °C.

Fix: the transistor decks of the loop bench set `gmin=1e-10`, with which source stepping finds the operating point within seconds. The added conductance leaks under 0.2 nA at 1.9 V, far below the pump's 200 µA and the dynamic nodes' charge.
