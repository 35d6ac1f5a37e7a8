# Corrector settling

Written by `make settling CORNER=...` (`benches/outdiv.py --settling`), one section a corner. Each run drives the schematic stage through `clkbuf` from the tank's least swing, as the `outdiv` bench does, with `dcc` in place. A reset case starts from the operating point in reset with the new mode selected, so trim and every capacitor start at `dcc`'s reset tap, 0.53 of the supply. A change case starts in the old mode with trim and that mode's capacitor at its rest, found by the bench's secant search, and the new mode's capacitor at the reset tap, as at the mode's first entry after reset, which is its longest settling; a later entry starts at the new mode's own rest. It changes mode with the `load` strobe at the first divide-by-3 phase and 300 ps of skew between the mode bits. The phase and skew move only the first pulses, which `runs/mode_changes.md` judges, so the six changes are run once each here, not at all 36 combinations. The duty is read in 20 ns windows from the new mode's start (`rstb` rising or `load` falling), each from its own start with no rise skipped, counting only edges that cross 10% and 90% of the supply. A window counts as unread where the output gives no such edge for more than a period (the first rise may come up to 2.5 ns after `rstb` or 2 ns after `load`), or where a cycle lies more than 5% off the mode's period, and the settling time is the start of the first window after the last unread one from which every window stays within 0.5 points of the last, in a stretch of at least three windows.

## tt

Run in `build/settling/tt/settling` at tt, 1.8 V and 27 °C, on the schematic netlists of `build/xschem`. The tank gave 0.5455 V a side on 0.5603 V. The rest searches put trim at 0.9187 V in divide by 1, 0.8989 V in divide by 2, 0.9087 V in divide by 3. The runs took 7772 s of ngspice CPU.

| Start | New mode | Trim at start, V | Trim at end, V | Unread windows | Final duty, % | Settled after, ns | Result |
|---|---|---|---|---|---|---|---|
| reset, trim at the tap | 1 | 0.9664 | 0.8982 | 0 | 50.80 | 80 | pass |
| reset, trim at the tap | 2 | 0.9664 | 0.8576 | 0 | 50.14 | 160 | pass |
| reset, trim at the tap | 3 | 0.9664 | 0.8817 | 0 | 49.65 | 100 | pass |
| divide by 1 at rest | 2 | 0.9187 | 0.8523 | 0 | 50.14 | 160 | pass |
| divide by 1 at rest | 3 | 0.9187 | 0.8857 | 0 | 49.65 | 100 | pass |
| divide by 2 at rest | 1 | 0.8989 | 0.9104 | 0 | 50.80 | 60 | pass |
| divide by 2 at rest | 3 | 0.8989 | 0.8857 | 0 | 49.65 | 100 | pass |
| divide by 3 at rest | 1 | 0.9087 | 0.9104 | 0 | 50.80 | 60 | pass |
| divide by 3 at rest | 2 | 0.9087 | 0.8524 | 0 | 50.14 | 160 | pass |

## ss

Run in `build/settling/ss/settling` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem`. The tank gave 0.5052 V a side on 0.5609 V. The rest searches put trim at 0.9422 V in divide by 1, 0.8033 V in divide by 2, 0.8817 V in divide by 3. The runs took 7146 s of ngspice CPU.

| Start | New mode | Trim at start, V | Trim at end, V | Unread windows | Final duty, % | Settled after, ns | Result |
|---|---|---|---|---|---|---|---|
| reset, trim at the tap | 1 | 0.9176 | 0.9525 | 1 | 50.66 | 60 | pass |
| reset, trim at the tap | 2 | 0.9176 | 0.8507 | 0 | 50.15 | 200 | pass |
| reset, trim at the tap | 3 | 0.9176 | 0.8680 | 0 | 49.84 | 120 | pass |
| divide by 1 at rest | 2 | 0.9422 | 0.8278 | 0 | 50.15 | 200 | pass |
| divide by 1 at rest | 3 | 0.9422 | 0.8557 | 0 | 49.84 | 120 | pass |
| divide by 2 at rest | 1 | 0.8033 | 0.9227 | 0 | 50.66 | 60 | pass |
| divide by 2 at rest | 3 | 0.8033 | 0.8556 | 0 | 49.84 | 80 | pass |
| divide by 3 at rest | 1 | 0.8817 | 0.9227 | 0 | 50.66 | 60 | pass |
| divide by 3 at rest | 2 | 0.8817 | 0.8278 | 0 | 50.15 | 200 | pass |

## ff

Run in `build/settling/ff/settling` at ff, 1.89 V and -40 °C, on the schematic netlists of `build/xschem`. The tank gave 0.5941 V a side on 0.5741 V. The rest searches put trim at 1.1566 V in divide by 1, 1.0775 V in divide by 2, 1.0371 V in divide by 3. The runs took 7789 s of ngspice CPU.

| Start | New mode | Trim at start, V | Trim at end, V | Unread windows | Final duty, % | Settled after, ns | Result |
|---|---|---|---|---|---|---|---|
| reset, trim at the tap | 1 | 1.0151 | 1.1625 | 0 | 50.69 | 120 | pass |
| reset, trim at the tap | 2 | 1.0151 | 1.0962 | 0 | 49.93 | 40 | pass |
| reset, trim at the tap | 3 | 1.0151 | 1.0437 | 0 | 49.30 | 0 | pass |
| divide by 1 at rest | 2 | 1.1566 | 1.0970 | 0 | 49.93 | 20 | pass |
| divide by 1 at rest | 3 | 1.1566 | 1.0658 | 0 | 49.30 | 0 | pass |
| divide by 2 at rest | 1 | 1.0775 | 1.1993 | 0 | 50.69 | 100 | pass |
| divide by 2 at rest | 3 | 1.0775 | 1.0657 | 0 | 49.30 | 0 | pass |
| divide by 3 at rest | 1 | 1.0371 | 1.1993 | 0 | 50.69 | 100 | pass |
| divide by 3 at rest | 2 | 1.0371 | 1.0970 | 0 | 49.93 | 40 | pass |
