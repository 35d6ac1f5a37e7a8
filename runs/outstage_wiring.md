# Output stage wiring sweep

Written by `make outstage-wiring CORNER=...` (`benches/outstage.py --wiring-sweep`), one section a corner. Each run drives the schematic stage through `clkbuf` from the tank's least swing, as the `outstage` bench does, with the estimated wiring of `spice/outstage_wiring.spice` set to the value in its row on every listed inner node and 50 fF on each clock net. A mode that gives no whole cycles of the right period reads 'no count'. The first row has no wiring at all, and the last clocks the dividers from the tank at 5.0 GHz with the estimate and reads divide by 3 and 2.

## ss

Run in `build/outstage-wiring/ss/sweep` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem`. The tank gave 0.5052 V a side on 0.5609 V at code 1111. The runs took 155 s of ngspice CPU.

| Wiring | Divide by 3, % | Divide by 2, % | Divide by 1, % | Result |
|---|---|---|---|---|
| none, 4.0 GHz | 50.24 | 50.36 | 48.54 | counts, duty met |
| 0 fF a node, 50 fF a clock, 4.0 GHz | 50.53 | 50.20 | 48.48 | counts, duty met |
| 1 fF a node, 50 fF a clock, 4.0 GHz | 50.60 | 50.16 | 48.34 | counts, duty met |
| 2 fF a node, 50 fF a clock, 4.0 GHz | 50.67 | 50.11 | 48.23 | counts, duty met |
| 3 fF a node, 50 fF a clock, 4.0 GHz | 50.74 | 50.06 | 48.16 | counts, duty met |
| 4 fF a node, 50 fF a clock, 4.0 GHz | 50.77 | 50.01 | 48.11 | counts, duty met |
| 5 fF a node, 50 fF a clock, 4.0 GHz | 50.59 | 49.96 | 48.08 | counts, duty met |
| 6 fF a node, 50 fF a clock, 4.0 GHz | 38.21 | 49.91 | 48.08 | outside the limits in divide by 3 |
| 7 fF a node, 50 fF a clock, 4.0 GHz | no count | 49.86 | 48.09 | no count in divide by 3 |
| 8 fF a node, 50 fF a clock, 4.0 GHz | no count | 49.81 | 48.14 | no count in divide by 3 |
| 5 fF a node, 50 fF a clock, 5 GHz | no count | no count |  | no count in divide by 3, 2 |
