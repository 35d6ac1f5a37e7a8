# CPU time of the loop bench

Written by `make cpu-time` (benches/loop.py with LOOP_CPU_RECORD set): the whole loop bench at tt, sub-benches included, one ngspice thread, with the stock ngspice build that CI runs.

| Part | CPU |
|---|---|
| pump and oscillator benches, filter, reset and preset fits | 579 s |
| settling run | 132 s |
| model run | 2 s |
| transistor run | 471 s |
| bench itself, python | 1 s |
| Whole bench | 1185 s (19.7 min) |

The transistor run simulated 85.9 ns (344 oscillator cycles) in 19509 accepted steps, 56.7 a cycle, and 431.6 s of ngspice analysis.

Other simulations shared the machine, whose load average over the last 15 minutes was 4.3 on 8 processors when the bench finished.
