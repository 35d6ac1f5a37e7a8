# Output stage: lean counters divide by 4 at ss when clocked from clkbuf's own output

In the re-sizing of outdiv to its floorplan, the divide-by-3 counter's gated clock was first taken from clkbuf's output `ck` directly, through a NAND with the group's enable and an inverter, so that it would lead the retimer's clock by one stage. In scratch runs of the `outdiv` bench's deck at ss with 1.5 times the estimate, `ck` swung only from 0.04 to 1.59 V, the NAND cut it below the middle of its swing, and `ck3` was high for 59.5% of the cycle. The counter's second flip-flop then had about 80 ps of low clock to pull its first stage up after `div3a_b` fell, reached 1.2 V, and missed the count, so the counter divided by 4.

The gated clocks were also tried as NOR gates stopped low. Their two series PMOS gave `kr` a duty of 66 to 68% at ss, and no divider counted.

Cause: a TSPC counter needs a clock of about half duty at full swing, because its first stage works in the low half and its other stages in the high half. Neither clkbuf's output, which is not full swing at ss, nor a NOR's slow rise gives that.

Fix: every gated clock is a NAND of a trunk (`cks`, `ckbs`, each a NAND of clkbuf's output with `stopb`, full swing) and the group's enable, then an inverter sized for the group's clock load. The counter clocks come out within 2 points of half duty at ss and slow and cold.
