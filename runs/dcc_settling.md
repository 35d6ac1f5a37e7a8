# Corrector settling

Written by `make settling CORNER=...` (`benches/outdiv.py --settling`), one section a corner. Each run drives the schematic stage through `clkbuf` from the tank's least swing, as the `outdiv` bench does, with `dcc` in place. A reset case holds the stage and `dcc` in reset for 1 ns with the new mode selected, so trim starts at its middle. A change case starts in the old mode with trim at that mode's rest, found by the bench's secant search, and changes mode with the `load` strobe at the first divide-by-3 phase and 300 ps of skew between the mode bits. The phase and skew move only the first pulses, which `runs/mode_changes.md` judges, so the six changes are run once each here, not at all 36 combinations. The duty is read in 20 ns windows from 1 ns after the new mode starts (`rstb` rising or `load` falling), the first from its third rise. A window with a cycle more than 5% off the mode's period counts as unread, and the settling time is the start of the first window after the last unread one from which every window stays within 0.5 points of the last, in a stretch of at least three windows.

## tt

Run in `build/settling/tt/settling` at tt, 1.8 V and 27 °C, on the schematic netlists of `build/xschem`. The tank gave 0.5455 V a side on 0.5603 V. The rest searches put trim at 0.8184 V in divide by 1, 0.8430 V in divide by 2, 0.7947 V in divide by 3. The runs took 4977 s of ngspice CPU.

| Start | New mode | Trim at start, V | Trim at end, V | Unread windows | Final duty, % | Settled after, ns | Result |
|---|---|---|---|---|---|---|---|
| reset, trim at its middle | 1 | 0.9000 | 0.8168 | 0 | 50.85 | 81 | pass |
| reset, trim at its middle | 2 | 0.9000 | 0.8458 | 0 | 50.13 | 81 | pass |
| reset, trim at its middle | 3 | 0.9000 | 0.7954 | 0 | 49.70 | 141 | pass |
| divide by 1 at rest | 2 | 0.8184 | 0.8445 | 0 | 50.13 | 1 | pass |
| divide by 1 at rest | 3 | 0.8184 | 0.7974 | 0 | 49.70 | 1 | pass |
| divide by 2 at rest | 1 | 0.8429 | 0.8170 | 0 | 50.85 | 41 | pass |
| divide by 2 at rest | 3 | 0.8429 | 0.7974 | 0 | 49.70 | 1 | pass |
| divide by 3 at rest | 1 | 0.7947 | 0.8170 | 0 | 50.85 | 41 | pass |
| divide by 3 at rest | 2 | 0.7947 | 0.8445 | 0 | 50.13 | 61 | pass |

## ss

Run in `build/settling/ss/settling` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem`. The tank gave 0.5052 V a side on 0.5609 V. The rest searches put trim at 0.8798 V in divide by 1, 0.8255 V in divide by 2, 0.7343 V in divide by 3. The runs took 4819 s of ngspice CPU.

| Start | New mode | Trim at start, V | Trim at end, V | Unread windows | Final duty, % | Settled after, ns | Result |
|---|---|---|---|---|---|---|---|
| reset, trim at its middle | 1 | 0.8550 | 0.8803 | 0 | 50.62 | 61 | pass |
| reset, trim at its middle | 2 | 0.8550 | 0.8243 | 0 | 50.15 | 61 | pass |
| reset, trim at its middle | 3 | 0.8550 | 0.7320 | 0 | 49.92 | 301 | pass |
| divide by 1 at rest | 2 | 0.8798 | 0.8236 | 0 | 50.15 | 141 | pass |
| divide by 1 at rest | 3 | 0.8798 | 0.7311 | 0 | 49.92 | 341 | pass |
| divide by 2 at rest | 1 | 0.8255 | 0.8780 | 0 | 50.63 | 81 | pass |
| divide by 2 at rest | 3 | 0.8255 | 0.7308 | 0 | 49.91 | 221 | pass |
| divide by 3 at rest | 1 | 0.7343 | 0.8780 | 0 | 50.63 | 121 | pass |
| divide by 3 at rest | 2 | 0.7343 | 0.8234 | 0 | 50.14 | 221 | pass |

## ff

Run in `build/settling/ff/settling` at ff, 1.89 V and -40 °C, on the schematic netlists of `build/xschem`. The tank gave 0.5941 V a side on 0.5741 V. The rest searches put trim at 0.9367 V in divide by 1, 0.9450 V in divide by 2, 0.8528 V in divide by 3. The runs took 5226 s of ngspice CPU.

| Start | New mode | Trim at start, V | Trim at end, V | Unread windows | Final duty, % | Settled after, ns | Result |
|---|---|---|---|---|---|---|---|
| reset, trim at its middle | 1 | 0.9450 | 0.9351 | 0 | 50.80 | 1 | pass |
| reset, trim at its middle | 2 | 0.9450 | 0.9471 | 0 | 50.00 | 1 | pass |
| reset, trim at its middle | 3 | 0.9450 | 0.8508 | 0 | 49.39 | 61 | pass |
| divide by 1 at rest | 2 | 0.9366 | 0.9469 | 0 | 50.00 | 1 | pass |
| divide by 1 at rest | 3 | 0.9366 | 0.8495 | 0 | 49.39 | 41 | pass |
| divide by 2 at rest | 1 | 0.9450 | 0.9366 | 0 | 50.80 | 1 | pass |
| divide by 2 at rest | 3 | 0.9450 | 0.8495 | 0 | 49.39 | 61 | pass |
| divide by 3 at rest | 1 | 0.8528 | 0.9366 | 0 | 50.80 | 61 | pass |
| divide by 3 at rest | 2 | 0.8528 | 0.9469 | 0 | 50.00 | 81 | pass |
