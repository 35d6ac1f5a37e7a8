# Output stage: divide-by-1 through the NAND path and a heavy output bus

The first rewrite kept the NAND2 and NAND3 path's place but put three tri-state inverters (divide by 1, 2 and 3) on `o`, each with 4 µm PMOS and 2 µm NMOS in series. With the oscillator's drive at tt, `o` rose in 61 ps and fell in 44 ps and reached only 1.04 V, and the stage gave no output at ss. Widening every leg's PMOS to 12 µm made `o` heavier still, and at ss `b1` in `outbuf` no longer reached its rails, so the next stage swallowed the pulse.

Two legs now drive `o`. The divide-by-2 and divide-by-3 outputs park high when they are not selected, so a NAND2 and an inverter merge them into one leg, and `o` carries the drains of two legs instead of three. Both legs are equal (PMOS 12 µm in two fingers, NMOS 3.5 µm, two in series on each side), so the two modes see the same node.
