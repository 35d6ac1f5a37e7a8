# Mode changes

Written by `make mode-changes CORNER=...` (`benches/outdiv.py --mode-changes`), one section a corner. Each run resets the stage into the first mode with `dcc` out of reset and trim at that mode's rest, which the corner's `outdiv` bench run found. A change moves the mode bits 150 ps before `load` rises, the rising bit 0 or 300 ps after the falling one, and holds `load` for 16 ns. The strobe is placed at each of the three divide-by-3 phases, a clock cycle apart. A reset takes `rstb` of the stage and of `dcc` low for 3 ns with the oscillator running, at each of the same three phases, and `y` must stay under 10% of the supply from 1 ns after `rstb` falls until it rises. Only edges that cross 10% and 90% of the supply count. A runt is a whole pulse shorter than 40% of the faster mode's half period, or a pulse that crosses half the supply and misses the far threshold. The gap is the longest low pulse, and the first high is the pulse after it. The duties before and after are read from the reset's release or the fall of `load`, over at least two and three whole cycles, with no rise skipped, and the first rise may come up to 2.5 ns after `rstb` or 2 ns after `load`.

## tt

Run in `build/mode-changes/tt/changes` at tt, 1.8 V and 27 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 fb94d7ef3c2e, work tree on commit 36182db). The tank gave 0.5455 V a side on 0.5603 V at code 1111, driven at 0.5830 V from the source. Trim started at 0.9247 V in divide by 1, 0.9706 V in divide by 2, 0.8953 V in divide by 3. The 45 runs took 1171 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 0 | 50.0 | 49.5 | 0 | 16.190 | 0.247 | pass |
| 1 to 2 | 0 | 300 | 50.0 | 49.5 | 0 | 16.190 | 0.247 | pass |
| 1 to 2 | 1 | 0 | 50.0 | 49.5 | 0 | 16.190 | 0.247 | pass |
| 1 to 2 | 1 | 300 | 50.0 | 49.5 | 0 | 16.190 | 0.247 | pass |
| 1 to 2 | 2 | 0 | 50.1 | 49.5 | 0 | 16.190 | 0.247 | pass |
| 1 to 2 | 2 | 300 | 50.1 | 49.5 | 0 | 16.190 | 0.247 | pass |
| 1 to 3 | 0 | 0 | 50.0 | 50.0 | 0 | 16.476 | 0.374 | pass |
| 1 to 3 | 0 | 300 | 50.0 | 50.0 | 0 | 16.476 | 0.374 | pass |
| 1 to 3 | 1 | 0 | 50.0 | 50.0 | 0 | 16.476 | 0.374 | pass |
| 1 to 3 | 1 | 300 | 50.0 | 50.0 | 0 | 16.476 | 0.374 | pass |
| 1 to 3 | 2 | 0 | 50.1 | 50.0 | 0 | 16.476 | 0.374 | pass |
| 1 to 3 | 2 | 300 | 50.1 | 50.0 | 0 | 16.476 | 0.374 | pass |
| 2 to 1 | 0 | 0 | 50.1 | 52.5 | 0 | 15.948 | 0.119 | pass |
| 2 to 1 | 0 | 300 | 50.1 | 52.5 | 0 | 15.948 | 0.119 | pass |
| 2 to 1 | 1 | 0 | 50.1 | 52.5 | 0 | 16.198 | 0.119 | pass |
| 2 to 1 | 1 | 300 | 50.1 | 52.5 | 0 | 16.198 | 0.119 | pass |
| 2 to 1 | 2 | 0 | 50.1 | 52.5 | 0 | 15.948 | 0.119 | pass |
| 2 to 1 | 2 | 300 | 50.1 | 52.5 | 0 | 15.948 | 0.119 | pass |
| 2 to 3 | 0 | 0 | 50.1 | 50.4 | 0 | 16.286 | 0.377 | pass |
| 2 to 3 | 0 | 300 | 50.1 | 50.4 | 0 | 16.286 | 0.377 | pass |
| 2 to 3 | 1 | 0 | 50.1 | 50.4 | 0 | 16.536 | 0.377 | pass |
| 2 to 3 | 1 | 300 | 50.1 | 50.4 | 0 | 16.536 | 0.377 | pass |
| 2 to 3 | 2 | 0 | 50.1 | 50.4 | 0 | 16.286 | 0.377 | pass |
| 2 to 3 | 2 | 300 | 50.1 | 50.4 | 0 | 16.286 | 0.377 | pass |
| 3 to 1 | 0 | 0 | 49.6 | 49.3 | 0 | 15.789 | 0.113 | pass |
| 3 to 1 | 0 | 300 | 49.6 | 49.3 | 0 | 15.789 | 0.113 | pass |
| 3 to 1 | 1 | 0 | 49.7 | 49.3 | 0 | 16.039 | 0.113 | pass |
| 3 to 1 | 1 | 300 | 49.7 | 49.3 | 0 | 16.039 | 0.113 | pass |
| 3 to 1 | 2 | 0 | 49.7 | 49.3 | 0 | 15.539 | 0.113 | pass |
| 3 to 1 | 2 | 300 | 49.7 | 49.3 | 0 | 15.539 | 0.113 | pass |
| 3 to 2 | 0 | 0 | 49.6 | 49.1 | 0 | 15.841 | 0.245 | pass |
| 3 to 2 | 0 | 300 | 49.6 | 49.1 | 0 | 15.841 | 0.245 | pass |
| 3 to 2 | 1 | 0 | 49.7 | 49.1 | 0 | 16.091 | 0.245 | pass |
| 3 to 2 | 1 | 300 | 49.7 | 49.1 | 0 | 16.091 | 0.245 | pass |
| 3 to 2 | 2 | 0 | 49.7 | 49.1 | 0 | 15.591 | 0.245 | pass |
| 3 to 2 | 2 | 300 | 49.7 | 49.1 | 0 | 15.591 | 0.245 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 50.0 | 0.001 | 50.0 | 0 | pass |
| divide by 1 | 1 | 50.0 | 0.001 | 50.0 | 0 | pass |
| divide by 1 | 2 | 50.1 | 0.001 | 50.0 | 0 | pass |
| divide by 2 | 0 | 50.1 | 0.002 | 49.7 | 0 | pass |
| divide by 2 | 1 | 50.1 | 0.001 | 49.7 | 0 | pass |
| divide by 2 | 2 | 50.1 | 0.002 | 49.7 | 0 | pass |
| divide by 3 | 0 | 49.6 | 0.002 | 49.7 | 0 | pass |
| divide by 3 | 1 | 49.7 | 0.002 | 49.7 | 0 | pass |
| divide by 3 | 2 | 49.7 | 0.002 | 49.7 | 0 | pass |

## ss

Run in `build/mode-changes/ss/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 fb94d7ef3c2e, work tree on commit 36182db). The tank gave 0.5052 V a side on 0.5609 V at code 1111, driven at 0.5291 V from the source. Trim started at 0.9452 V in divide by 1, 0.9185 V in divide by 2, 0.8774 V in divide by 3. The 45 runs took 1070 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 0 | 47.5 | 50.5 | 1 | 16.493 | 0.249 | fails: 1 runt pulses under 50 ps |
| 1 to 2 | 0 | 300 | 47.5 | 50.5 | 1 | 16.493 | 0.249 | fails: 1 runt pulses under 50 ps |
| 1 to 2 | 1 | 0 | 47.7 | 50.5 | 1 | 16.493 | 0.249 | fails: 1 runt pulses under 50 ps |
| 1 to 2 | 1 | 300 | 47.7 | 50.5 | 1 | 16.493 | 0.249 | fails: 1 runt pulses under 50 ps |
| 1 to 2 | 2 | 0 | 47.9 | 50.5 | 1 | 16.493 | 0.249 | fails: 1 runt pulses under 50 ps |
| 1 to 2 | 2 | 300 | 47.9 | 50.5 | 1 | 16.493 | 0.249 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 0 | 0 | 47.5 | 50.8 | 1 | 16.800 | 0.379 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 0 | 300 | 47.5 | 50.8 | 1 | 16.800 | 0.379 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 1 | 0 | 47.7 | 50.8 | 1 | 16.800 | 0.379 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 1 | 300 | 47.7 | 50.8 | 1 | 16.800 | 0.379 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 2 | 0 | 47.9 | 50.8 | 1 | 16.800 | 0.379 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 2 | 300 | 47.9 | 50.8 | 1 | 16.800 | 0.379 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 0 | 49.8 | 47.5 | 0 | 16.141 | 0.106 | pass |
| 2 to 1 | 0 | 300 | 49.8 | 47.5 | 0 | 16.141 | 0.106 | pass |
| 2 to 1 | 1 | 0 | 49.8 | 47.5 | 0 | 16.391 | 0.106 | pass |
| 2 to 1 | 1 | 300 | 49.8 | 47.5 | 0 | 16.391 | 0.106 | pass |
| 2 to 1 | 2 | 0 | 49.8 | 47.5 | 0 | 16.141 | 0.106 | pass |
| 2 to 1 | 2 | 300 | 49.8 | 47.5 | 0 | 16.141 | 0.106 | pass |
| 2 to 3 | 0 | 0 | 49.8 | 50.4 | 0 | 16.310 | 0.377 | pass |
| 2 to 3 | 0 | 300 | 49.8 | 50.4 | 0 | 16.310 | 0.377 | pass |
| 2 to 3 | 1 | 0 | 49.8 | 50.4 | 0 | 16.560 | 0.377 | pass |
| 2 to 3 | 1 | 300 | 49.8 | 50.4 | 0 | 16.560 | 0.377 | pass |
| 2 to 3 | 2 | 0 | 49.8 | 50.4 | 0 | 16.310 | 0.377 | pass |
| 2 to 3 | 2 | 300 | 49.8 | 50.4 | 0 | 16.310 | 0.377 | pass |
| 3 to 1 | 0 | 0 | 49.8 | fails | 1 | 16.205 | 0.104 | fails: divide by 1 new: stopped: no full-swing rise from 23.100 to 25.385 ns, where the output never rose past 1.54 V (-0.04 to 1.10 V); 1 runt pulses under 50 ps |
| 3 to 1 | 0 | 300 | 49.8 | fails | 1 | 16.205 | 0.104 | fails: divide by 1 new: stopped: no full-swing rise from 23.100 to 25.385 ns, where the output never rose past 1.54 V (-0.04 to 1.10 V); 1 runt pulses under 50 ps |
| 3 to 1 | 1 | 0 | 49.8 | fails | 1 | 16.454 | 0.104 | fails: divide by 1 new: stopped: no full-swing rise from 23.350 to 25.635 ns, where the output never rose past 1.54 V (-0.04 to 1.10 V); 1 runt pulses under 50 ps |
| 3 to 1 | 1 | 300 | 49.8 | fails | 1 | 16.454 | 0.104 | fails: divide by 1 new: stopped: no full-swing rise from 23.350 to 25.635 ns, where the output never rose past 1.54 V (-0.04 to 1.10 V); 1 runt pulses under 50 ps |
| 3 to 1 | 2 | 0 | 49.8 | fails | 1 | 15.954 | 0.104 | fails: divide by 1 new: stopped: no full-swing rise from 23.600 to 25.885 ns, where the output never rose past 1.54 V (-0.04 to 1.10 V); 1 runt pulses under 50 ps |
| 3 to 1 | 2 | 300 | 49.8 | fails | 1 | 15.954 | 0.104 | fails: divide by 1 new: stopped: no full-swing rise from 23.600 to 25.885 ns, where the output never rose past 1.54 V (-0.04 to 1.10 V); 1 runt pulses under 50 ps |
| 3 to 2 | 0 | 0 | 49.8 | 49.1 | 0 | 15.821 | 0.242 | pass |
| 3 to 2 | 0 | 300 | 49.8 | 49.1 | 0 | 15.821 | 0.242 | pass |
| 3 to 2 | 1 | 0 | 49.8 | 49.1 | 0 | 16.070 | 0.242 | pass |
| 3 to 2 | 1 | 300 | 49.8 | 49.1 | 0 | 16.070 | 0.242 | pass |
| 3 to 2 | 2 | 0 | 49.8 | 49.1 | 0 | 15.571 | 0.242 | pass |
| 3 to 2 | 2 | 300 | 49.8 | 49.1 | 0 | 15.571 | 0.242 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 47.5 | 0.002 | 46.1 | 2 | fails: 2 runts under 50 ps or short of a rail |
| divide by 1 | 1 | 47.7 | 0.002 | 46.1 | 2 | fails: 2 runts under 50 ps or short of a rail |
| divide by 1 | 2 | 47.9 | 0.003 | 46.1 | 2 | fails: 2 runts under 50 ps or short of a rail |
| divide by 2 | 0 | 49.8 | 0.002 | 49.3 | 0 | pass |
| divide by 2 | 1 | 49.8 | 0.002 | 49.3 | 0 | pass |
| divide by 2 | 2 | 49.8 | 0.003 | 49.3 | 0 | pass |
| divide by 3 | 0 | 49.8 | 0.003 | 49.7 | 0 | pass |
| divide by 3 | 1 | 49.8 | 0.003 | 49.7 | 0 | pass |
| divide by 3 | 2 | 49.8 | 0.003 | 49.7 | 0 | pass |
