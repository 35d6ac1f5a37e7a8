# ÷3 retiming setup at ss

With a full-swing clock at ss (1.71 V, 125 °C) the ÷3 counter ran, but its retiming flip-flop missed the data. `div3a` rose about 95 ps after ck, and two inverters (`div3a_b`, `div3a_d`) took another 110 ps, so the master transmission gate was left about 40 ps of the 250 ps cycle and closed with its node near 1.2 V. `r3` then rose about 170 ps after ck, too late for the half-cycle copy, and the output stayed low.

Larger inverters and gates did not help, because each extra load on `div3a` slows the counter itself, and with a wider third stage the counter divided by 4. A clocked inverter on `div3a_b` as the master was also too slow.

The fix is a clocked inverter on `div3a` itself as the master (N 0.75, P 1.5 µm in each stack), so only gates load the TSPC output and no inverter lies between it and the master. The extra inversion is taken after the slave, and the copy `r3c` passes the same gate and two inverters as `r3`, so the two stay matched. The ÷3 duty at ss is then 47.4% in the bench.
