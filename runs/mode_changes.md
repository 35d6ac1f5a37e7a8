# Mode changes

Written by `make mode-changes CORNER=...` (`benches/outdiv.py --mode-changes`), one section a corner. Each run resets the stage into the first mode, moves the mode bits 150 ps before `load` rises, the rising bit 0 or 300 ps after the falling one, and holds `load` for 16 ns. The strobe is placed at each of the three divide-by-3 phases, a clock cycle apart. A runt is a whole pulse shorter than 40% of the faster mode's half period, the gap is the longest low pulse, and the first high is the pulse after it. The old and new duties are read from the third rise of each mode, over at least two and three whole cycles.

## tt

Run in `build/mode-changes/tt/changes` at tt, 1.8 V and 27 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 7bc73a80ee2c, work tree on commit c4335b6). The tank gave 0.5455 V a side on 0.5603 V at code 1111, driven at 0.5830 V from the source. The runs took 422 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 0 | 51.7 | 49.9 | 0 | 16.522 | 0.249 | pass |
| 1 to 2 | 0 | 300 | 51.7 | 49.9 | 0 | 16.522 | 0.249 | pass |
| 1 to 2 | 1 | 0 | 51.7 | 49.9 | 0 | 16.522 | 0.249 | pass |
| 1 to 2 | 1 | 300 | 51.7 | 49.9 | 0 | 16.522 | 0.249 | pass |
| 1 to 2 | 2 | 0 | 51.7 | 49.9 | 0 | 16.522 | 0.249 | pass |
| 1 to 2 | 2 | 300 | 51.7 | 49.9 | 0 | 16.522 | 0.249 | pass |
| 1 to 3 | 0 | 0 | 51.7 | 50.3 | 0 | 16.807 | 0.377 | pass |
| 1 to 3 | 0 | 300 | 51.7 | 50.3 | 0 | 16.807 | 0.377 | pass |
| 1 to 3 | 1 | 0 | 51.7 | 50.3 | 0 | 16.807 | 0.377 | pass |
| 1 to 3 | 1 | 300 | 51.7 | 50.3 | 0 | 16.807 | 0.377 | pass |
| 1 to 3 | 2 | 0 | 51.7 | 50.3 | 0 | 16.807 | 0.377 | pass |
| 1 to 3 | 2 | 300 | 51.7 | 50.3 | 0 | 16.807 | 0.377 | pass |
| 2 to 1 | 0 | 0 | 49.9 | 51.4 | 0 | 15.639 | 0.058 | pass |
| 2 to 1 | 0 | 300 | 49.9 | 51.4 | 0 | 15.639 | 0.058 | pass |
| 2 to 1 | 1 | 0 | 49.9 | 51.4 | 0 | 15.889 | 0.058 | pass |
| 2 to 1 | 1 | 300 | 49.9 | 51.4 | 0 | 15.889 | 0.058 | pass |
| 2 to 1 | 2 | 0 | 49.9 | 51.4 | 0 | 15.639 | 0.058 | pass |
| 2 to 1 | 2 | 300 | 49.9 | 51.4 | 0 | 15.639 | 0.058 | pass |
| 2 to 3 | 0 | 0 | 49.9 | 50.3 | 0 | 16.286 | 0.377 | pass |
| 2 to 3 | 0 | 300 | 49.9 | 50.3 | 0 | 16.286 | 0.377 | pass |
| 2 to 3 | 1 | 0 | 49.9 | 50.3 | 0 | 16.536 | 0.377 | pass |
| 2 to 3 | 1 | 300 | 49.9 | 50.3 | 0 | 16.536 | 0.377 | pass |
| 2 to 3 | 2 | 0 | 49.9 | 50.3 | 0 | 16.286 | 0.377 | pass |
| 2 to 3 | 2 | 300 | 49.9 | 50.3 | 0 | 16.286 | 0.377 | pass |
| 3 to 1 | 0 | 0 | 50.3 | 51.4 | 0 | 15.476 | 0.058 | pass |
| 3 to 1 | 0 | 300 | 50.3 | 51.4 | 0 | 15.476 | 0.058 | pass |
| 3 to 1 | 1 | 0 | 50.3 | 51.4 | 0 | 15.726 | 0.058 | pass |
| 3 to 1 | 1 | 300 | 50.3 | 51.4 | 0 | 15.726 | 0.058 | pass |
| 3 to 1 | 2 | 0 | 50.3 | 51.4 | 0 | 15.226 | 0.058 | pass |
| 3 to 1 | 2 | 300 | 50.3 | 51.4 | 0 | 15.226 | 0.058 | pass |
| 3 to 2 | 0 | 0 | 50.3 | 49.9 | 0 | 15.838 | 0.249 | pass |
| 3 to 2 | 0 | 300 | 50.3 | 49.9 | 0 | 15.838 | 0.249 | pass |
| 3 to 2 | 1 | 0 | 50.3 | 49.9 | 0 | 16.088 | 0.249 | pass |
| 3 to 2 | 1 | 300 | 50.3 | 49.9 | 0 | 16.088 | 0.249 | pass |
| 3 to 2 | 2 | 0 | 50.3 | 49.9 | 0 | 15.588 | 0.249 | pass |
| 3 to 2 | 2 | 300 | 50.3 | 49.9 | 0 | 15.588 | 0.249 | pass |

## ss

Run in `build/mode-changes/ss/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 7bc73a80ee2c, work tree on commit c4335b6). The tank gave 0.5052 V a side on 0.5609 V at code 1111, driven at 0.5291 V from the source. The runs took 412 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 0 | 53.8 | 50.6 | 0 | 16.325 | 0.248 | pass |
| 1 to 2 | 0 | 300 | 53.8 | 50.6 | 0 | 16.325 | 0.248 | pass |
| 1 to 2 | 1 | 0 | 53.3 | 50.6 | 0 | 16.325 | 0.248 | pass |
| 1 to 2 | 1 | 300 | 53.3 | 50.6 | 0 | 16.325 | 0.248 | pass |
| 1 to 2 | 2 | 0 | 53.0 | 50.6 | 0 | 16.324 | 0.248 | pass |
| 1 to 2 | 2 | 300 | 53.0 | 50.6 | 0 | 16.324 | 0.248 | pass |
| 1 to 3 | 0 | 0 | 53.8 | 51.5 | 0 | 16.621 | 0.385 | pass |
| 1 to 3 | 0 | 300 | 53.8 | 51.5 | 0 | 16.621 | 0.385 | pass |
| 1 to 3 | 1 | 0 | 53.3 | 51.5 | 0 | 16.621 | 0.385 | pass |
| 1 to 3 | 1 | 300 | 53.3 | 51.5 | 0 | 16.621 | 0.385 | pass |
| 1 to 3 | 2 | 0 | 53.0 | 51.5 | 0 | 16.621 | 0.385 | pass |
| 1 to 3 | 2 | 300 | 53.0 | 51.5 | 0 | 16.621 | 0.385 | pass |
| 2 to 1 | 0 | 0 | 50.6 | 48.5 | 0 | 16.317 | 0.104 | pass |
| 2 to 1 | 0 | 300 | 50.6 | 48.5 | 0 | 16.317 | 0.104 | pass |
| 2 to 1 | 1 | 0 | 50.6 | 48.5 | 0 | 16.067 | 0.104 | pass |
| 2 to 1 | 1 | 300 | 50.6 | 48.5 | 0 | 16.067 | 0.104 | pass |
| 2 to 1 | 2 | 0 | 50.6 | 48.5 | 0 | 16.317 | 0.104 | pass |
| 2 to 1 | 2 | 300 | 50.6 | 48.5 | 0 | 16.317 | 0.104 | pass |
| 2 to 3 | 0 | 0 | 50.6 | 51.5 | 0 | 16.549 | 0.385 | pass |
| 2 to 3 | 0 | 300 | 50.6 | 51.5 | 0 | 16.549 | 0.385 | pass |
| 2 to 3 | 1 | 0 | 50.6 | 51.5 | 0 | 16.299 | 0.385 | pass |
| 2 to 3 | 1 | 300 | 50.6 | 51.5 | 0 | 16.299 | 0.385 | pass |
| 2 to 3 | 2 | 0 | 50.6 | 51.5 | 0 | 16.549 | 0.385 | pass |
| 2 to 3 | 2 | 300 | 50.6 | 51.5 | 0 | 16.549 | 0.385 | pass |
| 3 to 1 | 0 | 0 | 51.3 | 48.5 | 0 | 16.133 | 0.104 | pass |
| 3 to 1 | 0 | 300 | 51.3 | 48.5 | 0 | 16.133 | 0.104 | pass |
| 3 to 1 | 1 | 0 | 51.3 | 48.5 | 0 | 15.633 | 0.104 | pass |
| 3 to 1 | 1 | 300 | 51.3 | 48.5 | 0 | 15.633 | 0.104 | pass |
| 3 to 1 | 2 | 0 | 51.3 | 48.5 | 0 | 15.883 | 0.104 | pass |
| 3 to 1 | 2 | 300 | 51.3 | 48.5 | 0 | 15.883 | 0.104 | pass |
| 3 to 2 | 0 | 0 | 51.3 | 50.6 | 0 | 16.069 | 0.248 | pass |
| 3 to 2 | 0 | 300 | 51.3 | 50.6 | 0 | 16.069 | 0.248 | pass |
| 3 to 2 | 1 | 0 | 51.3 | 50.6 | 0 | 15.568 | 0.248 | pass |
| 3 to 2 | 1 | 300 | 51.3 | 50.6 | 0 | 15.568 | 0.248 | pass |
| 3 to 2 | 2 | 0 | 51.3 | 50.6 | 0 | 15.818 | 0.248 | pass |
| 3 to 2 | 2 | 300 | 51.3 | 50.6 | 0 | 15.818 | 0.248 | pass |
