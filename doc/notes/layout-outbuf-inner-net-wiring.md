# Layout: outbuf's inner nets extract at two to five times their estimate

The first drawing of outbuf (`layout/outbuf.tcl`) is DRC clean and matches its schematic, but its extraction gives 4.19, 5.49 and 9.26 fF on `b1`, `b2` and `b3` against estimates of 0.9, 1.4 and 1.8 fF and the 4 fF of the between class (`signoff extract signoff/outdiv.toml outbuf`). Listed with its layout in `signoff/outdiv.toml`, the drawing failed the wiring row of the between class at 9.26 fF, a row that the schematic with the estimate meets.

Cause: with the gates horizontal, each stage's drains rise in met1 columns across the source strips, and the gate straps run beside the rail strips, so most of each net's capacitance is coupling to `vdd` and `vss` (on `b3`, 3.91 and 2.43 fF), and the rest to the neighbouring stages (1.70 fF to `y`).

Fix: not yet made. The drawing stays out of both configurations until it is redrawn with shorter drain columns that keep off the source strips, and the benches run the schematic with the estimate meanwhile.
