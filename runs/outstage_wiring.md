# Output stage wiring sweep

Written by `make outstage-wiring CORNER=...` (`benches/outstage.py --wiring-sweep`), one section a corner. Each run drives the schematic stage through `clkbuf` from the tank's least swing, as the `outstage` bench does, with the estimated wiring of `spice/outstage_wiring.spice` set to the value in its row on every listed inner node and 50 fF on each clock net. A mode that gives no whole cycles of the right period reads 'no count'. The first row has no wiring at all, and the last clocks the dividers from the tank at 5.0 GHz with the estimate and reads divide by 3 and 2.

## ss

Run in `build/outstage-wiring/ss/sweep` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem`. The tank gave 0.5052 V a side on 0.5609 V at code 1111. The runs took 161 s of ngspice CPU.

| Wiring | Divide by 3, % | Divide by 2, % | Divide by 1, % | Result |
|---|---|---|---|---|
| none, 4.0 GHz | 50.80 | 51.10 | 49.10 | counts, duty met |
| 0 fF a node, 50 fF a clock, 4.0 GHz | 51.06 | 50.92 | 49.01 | counts, duty met |
| 1 fF a node, 50 fF a clock, 4.0 GHz | 51.13 | 50.88 | 48.85 | counts, duty met |
| 2 fF a node, 50 fF a clock, 4.0 GHz | 51.20 | 50.82 | 48.73 | counts, duty met |
| 3 fF a node, 50 fF a clock, 4.0 GHz | 51.28 | 50.76 | 48.62 | counts, duty met |
| 4 fF a node, 50 fF a clock, 4.0 GHz | 51.37 | 50.69 | 48.55 | counts, duty met |
| 5 fF a node, 50 fF a clock, 4.0 GHz | 51.46 | 50.63 | 48.50 | counts, duty met |
| 6 fF a node, 50 fF a clock, 4.0 GHz | 51.53 | 50.57 | 48.45 | counts, duty met |
| 7 fF a node, 50 fF a clock, 4.0 GHz | 51.57 | 50.51 | 48.42 | counts, duty met |
| 8 fF a node, 50 fF a clock, 4.0 GHz | no count | 50.44 | 48.36 | no count in divide by 3 |
| 5 fF a node, 50 fF a clock, 5 GHz | no count | no count |  | no count in divide by 3, 2 |
