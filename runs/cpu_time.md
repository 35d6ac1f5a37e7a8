# CPU time of the whole transistor loop

Written by `make cpu-time` (benches/loop.py with LOOP_CPU_RECORD set): 50 ns of the whole
transistor deck at tt, closed loop from the bench's own preset, one ngspice thread,
with the stock ngspice build that CI runs.

| Figure | Value |
|---|---|
| Simulated time | 50 ns (200 oscillator cycles) |
| Accepted steps | 11322 |
| Rejected steps | 2369 |
| Accepted steps a cycle | 56.6 |
| CPU time | 264.5 s |
| CPU time for the bench's 500 ns, extrapolated | 44.1 min |
