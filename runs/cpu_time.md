# CPU time of the whole transistor loop

Written by `make cpu-time` (benches/loop.py with LOOP_CPU_RECORD set): 50 ns of the whole
transistor deck at tt, closed loop from the bench's own preset, one ngspice thread.

| Figure | Value |
|---|---|
| Simulated time | 50 ns (200 oscillator cycles) |
| Accepted steps | 10846 |
| Rejected steps | 1425 |
| Accepted steps a cycle | 54.2 |
| CPU time | 34.1 s |
| CPU time for 1 us, extrapolated | 11.4 min |
