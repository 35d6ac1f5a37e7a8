# TSPC miscount at ff with a sharp clock

With the tapered clkbuf the ÷2 toggle divided by 1 and the ÷3 counter by 2 at ff (1.89 V, -40 °C), while both worked with the old, slower clock edges (about 72 ps against 34 ps). In the toggle the first stage had the clocked PMOS at the supply end of its stack. While ck was low the inner stack nodes charged to vdd, and when `div2` fell early in the high phase its PMOS shared that charge into `x`, which rose to about 1.1 V. The second stage then evaluated again in the same phase and `div2` toggled every cycle. The parallel PMOS of the counter's NAND first stage had the same shared node.

The fix puts the clocked PMOS next to `x` in every first stage, with the data PMOS between it and vdd, so no inner node can reach `x` while ck is high. The stage devices keep their sizes. All three modes then divided at tt, ss and ff.
