# Half-cycle copy of the ÷3 output

The first ÷3 copy was a TSPC flip-flop on ckb sampling div3a through an inverter. It must settle within half a clock after ck rises, and at tt with 4.0 GHz div3a arrives about 80 ps after ck, so the copy slipped by a whole cycle and the ÷3 output period failed.

The copy is now a clocked-inverter latch that is open while ck is low. A late div3a only delays the copy's edge, so the duty degrades gradually instead of the pulse being lost. A transmission-gate latch driven by an inverter was tried first and was too slow, because the latch node shared charge with the inverter's output.

The latch copy of div3a has since been replaced. div3a is retimed by a master-slave flip-flop on ck (`r3`), and `r3c` is copied from `r3` through a transmission gate open while ck is low, with the same gate and inverter sizes as the flip-flop's slave. `r3` settles about 60 ps after ck rises at tt, well inside the half cycle.
