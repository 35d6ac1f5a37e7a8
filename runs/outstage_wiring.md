# Output stage wiring sweep

Written by `make outstage-wiring CORNER=... [TEMP=...]` (`benches/outstage.py --wiring-sweep`), one section a corner and temperature. Each run drives the schematic stage through `clkbuf` from the tank's least swing, as the `outstage` bench does, with the wiring estimate of `spice/outstage_wiring.spice` scaled as its row says. A row at rest finds each mode's rest with the outdiv bench's three-run search and reads its duty there with the full-swing reader. A count row runs the `load` schedule with trim from half the supply and reads only whether divide by 3 and 2 give whole cycles of their period, at 4.5 GHz at ss and at the oscillator's highest frequency at ff (code 0000 with `vctrl` at the bottom of the pump's window, from the oscillator's own run in the target). 'No count' means that the output stopped, swung short of 10% or 90% of the supply or ran off the mode's period.

## ss

Run in `build/outstage-wiring/ss_125/sweep` at ss, 1.71 V and 125 °C, on the schematic netlists of `build/xschem`. The tank gave 0.5052 V a side on 0.5609 V at code 1111. The runs took 364 s of ngspice CPU.

| Wiring and clock | Divide by 3, % | Divide by 2, % | Divide by 1, % | Largest drift, mV/µs | Result |
|---|---|---|---|---|---|
| 1 times the estimate, 4.000 GHz, at rest | 50.04 | 50.08 | 50.81 | 13.7 | counts, duty met |
| 1.5 times the estimate, 4.000 GHz, at rest | 49.65 | 49.97 | 50.67 | 29.4 | counts, duty met |
| 1.5 times the estimate, 4.500 GHz, count | no count | no count |  |  | no count in divide by 3, 2 |

1.5 times the estimate, 4.000 GHz, at rest: r3_s to r3c_s delay: 0 following edges after the leading edge at 1.934e-08 s

1.5 times the estimate, 4.500 GHz, count: divide by 3 after 4 ns: cycle of 8.881e-10 s at 6.587e-09 s, expected 6.667e-10 s

1.5 times the estimate, 4.500 GHz, count: divide by 2 after 16.15 ns: stopped: no full-swing edge for 0.660 ns from 18.767 ns, where the output stayed high (1.63 to 1.77 V)
