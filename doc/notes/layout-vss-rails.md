# Layout: the two vss rails of the folded divider

When outdiv was folded into two bands on a shared vdd rail, the upper band got its own substrate tap and vss rail at the top of the cell, with no metal to the lower vss rail. Netgen matched the devices, but signoff's LVS refused the cell, because the upper band's NMOS sources reached the `vss` port only through the substrate.

The two vss rails are now joined by a met2 strap at each end of the cell, each with a via1 array on both rails. The cell's margin at each end grew from 0.6 to 1.6 µm to hold the straps clear of the port tracks.
