# Mode changes

Written by `make mode-changes CORNER=...` (`benches/outdiv.py --mode-changes`), one section a corner. Each run resets the stage into the first mode with `dcc` out of reset and trim at that mode's rest, which the corner's `outdiv` bench run found. A change moves the mode bits 150 ps before `load` rises, the rising bit 0 or 300 ps after the falling one, and holds `load` for 16 ns. The strobe is placed at each of the three divide-by-3 phases, a clock cycle apart. A reset takes `rstb` of the stage and of `dcc` low for 3 ns with the oscillator running, at each of the same three phases, and `y` must stay under 10% of the supply from 1 ns after `rstb` falls until it rises. Only edges that cross 10% and 90% of the supply count. A runt is a whole pulse shorter than 40% of the faster mode's half period, or a pulse that crosses half the supply and misses the far threshold. The gap is the longest low pulse, and the first high is the pulse after it. The duties before and after are read from the reset's release or the fall of `load`, over at least two and three whole cycles, with no rise skipped, and the first rise may come up to 2.5 ns after `rstb` or 2 ns after `load`.

## tt

Run in `build/mode-changes/tt/changes` at tt, 1.8 V and 27 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 ccb15115840f, work tree on commit 7a41830). The tank gave 0.5455 V a side on 0.5603 V at code 1111, driven at 0.5830 V from the source. Trim started at 0.8732 V in divide by 1, 0.9747 V in divide by 2, 0.8846 V in divide by 3. The 45 runs took 880 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 0 | 50.0 | 48.7 | 0 | 16.433 | 0.243 | pass |
| 1 to 2 | 0 | 300 | 50.0 | 48.7 | 0 | 16.433 | 0.243 | pass |
| 1 to 2 | 1 | 0 | 50.0 | 48.7 | 0 | 16.433 | 0.243 | pass |
| 1 to 2 | 1 | 300 | 50.0 | 48.7 | 0 | 16.433 | 0.243 | pass |
| 1 to 2 | 2 | 0 | 50.1 | 48.7 | 0 | 16.433 | 0.243 | pass |
| 1 to 2 | 2 | 300 | 50.1 | 48.7 | 0 | 16.433 | 0.243 | pass |
| 1 to 3 | 0 | 0 | 50.0 | 49.6 | 0 | 16.720 | 0.371 | pass |
| 1 to 3 | 0 | 300 | 50.0 | 49.6 | 0 | 16.720 | 0.371 | pass |
| 1 to 3 | 1 | 0 | 50.0 | 49.6 | 0 | 16.720 | 0.371 | pass |
| 1 to 3 | 1 | 300 | 50.0 | 49.6 | 0 | 16.720 | 0.371 | pass |
| 1 to 3 | 2 | 0 | 50.1 | 49.6 | 0 | 16.720 | 0.371 | pass |
| 1 to 3 | 2 | 300 | 50.1 | 49.6 | 0 | 16.720 | 0.371 | pass |
| 2 to 1 | 0 | 0 | 50.1 | 54.8 | 0 | 16.201 | 0.118 | pass |
| 2 to 1 | 0 | 300 | 50.1 | 54.8 | 0 | 16.201 | 0.118 | pass |
| 2 to 1 | 1 | 0 | 50.1 | 54.8 | 0 | 16.451 | 0.118 | pass |
| 2 to 1 | 1 | 300 | 50.1 | 54.8 | 0 | 16.451 | 0.118 | pass |
| 2 to 1 | 2 | 0 | 50.1 | 54.8 | 0 | 16.201 | 0.118 | pass |
| 2 to 1 | 2 | 300 | 50.1 | 54.8 | 0 | 16.201 | 0.118 | pass |
| 2 to 3 | 0 | 0 | 50.1 | 50.5 | 0 | 16.287 | 0.378 | pass |
| 2 to 3 | 0 | 300 | 50.1 | 50.5 | 0 | 16.287 | 0.378 | pass |
| 2 to 3 | 1 | 0 | 50.1 | 50.5 | 0 | 16.537 | 0.378 | pass |
| 2 to 3 | 1 | 300 | 50.1 | 50.5 | 0 | 16.537 | 0.378 | pass |
| 2 to 3 | 2 | 0 | 50.1 | 50.5 | 0 | 16.287 | 0.378 | pass |
| 2 to 3 | 2 | 300 | 50.1 | 50.5 | 0 | 16.287 | 0.378 | pass |
| 3 to 1 | 0 | 0 | 49.6 | 51.0 | 0 | 16.041 | 0.110 | pass |
| 3 to 1 | 0 | 300 | 49.6 | 51.0 | 0 | 16.041 | 0.110 | pass |
| 3 to 1 | 1 | 0 | 49.6 | 51.0 | 0 | 16.292 | 0.110 | pass |
| 3 to 1 | 1 | 300 | 49.6 | 51.0 | 0 | 16.292 | 0.110 | pass |
| 3 to 1 | 2 | 0 | 49.6 | 51.0 | 0 | 15.791 | 0.110 | pass |
| 3 to 1 | 2 | 300 | 49.6 | 51.0 | 0 | 15.791 | 0.110 | pass |
| 3 to 2 | 0 | 0 | 49.6 | 48.9 | 0 | 15.841 | 0.243 | pass |
| 3 to 2 | 0 | 300 | 49.6 | 48.9 | 0 | 15.841 | 0.243 | pass |
| 3 to 2 | 1 | 0 | 49.6 | 48.9 | 0 | 16.091 | 0.243 | pass |
| 3 to 2 | 1 | 300 | 49.6 | 48.9 | 0 | 16.091 | 0.243 | pass |
| 3 to 2 | 2 | 0 | 49.6 | 48.9 | 0 | 15.591 | 0.243 | pass |
| 3 to 2 | 2 | 300 | 49.6 | 48.9 | 0 | 15.591 | 0.243 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 50.0 | 1.832 | 50.8 | 0 | fails: y reaches 1.83 V during the reset, over 0.18 V |
| divide by 1 | 1 | 50.0 | 1.832 | 50.8 | 0 | fails: y reaches 1.83 V during the reset, over 0.18 V |
| divide by 1 | 2 | 50.1 | 1.832 | 50.8 | 0 | fails: y reaches 1.83 V during the reset, over 0.18 V |
| divide by 2 | 0 | 50.1 | 1.876 | 49.8 | 0 | fails: y reaches 1.88 V during the reset, over 0.18 V |
| divide by 2 | 1 | 50.1 | 1.876 | 49.8 | 0 | fails: y reaches 1.88 V during the reset, over 0.18 V |
| divide by 2 | 2 | 50.1 | 1.876 | 49.8 | 0 | fails: y reaches 1.88 V during the reset, over 0.18 V |
| divide by 3 | 0 | 49.6 | 1.875 | 49.7 | 0 | fails: y reaches 1.87 V during the reset, over 0.18 V |
| divide by 3 | 1 | 49.6 | 1.874 | 49.7 | 0 | fails: y reaches 1.87 V during the reset, over 0.18 V |
| divide by 3 | 2 | 49.6 | 1.875 | 49.7 | 0 | fails: y reaches 1.88 V during the reset, over 0.18 V |

## ss

Run in `build/mode-changes/ss/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 ccb15115840f, work tree on commit 7a41830). The tank gave 0.5052 V a side on 0.5609 V at code 1111, driven at 0.5291 V from the source. Trim started at 0.8963 V in divide by 1, 0.9290 V in divide by 2, 0.8868 V in divide by 3. The 45 runs took 790 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 0 | fails | 49.3 | 1 | 16.744 | 0.242 | fails: divide by 1 old: stopped: no full-swing rise from 1.000 to 4.130 ns, where the output never rose past 1.54 V (-0.04 to 0.83 V); 1 runt pulses under 50 ps |
| 1 to 2 | 0 | 300 | fails | 49.3 | 1 | 16.744 | 0.242 | fails: divide by 1 old: stopped: no full-swing rise from 1.000 to 4.130 ns, where the output never rose past 1.54 V (-0.04 to 0.83 V); 1 runt pulses under 50 ps |
| 1 to 2 | 1 | 0 | fails | 49.3 | 1 | 16.744 | 0.242 | fails: divide by 1 old: stopped: no full-swing rise from 1.000 to 4.130 ns, where the output never rose past 1.54 V (-0.04 to 0.83 V); 1 runt pulses under 50 ps |
| 1 to 2 | 1 | 300 | fails | 49.3 | 1 | 16.744 | 0.242 | fails: divide by 1 old: stopped: no full-swing rise from 1.000 to 4.130 ns, where the output never rose past 1.54 V (-0.04 to 0.83 V); 1 runt pulses under 50 ps |
| 1 to 2 | 2 | 0 | fails | 49.3 | 1 | 16.744 | 0.242 | fails: divide by 1 old: stopped: no full-swing rise from 1.000 to 4.130 ns, where the output never rose past 1.54 V (-0.04 to 0.83 V); 1 runt pulses under 50 ps |
| 1 to 2 | 2 | 300 | fails | 49.3 | 1 | 16.744 | 0.242 | fails: divide by 1 old: stopped: no full-swing rise from 1.000 to 4.130 ns, where the output never rose past 1.54 V (-0.04 to 0.83 V); 1 runt pulses under 50 ps |
| 1 to 3 | 0 | 0 | fails | 50.1 | 1 | 16.800 | 0.374 | fails: divide by 1 old: stopped: no full-swing rise from 1.000 to 4.130 ns, where the output never rose past 1.54 V (-0.04 to 0.83 V); 1 runt pulses under 50 ps |
| 1 to 3 | 0 | 300 | fails | 50.1 | 1 | 16.800 | 0.374 | fails: divide by 1 old: stopped: no full-swing rise from 1.000 to 4.130 ns, where the output never rose past 1.54 V (-0.04 to 0.83 V); 1 runt pulses under 50 ps |
| 1 to 3 | 1 | 0 | fails | 50.1 | 1 | 16.800 | 0.374 | fails: divide by 1 old: stopped: no full-swing rise from 1.000 to 4.130 ns, where the output never rose past 1.54 V (-0.04 to 0.83 V); 1 runt pulses under 50 ps |
| 1 to 3 | 1 | 300 | fails | 50.1 | 1 | 16.800 | 0.374 | fails: divide by 1 old: stopped: no full-swing rise from 1.000 to 4.130 ns, where the output never rose past 1.54 V (-0.04 to 0.83 V); 1 runt pulses under 50 ps |
| 1 to 3 | 2 | 0 | fails | 50.1 | 1 | 16.800 | 0.374 | fails: divide by 1 old: stopped: no full-swing rise from 1.000 to 4.130 ns, where the output never rose past 1.54 V (-0.04 to 0.83 V); 1 runt pulses under 50 ps |
| 1 to 3 | 2 | 300 | fails | 50.1 | 1 | 16.800 | 0.374 | fails: divide by 1 old: stopped: no full-swing rise from 1.000 to 4.130 ns, where the output never rose past 1.54 V (-0.04 to 0.83 V); 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 0 | 49.8 | fails | 1 | 16.636 | 0.122 | fails: divide by 1 new: stopped: no full-swing rise from 23.100 to 25.628 ns, where the output never rose past 1.54 V (-0.04 to 0.44 V); 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 300 | 49.8 | fails | 1 | 16.636 | 0.122 | fails: divide by 1 new: stopped: no full-swing rise from 23.100 to 25.628 ns, where the output never rose past 1.54 V (-0.04 to 0.44 V); 1 runt pulses under 50 ps |
| 2 to 1 | 1 | 0 | 49.8 | fails | 1 | 16.886 | 0.122 | fails: divide by 1 new: stopped: no full-swing rise from 23.350 to 25.878 ns, where the output never rose past 1.54 V (-0.04 to 0.44 V); 1 runt pulses under 50 ps |
| 2 to 1 | 1 | 300 | 49.8 | fails | 1 | 16.886 | 0.122 | fails: divide by 1 new: stopped: no full-swing rise from 23.350 to 25.878 ns, where the output never rose past 1.54 V (-0.04 to 0.44 V); 1 runt pulses under 50 ps |
| 2 to 1 | 2 | 0 | 49.9 | fails | 1 | 16.636 | 0.122 | fails: divide by 1 new: stopped: no full-swing rise from 23.600 to 26.128 ns, where the output never rose past 1.54 V (-0.04 to 0.44 V); 1 runt pulses under 50 ps |
| 2 to 1 | 2 | 300 | 49.9 | fails | 1 | 16.636 | 0.122 | fails: divide by 1 new: stopped: no full-swing rise from 23.600 to 26.128 ns, where the output never rose past 1.54 V (-0.04 to 0.44 V); 1 runt pulses under 50 ps |
| 2 to 3 | 0 | 0 | 49.8 | 50.5 | 0 | 16.309 | 0.377 | pass |
| 2 to 3 | 0 | 300 | 49.8 | 50.5 | 0 | 16.309 | 0.377 | pass |
| 2 to 3 | 1 | 0 | 49.8 | 50.5 | 0 | 16.560 | 0.377 | pass |
| 2 to 3 | 1 | 300 | 49.8 | 50.5 | 0 | 16.560 | 0.377 | pass |
| 2 to 3 | 2 | 0 | 49.9 | 50.5 | 0 | 16.309 | 0.377 | pass |
| 2 to 3 | 2 | 300 | 49.9 | 50.5 | 0 | 16.309 | 0.377 | pass |
| 3 to 1 | 0 | 0 | 49.9 | fails | 1 | 16.455 | 0.111 | fails: divide by 1 new: stopped: no full-swing rise from 23.100 to 25.632 ns, where the output never rose past 1.54 V (-0.04 to 0.45 V); 1 runt pulses under 50 ps |
| 3 to 1 | 0 | 300 | 49.9 | fails | 1 | 16.455 | 0.111 | fails: divide by 1 new: stopped: no full-swing rise from 23.100 to 25.632 ns, where the output never rose past 1.54 V (-0.04 to 0.45 V); 1 runt pulses under 50 ps |
| 3 to 1 | 1 | 0 | 49.9 | fails | 1 | 16.705 | 0.111 | fails: divide by 1 new: stopped: no full-swing rise from 23.350 to 25.882 ns, where the output never rose past 1.54 V (-0.04 to 0.45 V); 1 runt pulses under 50 ps |
| 3 to 1 | 1 | 300 | 49.9 | fails | 1 | 16.705 | 0.111 | fails: divide by 1 new: stopped: no full-swing rise from 23.350 to 25.882 ns, where the output never rose past 1.54 V (-0.04 to 0.45 V); 1 runt pulses under 50 ps |
| 3 to 1 | 2 | 0 | 49.9 | fails | 1 | 16.205 | 0.111 | fails: divide by 1 new: stopped: no full-swing rise from 23.600 to 26.132 ns, where the output never rose past 1.54 V (-0.04 to 0.45 V); 1 runt pulses under 50 ps |
| 3 to 1 | 2 | 300 | 49.9 | fails | 1 | 16.205 | 0.111 | fails: divide by 1 new: stopped: no full-swing rise from 23.600 to 26.132 ns, where the output never rose past 1.54 V (-0.04 to 0.45 V); 1 runt pulses under 50 ps |
| 3 to 2 | 0 | 0 | 49.9 | 49.0 | 0 | 16.072 | 0.240 | pass |
| 3 to 2 | 0 | 300 | 49.9 | 49.0 | 0 | 16.072 | 0.240 | pass |
| 3 to 2 | 1 | 0 | 49.9 | 49.0 | 0 | 16.321 | 0.240 | pass |
| 3 to 2 | 1 | 300 | 49.9 | 49.0 | 0 | 16.321 | 0.240 | pass |
| 3 to 2 | 2 | 0 | 49.9 | 49.0 | 0 | 15.821 | 0.240 | pass |
| 3 to 2 | 2 | 300 | 49.9 | 49.0 | 0 | 15.821 | 0.240 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | fails | 1.784 | fails | 2 | fails: divide by 1 before the reset: stopped: no full-swing rise from 1.000 to 4.130 ns, where the output never rose past 1.54 V (-0.04 to 0.83 V); divide by 1 after the reset: stopped: no full-swing rise from 10.100 to 12.884 ns, where the output stayed low (-0.04 to 0.01 V); y reaches 1.78 V during the reset, over 0.17 V; 2 runts under 50 ps or short of a rail |
| divide by 1 | 1 | fails | 1.784 | fails | 2 | fails: divide by 1 before the reset: stopped: no full-swing rise from 1.000 to 4.130 ns, where the output never rose past 1.54 V (-0.04 to 0.83 V); divide by 1 after the reset: stopped: no full-swing rise from 10.350 to 13.134 ns, where the output stayed low (-0.04 to 0.01 V); y reaches 1.78 V during the reset, over 0.17 V; 2 runts under 50 ps or short of a rail |
| divide by 1 | 2 | fails | 1.783 | fails | 2 | fails: divide by 1 before the reset: stopped: no full-swing rise from 1.000 to 4.130 ns, where the output never rose past 1.54 V (-0.04 to 0.83 V); divide by 1 after the reset: stopped: no full-swing rise from 10.600 to 13.384 ns, where the output stayed low (-0.04 to 0.01 V); y reaches 1.78 V during the reset, over 0.17 V; 2 runts under 50 ps or short of a rail |
| divide by 2 | 0 | 49.8 | 1.784 | 49.5 | 0 | fails: y reaches 1.78 V during the reset, over 0.17 V |
| divide by 2 | 1 | 49.8 | 1.783 | 49.5 | 0 | fails: y reaches 1.78 V during the reset, over 0.17 V |
| divide by 2 | 2 | 49.9 | 1.782 | 49.5 | 0 | fails: y reaches 1.78 V during the reset, over 0.17 V |
| divide by 3 | 0 | 49.9 | 1.783 | 49.8 | 0 | fails: y reaches 1.78 V during the reset, over 0.17 V |
| divide by 3 | 1 | 49.9 | 1.784 | 49.8 | 0 | fails: y reaches 1.78 V during the reset, over 0.17 V |
| divide by 3 | 2 | 49.9 | 1.783 | 49.8 | 0 | fails: y reaches 1.78 V during the reset, over 0.17 V |
