# Layout: a folded resistor extracts shorter than its generator's length

The 56.4 and 60 µm `res_high_po` resistors of dcc are each folded in four lengths with the generator's own `snake` and `nx 4` parameters. With each length set to a quarter of the schematic's L (14.1 and 15 µm), Magic extracted 52.63 and 56.23 µm. The three bends cost 3.77 µm in all, and LVS refused every folded resistor. Magic also leaves the end contacts of a snake bare, with no li1 contact or metal1, so the script adds an mcon strip and metal1 over each end. With orientation 270 the ends lie on the right of the rotated cell, not on the left.

Each length is now (L + 3.77) / 4, which is 15.04 µm for the 56.4 µm resistors and 15.94 µm for the 60 µm one. Magic extracts 56.39 and 59.99 µm, within 1% of the schematic. The generator's other parameters are unchanged.

The resistors' implant (rpm) also failed its 0.84 µm spacing and 1.27 µm width where the resistor rows stood 0.86 µm apart. The implant reaches 0.46 µm past the poly, so the rows and the resistors in each row now stand 1.76 to 2.2 µm apart, and each resistor keeps its own implant.
