# loopfilter

The loop filter is a second-order passive network on `vctrl`. The pump current charges C1 (15 pF) through R (22 kΩ) and charges C2 directly. C2 in the loop is all the capacitance on `vctrl` (0.5 pF in the plan's loop budget). The oscillator's varactors bring about 0.25 pF of it and wiring a little more, so the MIM part of C2 in this cell is only the remainder, about 0.2 pF in this first cut. It must be resized once the `vco` bench has measured the varactor capacitance on `vctrl` at each corner.

R is one `res_high_po` unit (W 1 µm, L 66.5 µm). The same unit, two in series, sets the pump reference in `bias`, so the product Icp·R follows the supply and not the resistor corner.

## Ports

| Port | Direction | Function |
|---|---|---|
| vctrl | inout | control voltage, pump output and oscillator varactor gates |
| vss | inout | ground |

## Sizes

| Device | Size | Value |
|---|---|---|
| R1 | res_high_po W 1, L 66.5 | 21.98 kΩ at tt, 26.2 kΩ at ss, 18.4 kΩ at ff |
| C1 to C4 (C1 of the loop) | cap_mim_m3_1 43.2 × 43.2 µm each | 3.76 pF each, 15.0 pF in all at tt |
| C5 (MIM part of C2) | cap_mim_m3_1 10 × 10 µm | about 0.2 pF at tt |

## Simulated here

The values above come from the schematic, in AC runs of single devices and of the bias cell at the corner headers. These first-cut decks are not part of CI. The filter has not been simulated with the oscillator's varactors attached.
