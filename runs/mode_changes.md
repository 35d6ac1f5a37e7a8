# Mode changes

Written by `make mode-changes CORNER=...` (`benches/outdiv.py --mode-changes`), one section a corner. Each run resets the stage and `dcc` into the first mode, so trim starts at its middle, moves the mode bits 150 ps before `load` rises, the rising bit 0 or 300 ps after the falling one, and holds `load` for 16 ns. The strobe is placed at each of the three divide-by-3 phases, a clock cycle apart. A runt is a whole pulse shorter than 40% of the faster mode's half period, the gap is the longest low pulse, and the first high is the pulse after it. The old and new duties are read from the third rise of each mode, over at least two and three whole cycles. The runs end 16 ns after the change, long before `dcc` settles, so these duties are those of a trim near its middle and not the corrected ones, which `runs/dcc_settling.md` gives.

## tt

Run in `build/mode-changes/tt/changes` at tt, 1.8 V and 27 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 22387de4810e, work tree on commit 6b97c3c). The tank gave 0.5455 V a side on 0.5603 V at code 1111, driven at 0.5830 V from the source. The runs took 652 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 0 | 55.4 | 51.0 | 0 | 16.520 | 0.253 | pass |
| 1 to 2 | 0 | 300 | 55.4 | 51.0 | 0 | 16.520 | 0.253 | pass |
| 1 to 2 | 1 | 0 | 55.4 | 51.0 | 0 | 16.520 | 0.253 | pass |
| 1 to 2 | 1 | 300 | 55.4 | 51.0 | 0 | 16.520 | 0.253 | pass |
| 1 to 2 | 2 | 0 | 55.4 | 51.0 | 0 | 16.520 | 0.253 | pass |
| 1 to 2 | 2 | 300 | 55.4 | 51.0 | 0 | 16.520 | 0.253 | pass |
| 1 to 3 | 0 | 0 | 55.4 | 50.7 | 0 | 16.805 | 0.380 | pass |
| 1 to 3 | 0 | 300 | 55.4 | 50.7 | 0 | 16.805 | 0.380 | pass |
| 1 to 3 | 1 | 0 | 55.4 | 50.7 | 0 | 16.805 | 0.380 | pass |
| 1 to 3 | 1 | 300 | 55.4 | 50.7 | 0 | 16.805 | 0.380 | pass |
| 1 to 3 | 2 | 0 | 55.4 | 50.7 | 0 | 16.805 | 0.380 | pass |
| 1 to 3 | 2 | 300 | 55.4 | 50.7 | 0 | 16.805 | 0.380 | pass |
| 2 to 1 | 0 | 0 | 51.0 | 55.2 | 0 | 15.847 | 0.126 | pass |
| 2 to 1 | 0 | 300 | 51.0 | 55.2 | 0 | 15.847 | 0.126 | pass |
| 2 to 1 | 1 | 0 | 51.0 | 55.2 | 0 | 16.097 | 0.126 | pass |
| 2 to 1 | 1 | 300 | 51.0 | 55.2 | 0 | 16.097 | 0.126 | pass |
| 2 to 1 | 2 | 0 | 51.0 | 55.2 | 0 | 15.847 | 0.126 | pass |
| 2 to 1 | 2 | 300 | 51.0 | 55.2 | 0 | 15.847 | 0.126 | pass |
| 2 to 3 | 0 | 0 | 51.0 | 50.7 | 0 | 16.281 | 0.380 | pass |
| 2 to 3 | 0 | 300 | 51.0 | 50.7 | 0 | 16.281 | 0.380 | pass |
| 2 to 3 | 1 | 0 | 51.0 | 50.7 | 0 | 16.531 | 0.380 | pass |
| 2 to 3 | 1 | 300 | 51.0 | 50.7 | 0 | 16.531 | 0.380 | pass |
| 2 to 3 | 2 | 0 | 51.0 | 50.7 | 0 | 16.281 | 0.380 | pass |
| 2 to 3 | 2 | 300 | 51.0 | 50.7 | 0 | 16.281 | 0.380 | pass |
| 3 to 1 | 0 | 0 | 50.7 | 55.2 | 0 | 15.686 | 0.126 | pass |
| 3 to 1 | 0 | 300 | 50.7 | 55.2 | 0 | 15.686 | 0.126 | pass |
| 3 to 1 | 1 | 0 | 50.7 | 55.2 | 0 | 15.936 | 0.126 | pass |
| 3 to 1 | 1 | 300 | 50.7 | 55.2 | 0 | 15.936 | 0.126 | pass |
| 3 to 1 | 2 | 0 | 50.7 | 55.2 | 0 | 15.436 | 0.126 | pass |
| 3 to 1 | 2 | 300 | 50.7 | 55.2 | 0 | 15.436 | 0.126 | pass |
| 3 to 2 | 0 | 0 | 50.7 | 51.0 | 0 | 15.835 | 0.253 | pass |
| 3 to 2 | 0 | 300 | 50.7 | 51.0 | 0 | 15.835 | 0.253 | pass |
| 3 to 2 | 1 | 0 | 50.7 | 51.0 | 0 | 16.085 | 0.253 | pass |
| 3 to 2 | 1 | 300 | 50.7 | 51.0 | 0 | 16.085 | 0.253 | pass |
| 3 to 2 | 2 | 0 | 50.7 | 51.0 | 0 | 15.585 | 0.253 | pass |
| 3 to 2 | 2 | 300 | 50.7 | 51.0 | 0 | 15.585 | 0.253 | pass |

## ss

Run in `build/mode-changes/ss/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 22387de4810e, work tree on commit 6b97c3c). The tank gave 0.5052 V a side on 0.5609 V at code 1111, driven at 0.5291 V from the source. The runs took 502 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 0 | 53.9 | 50.8 | 0 | 16.338 | 0.246 | pass |
| 1 to 2 | 0 | 300 | 53.9 | 50.8 | 0 | 16.338 | 0.246 | pass |
| 1 to 2 | 1 | 0 | 53.4 | 50.8 | 0 | 16.338 | 0.246 | pass |
| 1 to 2 | 1 | 300 | 53.4 | 50.8 | 0 | 16.338 | 0.246 | pass |
| 1 to 2 | 2 | 0 | 52.9 | 50.8 | 0 | 16.338 | 0.246 | pass |
| 1 to 2 | 2 | 300 | 52.9 | 50.8 | 0 | 16.338 | 0.246 | pass |
| 1 to 3 | 0 | 0 | 53.9 | 51.5 | 0 | 16.634 | 0.383 | pass |
| 1 to 3 | 0 | 300 | 53.9 | 51.5 | 0 | 16.634 | 0.383 | pass |
| 1 to 3 | 1 | 0 | 53.4 | 51.5 | 0 | 16.634 | 0.383 | pass |
| 1 to 3 | 1 | 300 | 53.4 | 51.5 | 0 | 16.634 | 0.383 | pass |
| 1 to 3 | 2 | 0 | 52.9 | 51.5 | 0 | 16.634 | 0.383 | pass |
| 1 to 3 | 2 | 300 | 52.9 | 51.5 | 0 | 16.634 | 0.383 | pass |
| 2 to 1 | 0 | 0 | 50.8 | 47.0 | 0 | 16.056 | 0.100 | pass |
| 2 to 1 | 0 | 300 | 50.8 | 47.0 | 0 | 16.056 | 0.100 | pass |
| 2 to 1 | 1 | 0 | 50.8 | 47.0 | 0 | 16.305 | 0.100 | pass |
| 2 to 1 | 1 | 300 | 50.8 | 47.0 | 0 | 16.305 | 0.100 | pass |
| 2 to 1 | 2 | 0 | 50.8 | 47.0 | 0 | 16.056 | 0.100 | pass |
| 2 to 1 | 2 | 300 | 50.8 | 47.0 | 0 | 16.056 | 0.100 | pass |
| 2 to 3 | 0 | 0 | 50.8 | 51.5 | 0 | 16.050 | 0.383 | pass |
| 2 to 3 | 0 | 300 | 50.8 | 51.5 | 0 | 16.050 | 0.383 | pass |
| 2 to 3 | 1 | 0 | 50.8 | 51.5 | 0 | 16.299 | 0.383 | pass |
| 2 to 3 | 1 | 300 | 50.8 | 51.5 | 0 | 16.299 | 0.383 | pass |
| 2 to 3 | 2 | 0 | 50.8 | 51.5 | 0 | 16.050 | 0.383 | pass |
| 2 to 3 | 2 | 300 | 50.8 | 51.5 | 0 | 16.050 | 0.383 | pass |
| 3 to 1 | 0 | 0 | 51.4 | 47.0 | 0 | 15.871 | 0.100 | pass |
| 3 to 1 | 0 | 300 | 51.4 | 47.0 | 0 | 15.871 | 0.100 | pass |
| 3 to 1 | 1 | 0 | 51.4 | 47.0 | 0 | 16.121 | 0.100 | pass |
| 3 to 1 | 1 | 300 | 51.4 | 47.0 | 0 | 16.121 | 0.100 | pass |
| 3 to 1 | 2 | 0 | 51.4 | 47.0 | 0 | 15.621 | 0.100 | pass |
| 3 to 1 | 2 | 300 | 51.4 | 47.0 | 0 | 15.621 | 0.100 | pass |
| 3 to 2 | 0 | 0 | 51.4 | 50.8 | 0 | 15.569 | 0.246 | pass |
| 3 to 2 | 0 | 300 | 51.4 | 50.8 | 0 | 15.569 | 0.246 | pass |
| 3 to 2 | 1 | 0 | 51.4 | 50.8 | 0 | 15.819 | 0.246 | pass |
| 3 to 2 | 1 | 300 | 51.4 | 50.8 | 0 | 15.819 | 0.246 | pass |
| 3 to 2 | 2 | 0 | 51.4 | 50.8 | 0 | 15.319 | 0.246 | pass |
| 3 to 2 | 2 | 300 | 51.4 | 50.8 | 0 | 15.319 | 0.246 | pass |
