# Loop: no operating point at ff with the re-styled output stage

In the first clean-clone run with the re-styled output stage, the loop bench's transistor run at ff (1.89 V, −40 °C) did not finish: it ran over 22 CPU-minutes, where the other corners took about 4. Its log showed why. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to its transient operating point, which crawled. Larger step counts (`itl1`, `gminsteps` and `srcsteps`) and nodesets on the spine did not help. With `gmin=1e-10` source stepping succeeded on one deck, but a run from a control preset 6 mV higher failed it again and crawled as before.

The operating point at ff was marginal before the re-style as well. The same deck with the earlier output stage also failed both gmin steppings at the default gmin and found its point only by source stepping.

Cause: at DC clkbuf's self-biased outputs sit near their thresholds, so the output stage's four-inverter spines, the cross-coupled aligner and the local clock inverters all sat at high gain together, which the solver's continuation methods could not follow at ff and −40 °C.

Fix, in two parts:
- outdiv stops its spine in reset. A 2 µm NMOS pulls `ck_1` low and a 5 µm PMOS pulls `ckb_1` high while `rstb` is low, which wins over the first spine inverters, so every later spine stage and local clock sits at a rail at DC. The devices are off once `rstb` is high and only add junction capacitance to `ck_1` and `ckb_1`. In scratch runs of the `outdiv` bench's deck they moved the divide-by-1 duty by under 0.6 points and the other modes by under 0.3.
- The loop bench's transistor decks also set `gmin=1e-10`, which leaks under 0.2 nA at 1.9 V, far below the pump's 200 µA and the dynamic nodes' charge.

With both, source stepping finds the operating point at ff within seconds on the deck that crawled before.
