# Output stage wiring sweep

Written by `make outstage-wiring CORNER=... [TEMP=...]` (`benches/outstage.py --wiring-sweep`), one section a corner and temperature. Each run drives the schematic stage through `clkbuf` from the tank's least swing, as the `outstage` bench does, with the wiring estimate of `spice/outstage_wiring.spice` scaled as its row says. A row at rest finds each mode's rest with the outdiv bench's rest search and reads its duty there with the full-swing reader. A count row runs the `load` schedule with trim from half the supply and reads only whether divide by 3 and 2 give whole cycles of their period, at 4.5 GHz at ss and at the oscillator's highest frequency at ff (code 0000 with `vctrl` at the bottom of the pump's window, from the oscillator's own run in the target). 'No count' means that the output stopped, swung short of 10% or 90% of the supply or ran off the mode's period.

## ss

Run in `build/outstage-wiring/ss_125/sweep` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem`. The tank gave 0.5052 V a side on 0.5609 V at code 1111. The runs took 352 s of ngspice CPU.

| Wiring and clock | Divide by 3, % | Divide by 2, % | Divide by 1, % | Largest drift, mV/µs | Result |
|---|---|---|---|---|---|
| 1 times the estimate, 4.000 GHz, at rest | 49.98 | 50.09 | 50.78 | 3.4 | counts, duty met |
| 1.5 times the estimate, 4.000 GHz, at rest | 47.25 | 50.05 | 50.81 | 369.7 | counts, duty met |
| 1.5 times the estimate, 4.500 GHz, count | no count | no count |  |  | no count in divide by 3, 2 |

1.5 times the estimate, 4.000 GHz, at rest: r3_s to r3c_s delay: 0 following edges after the leading edge at 1.934e-08 s

1.5 times the estimate, 4.500 GHz, count: divide by 3 after 4 ns: stopped: no full-swing rise from 4.000 to 7.260 ns, where the output gave no full-swing edge (0.00 to 1.78 V, thresholds 0.17 and 1.54 V)

1.5 times the estimate, 4.500 GHz, count: divide by 2 after 16.15 ns: stopped: no full-swing rise from 16.150 to 18.761 ns, where the output gave no full-swing edge (0.00 to 1.78 V, thresholds 0.17 and 1.54 V)

## ss at -40 °C

Run in `build/outstage-wiring/ss_-40/sweep` at ss, 1.71 V and -40 °C, on the schematic netlists of `build/xschem`. The tank gave 0.3932 V a side on 0.5763 V at code 1111. The runs took 363 s of ngspice CPU.

| Wiring and clock | Divide by 3, % | Divide by 2, % | Divide by 1, % | Largest drift, mV/µs | Result |
|---|---|---|---|---|---|
| 1 times the estimate, 4.000 GHz, at rest | 50.04 | 49.89 | 50.87 | 14.6 | counts, duty met |
| 1.5 times the estimate, 4.000 GHz, at rest | 49.92 | 49.93 | 50.76 | 13.0 | counts, duty met |
| 1.5 times the estimate, 4.500 GHz, count | no count | no count |  |  | no count in divide by 3, 2 |

1.5 times the estimate, 4.500 GHz, count: divide by 3 after 4 ns: stopped: no full-swing edge for 5.882 ns from 5.133 ns, where the output stayed low (0.00 to 0.00 V)

1.5 times the estimate, 4.500 GHz, count: divide by 2 after 16.15 ns: stopped: no full-swing edge for 0.573 ns from 16.345 ns, where the output stayed high (1.60 to 1.78 V)
