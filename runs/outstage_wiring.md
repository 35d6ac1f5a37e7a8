# Output stage wiring sweep

Written by `make outstage-wiring CORNER=...` (`benches/outstage.py --wiring-sweep`), one section a corner. Each run drives the schematic stage through `clkbuf` from the tank's least swing, as the `outstage` bench does, with the estimated wiring of `spice/outstage_wiring.spice` set to the value in its row on every listed inner node and 50 fF on each clock net. A mode that gives no whole cycles of the right period reads 'no count'. The first row has no wiring at all, and the last clocks the dividers from the tank at 5.0 GHz with the estimate and reads divide by 3 and 2.

## ss

Run in `build/outstage-wiring/ss/sweep` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem`. The tank gave 0.5052 V a side on 0.5609 V at code 1111. The runs took 126 s of ngspice CPU.

| Wiring | Divide by 3, % | Divide by 2, % | Divide by 1, % | Result |
|---|---|---|---|---|
| none, 4.0 GHz | 50.91 | 51.01 | 49.24 | counts, duty met |
| 0 fF a node, 50 fF a clock, 4.0 GHz | 50.94 | 51.01 | 48.64 | counts, duty met |
| 1 fF a node, 50 fF a clock, 4.0 GHz | 51.02 | 50.97 | 48.52 | counts, duty met |
| 2 fF a node, 50 fF a clock, 4.0 GHz | 51.11 | 50.93 | 48.47 | counts, duty met |
| 3 fF a node, 50 fF a clock, 4.0 GHz | 51.21 | 50.89 | 48.45 | counts, duty met |
| 4 fF a node, 50 fF a clock, 4.0 GHz | 51.32 | 50.84 | 48.50 | counts, duty met |
| 5 fF a node, 50 fF a clock, 4.0 GHz | 51.44 | 50.79 | 48.61 | counts, duty met |
| 6 fF a node, 50 fF a clock, 4.0 GHz | 51.54 | 50.74 | 48.82 | counts, duty met |
| 7 fF a node, 50 fF a clock, 4.0 GHz | 51.62 | 50.70 | 49.13 | counts, duty met |
| 8 fF a node, 50 fF a clock, 4.0 GHz | no count | 50.67 | 49.58 | no count in divide by 3 |
| 5 fF a node, 50 fF a clock, 5 GHz | no count | no count |  | no count in divide by 3, 2 |
