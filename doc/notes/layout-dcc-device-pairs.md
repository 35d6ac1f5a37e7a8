# Layout: generator devices that share a diffusion

In dcc the NAND, the NOR gates, the OTA's input pair, the bias pair and the reset gate's two PMOS halves are each drawn as two generator devices that overlap on their shared source or drain. Magic's full rules refused the overlapping instances ("This layer can't abut or partially overlap between subcells", 378 errors). At a 0.5 µm pitch the two gates' poly contact pads were also 0.17 µm apart, under the 0.21 µm of poly.2.

Each transistor is now flattened into the cell with `flatten -doinplace` once it is placed, so that each pair is one shape. The short-channel pairs stand 0.55 µm apart, with one merged contact on the shared node. The inner node of a series pair keeps that contact but is not wired. The 4 µm reset PMOS is drawn as two 2 µm halves in parallel, which LVS merges, so that it fits the band's height.
