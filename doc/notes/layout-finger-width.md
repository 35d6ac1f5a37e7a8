# Layout: the generator's width is per finger

The first outbuf layout passed each device's total W to `magic::gencell_makecell`, which draws every finger at the width it is given. The five-finger output PMOS came out five times too wide, and its n-well reached across the whole cell, so KLayout reported n-well spacing and implant overlaps and LVS reported every multi-finger device too wide.

`rows::device` in `layout/rows.tcl` now passes W divided by nf, so the table holds the schematic's total W and the extracted device matches it.
