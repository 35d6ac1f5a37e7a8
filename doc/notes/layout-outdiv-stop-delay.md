# Layout: the stop delay beside the control rows

The first placement of the stop-delay resistor put it 0.27 µm from the vdd taps at the left end of the control rows, so Magic reported the precision-resistor rule rpm.3 (0.525 µm from the resistor's implant to N+ diffusion). The resistor now sits 0.6 µm further left.

The MIM's top plate first reached `late` through a met3 island beside the capacitor, 0.4 µm from the bottom plate. Magic reported capm.11, which keeps unrelated met3 1.34 µm from the MIM. The via stack for the top plate now stands below the capacitor, 1.4 µm from it, and met4 runs from it into the top plate.

Note that Magic extracts no device from the kit's `res_high_po` generator cell when the top cell is extracted by hierarchy in the same session as it is drawn. You must flatten the cell before `extract` to see the resistor in the netlist.
