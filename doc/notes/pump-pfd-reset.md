# Detector reset pulse too long

The first detector made the reset from a NAND of the two set signals, a NAND with `en` and two inverters. In lock both outputs pulsed 440 ps at tt, three times the 150 ps intended, which triples the pump's share of the ripple and of the mismatch error.

Each of the seven stages in the loop took 40 to 120 ps, the slowest being the return of `b` through a 1 µm PMOS into the output drivers.

The reset is now one OAI gate on the evaluate nodes, `rst` = not((`ub` or `db`) and `en`), the pull-up of `b` is 4 µm and the precharge devices that load `rst` are 1 µm. In lock the outputs now pulse 153 ps at tt, 200 ps at ss and 108 ps at ff.
