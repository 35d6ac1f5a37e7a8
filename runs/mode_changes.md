# Mode changes

Written by `make mode-changes CORNER=...` (`benches/outdiv.py --mode-changes`), one section a corner. Each run resets the stage into the first mode, moves the mode bits 150 ps before `load` rises, the rising bit 0 or 300 ps after the falling one, and holds `load` for 16 ns. The strobe is placed at each of the three divide-by-3 phases, a clock cycle apart. A runt is a whole pulse shorter than 40% of the faster mode's half period, the gap is the longest low pulse, and the first high is the pulse after it. The old and new duties are read from the third rise of each mode, over at least two and three whole cycles.

## tt

Run in `build/mode-changes/tt/changes` at tt, 1.8 V and 27 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.spice` with SHA-256 979e17f261b0, work tree on commit f19e00f). The tank gave 0.5455 V a side on 0.5603 V at code 1111, driven at 0.5830 V from the source. The runs took 336 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 0 | 49.9 | 49.6 | 0 | 16.574 | 0.244 | pass |
| 1 to 2 | 0 | 300 | 49.9 | 49.6 | 0 | 16.574 | 0.244 | pass |
| 1 to 2 | 1 | 0 | 49.9 | 49.6 | 0 | 16.574 | 0.244 | pass |
| 1 to 2 | 1 | 300 | 49.9 | 49.6 | 0 | 16.574 | 0.244 | pass |
| 1 to 2 | 2 | 0 | 49.9 | 49.6 | 0 | 16.574 | 0.244 | pass |
| 1 to 2 | 2 | 300 | 49.9 | 49.6 | 0 | 16.574 | 0.244 | pass |
| 1 to 3 | 0 | 0 | 49.9 | 50.2 | 0 | 16.616 | 0.375 | pass |
| 1 to 3 | 0 | 300 | 49.9 | 50.2 | 0 | 16.616 | 0.375 | pass |
| 1 to 3 | 1 | 0 | 49.9 | 50.2 | 0 | 16.616 | 0.375 | pass |
| 1 to 3 | 1 | 300 | 49.9 | 50.2 | 0 | 16.616 | 0.375 | pass |
| 1 to 3 | 2 | 0 | 49.9 | 50.2 | 0 | 16.616 | 0.375 | pass |
| 1 to 3 | 2 | 300 | 49.9 | 50.2 | 0 | 16.616 | 0.375 | pass |
| 2 to 1 | 0 | 0 | 49.5 | 50.5 | 0 | 16.353 | 0.086 | pass |
| 2 to 1 | 0 | 300 | 49.5 | 50.5 | 0 | 16.353 | 0.086 | pass |
| 2 to 1 | 1 | 0 | 49.5 | 50.5 | 0 | 16.068 | 0.086 | pass |
| 2 to 1 | 1 | 300 | 49.5 | 50.5 | 0 | 16.068 | 0.086 | pass |
| 2 to 1 | 2 | 0 | 49.5 | 50.5 | 0 | 16.353 | 0.086 | pass |
| 2 to 1 | 2 | 300 | 49.5 | 50.5 | 0 | 16.353 | 0.086 | pass |
| 2 to 3 | 0 | 0 | 49.5 | 50.2 | 0 | 16.342 | 0.375 | pass |
| 2 to 3 | 0 | 300 | 49.5 | 50.2 | 0 | 16.342 | 0.375 | pass |
| 2 to 3 | 1 | 0 | 49.5 | 50.2 | 0 | 16.092 | 0.375 | pass |
| 2 to 3 | 1 | 300 | 49.5 | 50.2 | 0 | 16.092 | 0.375 | pass |
| 2 to 3 | 2 | 0 | 49.5 | 50.2 | 0 | 16.342 | 0.375 | pass |
| 2 to 3 | 2 | 300 | 49.5 | 50.2 | 0 | 16.342 | 0.375 | pass |
| 3 to 1 | 0 | 0 | 50.2 | 50.5 | 0 | 16.013 | 0.082 | pass |
| 3 to 1 | 0 | 300 | 50.2 | 50.5 | 0 | 16.013 | 0.082 | pass |
| 3 to 1 | 1 | 0 | 50.2 | 50.5 | 0 | 16.030 | 0.082 | pass |
| 3 to 1 | 1 | 300 | 50.2 | 50.5 | 0 | 16.030 | 0.082 | pass |
| 3 to 1 | 2 | 0 | 50.2 | 50.5 | 0 | 16.388 | 0.082 | pass |
| 3 to 1 | 2 | 300 | 50.2 | 50.5 | 0 | 16.388 | 0.082 | pass |
| 3 to 2 | 0 | 0 | 50.2 | 49.6 | 0 | 15.539 | 0.244 | pass |
| 3 to 2 | 0 | 300 | 50.2 | 49.6 | 0 | 15.539 | 0.244 | pass |
| 3 to 2 | 1 | 0 | 50.2 | 49.6 | 0 | 15.789 | 0.244 | pass |
| 3 to 2 | 1 | 300 | 50.2 | 49.6 | 0 | 15.789 | 0.244 | pass |
| 3 to 2 | 2 | 0 | 50.2 | 49.6 | 0 | 16.039 | 0.244 | pass |
| 3 to 2 | 2 | 300 | 50.2 | 49.6 | 0 | 16.039 | 0.244 | pass |

## ss

Run in `build/mode-changes/ss/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.spice` with SHA-256 979e17f261b0, work tree on commit f19e00f). The tank gave 0.5052 V a side on 0.5609 V at code 1111, driven at 0.5291 V from the source. The runs took 336 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 0 | 51.6 | 49.0 | 0 | 16.593 | 0.226 | pass |
| 1 to 2 | 0 | 300 | 51.6 | 49.0 | 0 | 16.593 | 0.226 | pass |
| 1 to 2 | 1 | 0 | 51.6 | 49.0 | 0 | 16.593 | 0.226 | pass |
| 1 to 2 | 1 | 300 | 51.6 | 49.0 | 0 | 16.593 | 0.226 | pass |
| 1 to 2 | 2 | 0 | 51.7 | 49.0 | 0 | 16.593 | 0.226 | pass |
| 1 to 2 | 2 | 300 | 51.7 | 49.0 | 0 | 16.593 | 0.226 | pass |
| 1 to 3 | 0 | 0 | 51.6 | 49.7 | 0 | 16.840 | 0.372 | pass |
| 1 to 3 | 0 | 300 | 51.6 | 49.7 | 0 | 16.840 | 0.372 | pass |
| 1 to 3 | 1 | 0 | 51.6 | 49.7 | 0 | 16.840 | 0.372 | pass |
| 1 to 3 | 1 | 300 | 51.6 | 49.7 | 0 | 16.840 | 0.372 | pass |
| 1 to 3 | 2 | 0 | 51.7 | 49.7 | 0 | 16.839 | 0.372 | pass |
| 1 to 3 | 2 | 300 | 51.7 | 49.7 | 0 | 16.839 | 0.372 | pass |
| 2 to 1 | 0 | 0 | 49.0 | 53.4 | 0 | 16.772 | 0.119 | pass |
| 2 to 1 | 0 | 300 | 49.0 | 53.4 | 0 | 16.772 | 0.119 | pass |
| 2 to 1 | 1 | 0 | 49.0 | 53.4 | 0 | 16.433 | 0.119 | pass |
| 2 to 1 | 1 | 300 | 49.0 | 53.4 | 0 | 16.433 | 0.119 | pass |
| 2 to 1 | 2 | 0 | 49.0 | 53.4 | 0 | 16.772 | 0.119 | pass |
| 2 to 1 | 2 | 300 | 49.0 | 53.4 | 0 | 16.772 | 0.119 | pass |
| 2 to 3 | 0 | 0 | 49.0 | 49.7 | 0 | 16.625 | 0.372 | pass |
| 2 to 3 | 0 | 300 | 49.0 | 49.7 | 0 | 16.625 | 0.372 | pass |
| 2 to 3 | 1 | 0 | 49.0 | 49.7 | 0 | 16.375 | 0.372 | pass |
| 2 to 3 | 1 | 300 | 49.0 | 49.7 | 0 | 16.375 | 0.372 | pass |
| 2 to 3 | 2 | 0 | 49.0 | 49.7 | 0 | 16.625 | 0.372 | pass |
| 2 to 3 | 2 | 300 | 49.0 | 49.7 | 0 | 16.625 | 0.372 | pass |
| 3 to 1 | 0 | 0 | 49.9 | 53.4 | 0 | 16.777 | 0.118 | pass |
| 3 to 1 | 0 | 300 | 49.9 | 53.4 | 0 | 16.777 | 0.118 | pass |
| 3 to 1 | 1 | 0 | 49.9 | 53.4 | 0 | 16.335 | 0.118 | pass |
| 3 to 1 | 1 | 300 | 49.9 | 53.4 | 0 | 16.335 | 0.118 | pass |
| 3 to 1 | 2 | 0 | 49.9 | 53.4 | 0 | 16.376 | 0.118 | pass |
| 3 to 1 | 2 | 300 | 49.9 | 53.4 | 0 | 16.376 | 0.118 | pass |
| 3 to 2 | 0 | 0 | 49.9 | 49.0 | 0 | 16.017 | 0.226 | pass |
| 3 to 2 | 0 | 300 | 49.9 | 49.0 | 0 | 16.017 | 0.226 | pass |
| 3 to 2 | 1 | 0 | 49.9 | 49.0 | 0 | 15.519 | 0.226 | pass |
| 3 to 2 | 1 | 300 | 49.9 | 49.0 | 0 | 15.519 | 0.226 | pass |
| 3 to 2 | 2 | 0 | 49.9 | 49.0 | 0 | 15.767 | 0.226 | pass |
| 3 to 2 | 2 | 300 | 49.9 | 49.0 | 0 | 15.767 | 0.226 | pass |
