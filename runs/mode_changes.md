# Mode changes

Written by `make mode-changes CORNER=... TEMP=... VDD=...` and `make mode-changes-samples CORNER=...` (`benches/outdiv.py --mode-changes`), one section a corner, crossing or mismatch sample. Each run resets the stage into the first mode with `dcc` out of reset, `trim` at that mode's rest and each mode's capacitor at its own rest, which that corner's or sample's `outdiv` bench run found, so every change starts from the old mode's rest into a mode visited before. A change moves the mode bits 150 ps before `load` rises, the rising bit 0 or 300 ps after the falling one, and holds `load` for 16 ns. The strobe is placed at each of the three divide-by-3 phases, a clock cycle apart; a mismatch sample runs the first phase with 300 ps of skew only, and one reset in each mode. A reset takes `rstb` of the stage and of `dcc` low for 8 ns with the oscillator running, at each of the same three phases, and `y` must stay under 10% of the supply from 2.5 ns after `rstb` falls until it rises. Only edges that cross 10% and 90% of the supply count. A runt is a whole pulse shorter than 40% of the faster mode's half period, or a pulse that crosses half the supply and misses the far threshold. The gap is the longest low pulse, and the first high is the pulse after it. The duties before and after are read from the reset's release or the fall of `load`, over at least two and three whole cycles, with no rise skipped, and the first rise may come up to 2.5 ns after `rstb` or 2 ns after `load`.

## tt

Run in `build/mode-changes/tt_27/changes` at tt, 1.8 V and 27 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 cd8ebf11441d, work tree on commit 9eb5e4e). The tank gave 0.5455 V a side on 0.5603 V at code 1111, driven at 0.5830 V from the source. Trim started at 0.9177 V in divide by 1, 0.8988 V in divide by 2, 0.9086 V in divide by 3. The 45 runs took 1579 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 0 | 50.1 | 50.8 | 0 | 16.182 | 0.253 | pass |
| 1 to 2 | 0 | 300 | 50.1 | 50.8 | 0 | 16.182 | 0.253 | pass |
| 1 to 2 | 1 | 0 | 50.1 | 50.8 | 0 | 16.182 | 0.253 | pass |
| 1 to 2 | 1 | 300 | 50.1 | 50.8 | 0 | 16.182 | 0.253 | pass |
| 1 to 2 | 2 | 0 | 50.2 | 50.8 | 0 | 16.182 | 0.253 | pass |
| 1 to 2 | 2 | 300 | 50.2 | 50.8 | 0 | 16.182 | 0.253 | pass |
| 1 to 3 | 0 | 0 | 50.1 | 49.9 | 0 | 16.472 | 0.374 | pass |
| 1 to 3 | 0 | 300 | 50.1 | 49.9 | 0 | 16.472 | 0.374 | pass |
| 1 to 3 | 1 | 0 | 50.1 | 49.9 | 0 | 16.472 | 0.374 | pass |
| 1 to 3 | 1 | 300 | 50.1 | 49.9 | 0 | 16.472 | 0.374 | pass |
| 1 to 3 | 2 | 0 | 50.2 | 49.9 | 0 | 16.472 | 0.374 | pass |
| 1 to 3 | 2 | 300 | 50.2 | 49.9 | 0 | 16.472 | 0.374 | pass |
| 2 to 1 | 0 | 0 | 50.7 | 50.7 | 0 | 15.948 | 0.116 | pass |
| 2 to 1 | 0 | 300 | 50.7 | 50.7 | 0 | 15.948 | 0.116 | pass |
| 2 to 1 | 1 | 0 | 50.7 | 50.7 | 0 | 16.198 | 0.116 | pass |
| 2 to 1 | 1 | 300 | 50.7 | 50.7 | 0 | 16.198 | 0.116 | pass |
| 2 to 1 | 2 | 0 | 50.7 | 50.7 | 0 | 15.948 | 0.116 | pass |
| 2 to 1 | 2 | 300 | 50.7 | 50.7 | 0 | 15.948 | 0.116 | pass |
| 2 to 3 | 0 | 0 | 50.7 | 49.9 | 0 | 16.287 | 0.374 | pass |
| 2 to 3 | 0 | 300 | 50.7 | 49.9 | 0 | 16.287 | 0.374 | pass |
| 2 to 3 | 1 | 0 | 50.7 | 49.9 | 0 | 16.537 | 0.374 | pass |
| 2 to 3 | 1 | 300 | 50.7 | 49.9 | 0 | 16.537 | 0.374 | pass |
| 2 to 3 | 2 | 0 | 50.7 | 49.9 | 0 | 16.287 | 0.374 | pass |
| 2 to 3 | 2 | 300 | 50.7 | 49.9 | 0 | 16.287 | 0.374 | pass |
| 3 to 1 | 0 | 0 | 49.9 | 50.8 | 0 | 15.787 | 0.116 | pass |
| 3 to 1 | 0 | 300 | 49.9 | 50.8 | 0 | 15.787 | 0.116 | pass |
| 3 to 1 | 1 | 0 | 49.9 | 50.8 | 0 | 16.037 | 0.116 | pass |
| 3 to 1 | 1 | 300 | 49.9 | 50.8 | 0 | 16.037 | 0.116 | pass |
| 3 to 1 | 2 | 0 | 49.9 | 50.7 | 0 | 15.537 | 0.116 | pass |
| 3 to 1 | 2 | 300 | 49.9 | 50.7 | 0 | 15.537 | 0.116 | pass |
| 3 to 2 | 0 | 0 | 49.9 | 50.8 | 0 | 15.836 | 0.253 | pass |
| 3 to 2 | 0 | 300 | 49.9 | 50.8 | 0 | 15.836 | 0.253 | pass |
| 3 to 2 | 1 | 0 | 49.9 | 50.8 | 0 | 16.086 | 0.253 | pass |
| 3 to 2 | 1 | 300 | 49.9 | 50.8 | 0 | 16.086 | 0.253 | pass |
| 3 to 2 | 2 | 0 | 49.9 | 50.8 | 0 | 15.586 | 0.252 | pass |
| 3 to 2 | 2 | 300 | 49.9 | 50.8 | 0 | 15.586 | 0.252 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 50.1 | 0.001 | 50.7 | 0 | pass |
| divide by 1 | 1 | 50.1 | 0.001 | 50.7 | 0 | pass |
| divide by 1 | 2 | 50.2 | 0.001 | 50.7 | 0 | pass |
| divide by 2 | 0 | 50.7 | 0.002 | 51.0 | 0 | pass |
| divide by 2 | 1 | 50.7 | 0.001 | 51.0 | 0 | pass |
| divide by 2 | 2 | 50.7 | 0.002 | 51.0 | 0 | pass |
| divide by 3 | 0 | 49.9 | 0.002 | 50.0 | 0 | pass |
| divide by 3 | 1 | 49.9 | 0.002 | 50.0 | 0 | pass |
| divide by 3 | 2 | 49.9 | 0.002 | 50.0 | 0 | pass |

## ss

Run in `build/mode-changes/ss_125/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 cd8ebf11441d, work tree on commit 9eb5e4e). The tank gave 0.5052 V a side on 0.5609 V at code 1111, driven at 0.5291 V from the source. Trim started at 0.9405 V in divide by 1, 0.8034 V in divide by 2, 0.8818 V in divide by 3. The 45 runs took 1467 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 0 | 48.0 | 49.5 | 2 | 16.501 | 0.244 | fails: 2 runt pulses under 50 ps |
| 1 to 2 | 0 | 300 | 48.0 | 49.5 | 2 | 16.501 | 0.244 | fails: 2 runt pulses under 50 ps |
| 1 to 2 | 1 | 0 | 48.1 | 49.5 | 2 | 16.501 | 0.244 | fails: 2 runt pulses under 50 ps |
| 1 to 2 | 1 | 300 | 48.1 | 49.5 | 2 | 16.501 | 0.244 | fails: 2 runt pulses under 50 ps |
| 1 to 2 | 2 | 0 | 48.3 | 49.5 | 2 | 16.501 | 0.244 | fails: 2 runt pulses under 50 ps |
| 1 to 2 | 2 | 300 | 48.3 | 49.5 | 2 | 16.501 | 0.244 | fails: 2 runt pulses under 50 ps |
| 1 to 3 | 0 | 0 | 48.0 | 50.1 | 1 | 16.560 | 0.374 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 0 | 300 | 48.0 | 50.1 | 1 | 16.560 | 0.374 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 1 | 0 | 48.1 | 50.1 | 1 | 16.560 | 0.374 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 1 | 300 | 48.1 | 50.1 | 1 | 16.560 | 0.374 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 2 | 0 | 48.3 | 50.1 | 1 | 16.560 | 0.374 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 2 | 300 | 48.3 | 50.1 | 1 | 16.560 | 0.374 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 0 | 49.1 | 50.0 | 1 | 16.132 | 0.117 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 300 | 49.1 | 50.0 | 1 | 16.132 | 0.117 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 1 | 0 | 49.1 | 50.1 | 1 | 16.383 | 0.117 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 1 | 300 | 49.1 | 50.1 | 1 | 16.383 | 0.117 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 2 | 0 | 49.2 | 50.0 | 1 | 16.132 | 0.117 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 2 | 300 | 49.2 | 50.0 | 1 | 16.132 | 0.117 | fails: 1 runt pulses under 50 ps |
| 2 to 3 | 0 | 0 | 49.1 | 50.0 | 0 | 16.311 | 0.373 | pass |
| 2 to 3 | 0 | 300 | 49.1 | 50.0 | 0 | 16.311 | 0.373 | pass |
| 2 to 3 | 1 | 0 | 49.1 | 50.0 | 0 | 16.561 | 0.373 | pass |
| 2 to 3 | 1 | 300 | 49.1 | 50.0 | 0 | 16.561 | 0.373 | pass |
| 2 to 3 | 2 | 0 | 49.2 | 50.0 | 0 | 16.311 | 0.373 | pass |
| 2 to 3 | 2 | 300 | 49.2 | 50.0 | 0 | 16.311 | 0.373 | pass |
| 3 to 1 | 0 | 0 | 49.9 | 50.5 | 1 | 15.948 | 0.118 | fails: 1 runt pulses under 50 ps |
| 3 to 1 | 0 | 300 | 49.9 | 50.5 | 1 | 15.948 | 0.118 | fails: 1 runt pulses under 50 ps |
| 3 to 1 | 1 | 0 | 49.9 | 50.5 | 1 | 16.198 | 0.119 | fails: 1 runt pulses under 50 ps |
| 3 to 1 | 1 | 300 | 49.9 | 50.5 | 1 | 16.198 | 0.119 | fails: 1 runt pulses under 50 ps |
| 3 to 1 | 2 | 0 | 49.9 | 50.5 | 1 | 15.698 | 0.118 | fails: 1 runt pulses under 50 ps |
| 3 to 1 | 2 | 300 | 49.9 | 50.5 | 1 | 15.698 | 0.118 | fails: 1 runt pulses under 50 ps |
| 3 to 2 | 0 | 0 | 49.9 | 49.4 | 0 | 15.823 | 0.243 | pass |
| 3 to 2 | 0 | 300 | 49.9 | 49.4 | 0 | 15.823 | 0.243 | pass |
| 3 to 2 | 1 | 0 | 49.9 | 49.4 | 0 | 16.072 | 0.243 | pass |
| 3 to 2 | 1 | 300 | 49.9 | 49.4 | 0 | 16.072 | 0.243 | pass |
| 3 to 2 | 2 | 0 | 49.9 | 49.4 | 0 | 15.572 | 0.243 | pass |
| 3 to 2 | 2 | 300 | 49.9 | 49.4 | 0 | 15.572 | 0.243 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 48.0 | 0.002 | 44.9 | 2 | fails: 2 runts under 50 ps or short of a rail |
| divide by 1 | 1 | 48.1 | 0.002 | 44.9 | 2 | fails: 2 runts under 50 ps or short of a rail |
| divide by 1 | 2 | 48.3 | 0.003 | 44.9 | 2 | fails: 2 runts under 50 ps or short of a rail |
| divide by 2 | 0 | 49.1 | 0.003 | 50.8 | 0 | pass |
| divide by 2 | 1 | 49.1 | 0.002 | 50.8 | 0 | pass |
| divide by 2 | 2 | 49.2 | 0.003 | 50.8 | 0 | pass |
| divide by 3 | 0 | 49.9 | 0.003 | 50.0 | 0 | pass |
| divide by 3 | 1 | 49.9 | 0.003 | 50.0 | 0 | pass |
| divide by 3 | 2 | 49.9 | 0.003 | 50.0 | 0 | pass |

## ss at -40 °C

Run in `build/mode-changes/ss_-40/changes` at ss, 1.71 V and -40 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 cd8ebf11441d, work tree on commit 9eb5e4e). The tank gave 0.3932 V a side on 0.5763 V at code 1111, driven at 0.4122 V from the source. Trim started at 1.0042 V in divide by 1, 0.6900 V in divide by 2, 0.4767 V in divide by 3. The 45 runs took 1002 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 0 | 50.4 | 50.1 | 0 | 16.254 | 0.246 | pass |
| 1 to 2 | 0 | 300 | 50.4 | 50.1 | 0 | 16.254 | 0.246 | pass |
| 1 to 2 | 1 | 0 | 50.6 | 50.1 | 0 | 16.254 | 0.246 | pass |
| 1 to 2 | 1 | 300 | 50.6 | 50.1 | 0 | 16.254 | 0.246 | pass |
| 1 to 2 | 2 | 0 | 50.8 | 50.1 | 0 | 16.254 | 0.246 | pass |
| 1 to 2 | 2 | 300 | 50.8 | 50.1 | 0 | 16.254 | 0.246 | pass |
| 1 to 3 | 0 | 0 | 50.4 | 49.6 | 1 | 16.803 | 0.370 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 0 | 300 | 50.4 | 49.6 | 1 | 16.803 | 0.370 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 1 | 0 | 50.6 | 49.6 | 1 | 16.803 | 0.370 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 1 | 300 | 50.6 | 49.6 | 1 | 16.803 | 0.370 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 2 | 0 | 50.8 | 49.6 | 1 | 16.803 | 0.370 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 2 | 300 | 50.8 | 49.6 | 1 | 16.803 | 0.370 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 0 | 49.8 | 52.4 | 1 | 16.137 | 0.122 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 300 | 49.8 | 52.4 | 1 | 16.137 | 0.122 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 1 | 0 | 49.8 | 52.5 | 1 | 16.387 | 0.122 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 1 | 300 | 49.8 | 52.5 | 1 | 16.387 | 0.122 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 2 | 0 | 49.9 | 52.4 | 1 | 16.137 | 0.122 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 2 | 300 | 49.9 | 52.4 | 1 | 16.137 | 0.122 | fails: 1 runt pulses under 50 ps |
| 2 to 3 | 0 | 0 | 49.8 | 49.4 | 0 | 16.309 | 0.369 | pass |
| 2 to 3 | 0 | 300 | 49.8 | 49.4 | 0 | 16.309 | 0.369 | pass |
| 2 to 3 | 1 | 0 | 49.8 | 49.4 | 0 | 16.560 | 0.369 | pass |
| 2 to 3 | 1 | 300 | 49.8 | 49.4 | 0 | 16.560 | 0.369 | pass |
| 2 to 3 | 2 | 0 | 49.9 | 49.4 | 0 | 16.309 | 0.369 | pass |
| 2 to 3 | 2 | 300 | 49.9 | 49.4 | 0 | 16.309 | 0.369 | pass |
| 3 to 1 | 0 | 0 | 49.3 | 51.8 | 1 | 15.959 | 0.120 | fails: 1 runt pulses under 50 ps |
| 3 to 1 | 0 | 300 | 49.3 | 51.8 | 1 | 15.959 | 0.120 | fails: 1 runt pulses under 50 ps |
| 3 to 1 | 1 | 0 | 49.3 | 51.9 | 1 | 16.208 | 0.120 | fails: 1 runt pulses under 50 ps |
| 3 to 1 | 1 | 300 | 49.3 | 51.9 | 1 | 16.208 | 0.120 | fails: 1 runt pulses under 50 ps |
| 3 to 1 | 2 | 0 | 49.3 | 51.8 | 1 | 15.709 | 0.120 | fails: 1 runt pulses under 50 ps |
| 3 to 1 | 2 | 300 | 49.3 | 51.8 | 1 | 15.709 | 0.120 | fails: 1 runt pulses under 50 ps |
| 3 to 2 | 0 | 0 | 49.3 | 49.9 | 0 | 15.825 | 0.245 | pass |
| 3 to 2 | 0 | 300 | 49.3 | 49.9 | 0 | 15.825 | 0.245 | pass |
| 3 to 2 | 1 | 0 | 49.3 | 49.9 | 0 | 16.075 | 0.245 | pass |
| 3 to 2 | 1 | 300 | 49.3 | 49.9 | 0 | 16.075 | 0.245 | pass |
| 3 to 2 | 2 | 0 | 49.3 | 49.9 | 0 | 15.575 | 0.245 | pass |
| 3 to 2 | 2 | 300 | 49.3 | 49.9 | 0 | 15.575 | 0.245 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 50.4 | 0.001 | 44.5 | 1 | fails: 1 runts under 50 ps or short of a rail |
| divide by 1 | 1 | 50.6 | 0.001 | 44.5 | 1 | fails: 1 runts under 50 ps or short of a rail |
| divide by 1 | 2 | 50.8 | 0.001 | 44.5 | 1 | fails: 1 runts under 50 ps or short of a rail |
| divide by 2 | 0 | 49.8 | 0.002 | 50.3 | 0 | pass |
| divide by 2 | 1 | 49.8 | 0.002 | 50.3 | 0 | pass |
| divide by 2 | 2 | 49.9 | 0.002 | 50.3 | 0 | pass |
| divide by 3 | 0 | 49.3 | 0.002 | 50.9 | 0 | pass |
| divide by 3 | 1 | 49.3 | 0.002 | 50.9 | 0 | pass |
| divide by 3 | 2 | 49.3 | 0.001 | 50.9 | 0 | pass |

## ss sample 1

Run in `build/mode-changes/ss_samples/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 cd8ebf11441d, work tree on commit f514fff). The tank gave 0.5311 V a side on 0.5737 V at code 1111, driven at 0.5558 V from the source. Trim started at 0.9540 V in divide by 1, 0.7868 V in divide by 2, 0.8487 V in divide by 3. The 9 runs took 197 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 300 | 47.4 | 49.0 | 2 | 16.505 | 0.241 | fails: 2 runt pulses under 50 ps |
| 1 to 3 | 0 | 300 | 47.4 | 49.6 | 1 | 16.573 | 0.370 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 300 | 48.7 | 49.1 | 0 | 16.137 | 0.109 | pass |
| 2 to 3 | 0 | 300 | 48.7 | 49.4 | 0 | 16.317 | 0.369 | pass |
| 3 to 1 | 0 | 300 | 49.4 | 49.5 | 0 | 15.951 | 0.110 | pass |
| 3 to 2 | 0 | 300 | 49.4 | 48.9 | 0 | 15.823 | 0.240 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 47.4 | 0.002 | fails | 5 | fails: divide by 1 after the reset: stopped: no full-swing rise from 15.100 to 18.386 ns, where the output never rose past 1.54 V (-0.04 to 1.53 V); 5 runts under 50 ps or short of a rail |
| divide by 2 | 0 | 48.7 | 0.003 | 50.5 | 0 | pass |
| divide by 3 | 0 | 49.4 | 0.003 | 49.8 | 0 | pass |

## ss sample 2

Run in `build/mode-changes/ss_samples/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 cd8ebf11441d, work tree on commit f514fff). The tank gave 0.4975 V a side on 0.5579 V at code 1111, driven at 0.5211 V from the source. Trim started at 0.9040 V in divide by 1, 0.7834 V in divide by 2, 0.8517 V in divide by 3. The 9 runs took 194 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 300 | 47.7 | 49.3 | 1 | 16.262 | 0.242 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 0 | 300 | 47.7 | 50.0 | 1 | 16.559 | 0.374 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 300 | 49.0 | 49.7 | 1 | 16.134 | 0.113 | fails: 1 runt pulses under 50 ps |
| 2 to 3 | 0 | 300 | 49.0 | 49.9 | 0 | 16.311 | 0.373 | pass |
| 3 to 1 | 0 | 300 | 49.7 | 50.2 | 1 | 15.951 | 0.114 | fails: 1 runt pulses under 50 ps |
| 3 to 2 | 0 | 300 | 49.7 | 49.2 | 0 | 15.824 | 0.242 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 47.7 | 0.002 | 45.9 | 2 | fails: 2 runts under 50 ps or short of a rail |
| divide by 2 | 0 | 49.0 | 0.001 | 50.5 | 0 | pass |
| divide by 3 | 0 | 49.7 | 0.003 | 50.0 | 0 | pass |

## ss sample 3

Run in `build/mode-changes/ss_samples/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 cd8ebf11441d, work tree on commit f514fff). The tank gave 0.5148 V a side on 0.5661 V at code 1111, driven at 0.5389 V from the source. Trim started at 0.9523 V in divide by 1, 0.7927 V in divide by 2, 0.8437 V in divide by 3. The 9 runs took 194 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 300 | 47.8 | 49.3 | 2 | 16.259 | 0.236 | fails: 2 runt pulses under 50 ps |
| 1 to 3 | 0 | 300 | 47.4 | 49.6 | 1 | 16.573 | 0.370 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 300 | 49.0 | 49.7 | 1 | 16.128 | 0.119 | fails: 1 runt pulses under 50 ps |
| 2 to 3 | 0 | 300 | 49.0 | 49.6 | 0 | 16.072 | 0.362 | pass |
| 3 to 1 | 0 | 300 | 49.7 | 50.1 | 1 | 15.941 | 0.120 | fails: 1 runt pulses under 50 ps |
| 3 to 2 | 0 | 300 | 49.7 | 49.1 | 0 | 15.575 | 0.235 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 47.8 | 0.003 | fails | 3 | fails: divide by 1 after the reset: stopped: no full-swing rise from 15.100 to 17.884 ns, where the output never rose past 1.54 V (-0.04 to 1.41 V); 3 runts under 50 ps or short of a rail |
| divide by 2 | 0 | 49.0 | 0.003 | 50.8 | 0 | pass |
| divide by 3 | 0 | 49.7 | 0.002 | 50.2 | 0 | pass |

## ss sample 4

Run in `build/mode-changes/ss_samples/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 cd8ebf11441d, work tree on commit f514fff). The tank gave 0.4976 V a side on 0.5580 V at code 1111, driven at 0.5212 V from the source. Trim started at 0.9354 V in divide by 1, 0.8385 V in divide by 2, 0.9117 V in divide by 3. The 9 runs took 198 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 300 | 48.0 | 49.5 | 1 | 16.258 | 0.243 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 0 | 300 | 48.0 | 50.3 | 1 | 16.554 | 0.376 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 300 | 49.2 | 50.3 | 1 | 16.137 | 0.114 | fails: 1 runt pulses under 50 ps |
| 2 to 3 | 0 | 300 | 49.2 | 50.2 | 0 | 16.309 | 0.375 | pass |
| 3 to 1 | 0 | 300 | 50.1 | 50.7 | 1 | 15.952 | 0.115 | fails: 1 runt pulses under 50 ps |
| 3 to 2 | 0 | 300 | 50.1 | 49.4 | 0 | 15.822 | 0.243 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 48.0 | 0.002 | 47.1 | 2 | fails: 2 runts under 50 ps or short of a rail |
| divide by 2 | 0 | 49.2 | 0.002 | 50.5 | 0 | pass |
| divide by 3 | 0 | 50.1 | 0.003 | 50.0 | 0 | pass |

## ss sample 5

Run in `build/mode-changes/ss_samples/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 cd8ebf11441d, work tree on commit f514fff). The tank gave 0.5148 V a side on 0.5661 V at code 1111, driven at 0.5580 V from the source. Trim started at 0.9263 V in divide by 1, 0.8074 V in divide by 2, 0.9263 V in divide by 3. The 9 runs took 185 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 300 | 48.1 | 49.2 | 1 | 16.266 | 0.242 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 0 | 300 | 48.1 | 49.9 | 1 | 16.556 | 0.373 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 300 | 48.9 | 49.7 | 1 | 16.134 | 0.114 | fails: 1 runt pulses under 50 ps |
| 2 to 3 | 0 | 300 | 48.9 | 49.7 | 0 | 16.311 | 0.372 | pass |
| 3 to 1 | 0 | 300 | 49.7 | 50.5 | 1 | 15.951 | 0.116 | fails: 1 runt pulses under 50 ps |
| 3 to 2 | 0 | 300 | 49.7 | 49.2 | 0 | 15.825 | 0.242 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 48.1 | 0.002 | 46.9 | 2 | fails: 2 runts under 50 ps or short of a rail |
| divide by 2 | 0 | 48.9 | 0.002 | 50.7 | 0 | pass |
| divide by 3 | 0 | 49.7 | 0.002 | 49.3 | 0 | pass |

## ss sample 6

Run in `build/mode-changes/ss_samples/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 cd8ebf11441d, work tree on commit f514fff). The tank gave 0.4976 V a side on 0.5580 V at code 1111, driven at 0.5212 V from the source. Trim started at 0.9198 V in divide by 1, 0.7698 V in divide by 2, 0.8473 V in divide by 3. The 9 runs took 196 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 300 | 47.3 | 49.1 | 2 | 16.505 | 0.242 | fails: 2 runt pulses under 50 ps |
| 1 to 3 | 0 | 300 | 47.3 | 49.7 | 1 | 16.564 | 0.372 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 300 | 48.7 | 49.1 | 0 | 16.137 | 0.109 | pass |
| 2 to 3 | 0 | 300 | 48.8 | 49.6 | 0 | 16.311 | 0.371 | pass |
| 3 to 1 | 0 | 300 | 49.4 | 49.8 | 1 | 15.950 | 0.116 | fails: 1 runt pulses under 50 ps |
| 3 to 2 | 0 | 300 | 49.4 | 49.0 | 0 | 15.827 | 0.241 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 47.3 | 0.002 | 43.3 | 2 | fails: 2 runts under 50 ps or short of a rail |
| divide by 2 | 0 | 48.8 | 0.002 | 50.7 | 0 | pass |
| divide by 3 | 0 | 49.4 | 0.003 | 49.7 | 0 | pass |

## ss sample 7

Run in `build/mode-changes/ss_samples/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 cd8ebf11441d, work tree on commit f514fff). The tank gave 0.5146 V a side on 0.5656 V at code 1111, driven at 0.5387 V from the source. Trim started at 0.9271 V in divide by 1, 0.8185 V in divide by 2, 0.8943 V in divide by 3. The 9 runs took 189 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 300 | 48.1 | 49.5 | 1 | 16.011 | 0.242 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 0 | 300 | 48.1 | 50.4 | 1 | 16.307 | 0.376 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 300 | 49.2 | 50.2 | 0 | 15.889 | 0.109 | pass |
| 2 to 3 | 0 | 300 | 49.2 | 50.3 | 0 | 16.061 | 0.375 | pass |
| 3 to 1 | 0 | 300 | 50.2 | 50.7 | 0 | 15.703 | 0.110 | pass |
| 3 to 2 | 0 | 300 | 50.2 | 49.5 | 0 | 15.571 | 0.242 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 48.1 | 0.002 | 47.1 | 2 | fails: 2 runts under 50 ps or short of a rail |
| divide by 2 | 0 | 49.2 | 0.002 | 50.6 | 0 | pass |
| divide by 3 | 0 | 50.2 | 0.003 | 50.2 | 0 | pass |

## ss sample 8

Run in `build/mode-changes/ss_samples/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 cd8ebf11441d, work tree on commit f514fff). The tank gave 0.5146 V a side on 0.5656 V at code 1111, driven at 0.5387 V from the source. Trim started at 0.9780 V in divide by 1, 0.8379 V in divide by 2, 0.9256 V in divide by 3. The 9 runs took 192 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 300 | 48.2 | 49.6 | 1 | 16.015 | 0.240 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 0 | 300 | 48.2 | 50.3 | 1 | 16.304 | 0.375 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 300 | 49.3 | 50.1 | 0 | 15.888 | 0.108 | pass |
| 2 to 3 | 0 | 300 | 49.3 | 50.2 | 0 | 16.056 | 0.374 | pass |
| 3 to 1 | 0 | 300 | 50.1 | 50.6 | 0 | 15.708 | 0.109 | pass |
| 3 to 2 | 0 | 300 | 50.1 | 49.5 | 0 | 15.579 | 0.239 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 48.2 | 0.002 | 45.3 | 2 | fails: 2 runts under 50 ps or short of a rail |
| divide by 2 | 0 | 49.3 | 0.001 | 50.8 | 0 | pass |
| divide by 3 | 0 | 50.1 | 0.003 | 50.1 | 0 | pass |

## ss sample 9

Run in `build/mode-changes/ss_samples/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 cd8ebf11441d, work tree on commit f514fff). The tank gave 0.5101 V a side on 0.5634 V at code 1111, driven at 0.5342 V from the source. Trim started at 0.9617 V in divide by 1, 0.8206 V in divide by 2, 0.9467 V in divide by 3. The 9 runs took 180 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 300 | 48.5 | 49.7 | 1 | 16.015 | 0.241 | fails: 1 runt pulses under 50 ps |
| 1 to 3 | 0 | 300 | 48.5 | 50.5 | 1 | 16.304 | 0.376 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 300 | 49.4 | 50.2 | 0 | 15.889 | 0.107 | pass |
| 2 to 3 | 0 | 300 | 49.4 | 50.4 | 0 | 16.058 | 0.375 | pass |
| 3 to 1 | 0 | 300 | 50.4 | 50.9 | 0 | 15.704 | 0.109 | pass |
| 3 to 2 | 0 | 300 | 50.4 | 49.7 | 0 | 15.574 | 0.241 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 48.5 | 0.002 | 46.4 | 2 | fails: 2 runts under 50 ps or short of a rail |
| divide by 2 | 0 | 49.4 | 0.002 | 51.2 | 0 | pass |
| divide by 3 | 0 | 50.4 | 0.003 | 50.0 | 0 | pass |

## ss sample 10

Run in `build/mode-changes/ss_samples/changes` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 cd8ebf11441d, work tree on commit f514fff). The tank gave 0.5046 V a side on 0.5610 V at code 1111, driven at 0.5283 V from the source. Trim started at 0.9417 V in divide by 1, 0.7748 V in divide by 2, 0.8722 V in divide by 3. The 9 runs took 184 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 300 | 47.8 | 49.4 | 2 | 16.755 | 0.242 | fails: 2 runt pulses under 50 ps |
| 1 to 3 | 0 | 300 | 47.8 | 49.8 | 1 | 16.558 | 0.373 | fails: 1 runt pulses under 50 ps |
| 2 to 1 | 0 | 300 | 49.1 | 49.7 | 1 | 16.129 | 0.118 | fails: 1 runt pulses under 50 ps |
| 2 to 3 | 0 | 300 | 49.1 | 49.7 | 0 | 16.307 | 0.372 | pass |
| 3 to 1 | 0 | 300 | 49.6 | 50.2 | 1 | 15.950 | 0.120 | fails: 1 runt pulses under 50 ps |
| 3 to 2 | 0 | 300 | 49.6 | 49.3 | 0 | 16.080 | 0.241 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 47.8 | 0.002 | 43.5 | 2 | fails: 2 runts under 50 ps or short of a rail |
| divide by 2 | 0 | 49.1 | 0.001 | 51.1 | 0 | pass |
| divide by 3 | 0 | 49.6 | 0.003 | 49.7 | 0 | pass |

## ff

Run in `build/mode-changes/ff_-40/changes` at ff, 1.89 V and -40 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 cd8ebf11441d, work tree on commit 9eb5e4e). The tank gave 0.5941 V a side on 0.5741 V at code 1111, driven at 0.6523 V from the source. Trim started at 1.1544 V in divide by 1, 1.0774 V in divide by 2, 1.0368 V in divide by 3. The 45 runs took 1216 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 0 | 50.3 | 49.8 | 0 | 16.391 | 0.248 | pass |
| 1 to 2 | 0 | 300 | 50.3 | 49.8 | 0 | 16.391 | 0.248 | pass |
| 1 to 2 | 1 | 0 | 50.3 | 49.8 | 0 | 16.391 | 0.248 | pass |
| 1 to 2 | 1 | 300 | 50.3 | 49.8 | 0 | 16.391 | 0.248 | pass |
| 1 to 2 | 2 | 0 | 50.3 | 49.8 | 0 | 16.391 | 0.248 | pass |
| 1 to 2 | 2 | 300 | 50.3 | 49.8 | 0 | 16.391 | 0.248 | pass |
| 1 to 3 | 0 | 0 | 50.3 | 49.3 | 0 | 16.672 | 0.369 | pass |
| 1 to 3 | 0 | 300 | 50.3 | 49.3 | 0 | 16.672 | 0.369 | pass |
| 1 to 3 | 1 | 0 | 50.3 | 49.3 | 0 | 16.672 | 0.369 | pass |
| 1 to 3 | 1 | 300 | 50.3 | 49.3 | 0 | 16.672 | 0.369 | pass |
| 1 to 3 | 2 | 0 | 50.3 | 49.3 | 0 | 16.672 | 0.369 | pass |
| 1 to 3 | 2 | 300 | 50.3 | 49.3 | 0 | 16.672 | 0.369 | pass |
| 2 to 1 | 0 | 0 | 49.7 | 50.4 | 0 | 15.987 | 0.123 | pass |
| 2 to 1 | 0 | 300 | 49.7 | 50.4 | 0 | 15.987 | 0.123 | pass |
| 2 to 1 | 1 | 0 | 49.7 | 50.4 | 0 | 15.737 | 0.123 | pass |
| 2 to 1 | 1 | 300 | 49.7 | 50.4 | 0 | 15.737 | 0.123 | pass |
| 2 to 1 | 2 | 0 | 49.7 | 50.4 | 0 | 15.987 | 0.123 | pass |
| 2 to 1 | 2 | 300 | 49.7 | 50.4 | 0 | 15.987 | 0.123 | pass |
| 2 to 3 | 0 | 0 | 49.7 | 49.3 | 0 | 16.533 | 0.369 | pass |
| 2 to 3 | 0 | 300 | 49.7 | 49.3 | 0 | 16.533 | 0.369 | pass |
| 2 to 3 | 1 | 0 | 49.7 | 49.3 | 0 | 16.282 | 0.369 | pass |
| 2 to 3 | 1 | 300 | 49.7 | 49.3 | 0 | 16.282 | 0.369 | pass |
| 2 to 3 | 2 | 0 | 49.7 | 49.3 | 0 | 16.533 | 0.369 | pass |
| 2 to 3 | 2 | 300 | 49.7 | 49.3 | 0 | 16.533 | 0.369 | pass |
| 3 to 1 | 0 | 0 | 49.2 | 50.4 | 0 | 15.835 | 0.123 | pass |
| 3 to 1 | 0 | 300 | 49.2 | 50.4 | 0 | 15.835 | 0.123 | pass |
| 3 to 1 | 1 | 0 | 49.2 | 50.4 | 0 | 15.335 | 0.123 | pass |
| 3 to 1 | 1 | 300 | 49.2 | 50.4 | 0 | 15.335 | 0.123 | pass |
| 3 to 1 | 2 | 0 | 49.3 | 50.4 | 0 | 15.585 | 0.123 | pass |
| 3 to 1 | 2 | 300 | 49.3 | 50.4 | 0 | 15.585 | 0.123 | pass |
| 3 to 2 | 0 | 0 | 49.2 | 49.8 | 0 | 16.099 | 0.248 | pass |
| 3 to 2 | 0 | 300 | 49.2 | 49.8 | 0 | 16.099 | 0.248 | pass |
| 3 to 2 | 1 | 0 | 49.2 | 49.7 | 0 | 15.599 | 0.248 | pass |
| 3 to 2 | 1 | 300 | 49.2 | 49.7 | 0 | 15.599 | 0.248 | pass |
| 3 to 2 | 2 | 0 | 49.3 | 49.8 | 0 | 15.849 | 0.248 | pass |
| 3 to 2 | 2 | 300 | 49.3 | 49.8 | 0 | 15.849 | 0.248 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 50.3 | 0.001 | 49.5 | 0 | pass |
| divide by 1 | 1 | 50.3 | 0.001 | 49.5 | 0 | pass |
| divide by 1 | 2 | 50.3 | 0.001 | 49.5 | 0 | pass |
| divide by 2 | 0 | 49.7 | 0.001 | 49.7 | 0 | pass |
| divide by 2 | 1 | 49.7 | 0.001 | 49.7 | 0 | pass |
| divide by 2 | 2 | 49.7 | 0.001 | 49.7 | 0 | pass |
| divide by 3 | 0 | 49.2 | 0.001 | 49.4 | 0 | pass |
| divide by 3 | 1 | 49.2 | 0.002 | 49.4 | 0 | pass |
| divide by 3 | 2 | 49.3 | 0.001 | 49.4 | 0 | pass |

## ff at 125 °C and 1.71 V

Run in `build/mode-changes/ff_125_1.71/changes` at ff, 1.71 V and 125 °C, on the schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 cd8ebf11441d, work tree on commit 9eb5e4e). The tank gave 0.6492 V a side on 0.6171 V at code 1111, driven at 0.7034 V from the source. Trim started at 0.9622 V in divide by 1, 0.7631 V in divide by 2, 0.8656 V in divide by 3. The 45 runs took 1180 s of ngspice CPU.

| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 | 0 | 0 | 50.3 | 49.8 | 0 | 16.190 | 0.248 | pass |
| 1 to 2 | 0 | 300 | 50.3 | 49.8 | 0 | 16.190 | 0.248 | pass |
| 1 to 2 | 1 | 0 | 50.3 | 49.8 | 0 | 16.190 | 0.248 | pass |
| 1 to 2 | 1 | 300 | 50.3 | 49.8 | 0 | 16.190 | 0.248 | pass |
| 1 to 2 | 2 | 0 | 50.3 | 49.8 | 0 | 16.190 | 0.248 | pass |
| 1 to 2 | 2 | 300 | 50.3 | 49.8 | 0 | 16.190 | 0.248 | pass |
| 1 to 3 | 0 | 0 | 50.3 | 49.4 | 0 | 16.472 | 0.370 | pass |
| 1 to 3 | 0 | 300 | 50.3 | 49.4 | 0 | 16.472 | 0.370 | pass |
| 1 to 3 | 1 | 0 | 50.3 | 49.4 | 0 | 16.472 | 0.370 | pass |
| 1 to 3 | 1 | 300 | 50.3 | 49.4 | 0 | 16.472 | 0.370 | pass |
| 1 to 3 | 2 | 0 | 50.3 | 49.4 | 0 | 16.472 | 0.370 | pass |
| 1 to 3 | 2 | 300 | 50.3 | 49.4 | 0 | 16.472 | 0.370 | pass |
| 2 to 1 | 0 | 0 | 49.5 | 49.8 | 0 | 15.953 | 0.114 | pass |
| 2 to 1 | 0 | 300 | 49.5 | 49.8 | 0 | 15.953 | 0.114 | pass |
| 2 to 1 | 1 | 0 | 49.5 | 49.8 | 0 | 16.203 | 0.114 | pass |
| 2 to 1 | 1 | 300 | 49.5 | 49.8 | 0 | 16.203 | 0.114 | pass |
| 2 to 1 | 2 | 0 | 49.5 | 49.8 | 0 | 15.953 | 0.114 | pass |
| 2 to 1 | 2 | 300 | 49.5 | 49.8 | 0 | 15.953 | 0.114 | pass |
| 2 to 3 | 0 | 0 | 49.5 | 49.3 | 0 | 16.289 | 0.369 | pass |
| 2 to 3 | 0 | 300 | 49.5 | 49.3 | 0 | 16.289 | 0.369 | pass |
| 2 to 3 | 1 | 0 | 49.5 | 49.3 | 0 | 16.539 | 0.369 | pass |
| 2 to 3 | 1 | 300 | 49.5 | 49.3 | 0 | 16.539 | 0.369 | pass |
| 2 to 3 | 2 | 0 | 49.5 | 49.3 | 0 | 16.289 | 0.369 | pass |
| 2 to 3 | 2 | 300 | 49.5 | 49.3 | 0 | 16.289 | 0.369 | pass |
| 3 to 1 | 0 | 0 | 49.3 | 50.1 | 0 | 15.794 | 0.115 | pass |
| 3 to 1 | 0 | 300 | 49.3 | 50.1 | 0 | 15.794 | 0.115 | pass |
| 3 to 1 | 1 | 0 | 49.3 | 50.1 | 0 | 16.044 | 0.115 | pass |
| 3 to 1 | 1 | 300 | 49.3 | 50.1 | 0 | 16.044 | 0.115 | pass |
| 3 to 1 | 2 | 0 | 49.3 | 50.1 | 0 | 15.544 | 0.115 | pass |
| 3 to 1 | 2 | 300 | 49.3 | 50.1 | 0 | 15.544 | 0.115 | pass |
| 3 to 2 | 0 | 0 | 49.3 | 49.7 | 0 | 15.844 | 0.247 | pass |
| 3 to 2 | 0 | 300 | 49.3 | 49.7 | 0 | 15.844 | 0.247 | pass |
| 3 to 2 | 1 | 0 | 49.3 | 49.7 | 0 | 16.095 | 0.247 | pass |
| 3 to 2 | 1 | 300 | 49.3 | 49.7 | 0 | 16.095 | 0.247 | pass |
| 3 to 2 | 2 | 0 | 49.3 | 49.6 | 0 | 15.594 | 0.247 | pass |
| 3 to 2 | 2 | 300 | 49.3 | 49.6 | 0 | 15.594 | 0.247 | pass |

| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |
|---|---|---|---|---|---|---|
| divide by 1 | 0 | 50.3 | 0.002 | 46.4 | 0 | pass |
| divide by 1 | 1 | 50.3 | 0.002 | 46.4 | 0 | pass |
| divide by 1 | 2 | 50.3 | 0.002 | 46.4 | 0 | pass |
| divide by 2 | 0 | 49.5 | 0.002 | 51.2 | 0 | pass |
| divide by 2 | 1 | 49.5 | 0.002 | 51.2 | 0 | pass |
| divide by 2 | 2 | 49.5 | 0.002 | 51.2 | 0 | pass |
| divide by 3 | 0 | 49.3 | 0.002 | 49.4 | 0 | pass |
| divide by 3 | 1 | 49.3 | 0.002 | 49.4 | 0 | pass |
| divide by 3 | 2 | 49.3 | 0.003 | 49.4 | 0 | pass |
