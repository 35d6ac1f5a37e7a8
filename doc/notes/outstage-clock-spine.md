# Output stage: clkbuf cannot drive the clock spine's wiring

With the wiring estimate in place (50 fF on `ck` and `ckb`, 5 fF on every inner node), the first re-styled `outdiv` hung its local clock inverters, retimers and divide-by-1 path directly on `ck` and `ckb`. In scratch runs of the `outdiv` bench's deck at ss, `clkbuf`'s self-biased drivers (25/10 µm on `ck`, 17/7 µm on `ckb`) gave sine-like clocks of 0.07 to 1.59 V and 0.34 to 1.31 V, and `outbuf` then gave no output in divide by 1. A first try with one inverter pair at the stage's input (16/6.5 µm) still left its own spine at 0.15 to 1.47 V, because its input was the slow clock itself. A final inverter inside `clkbuf` (36/14 µm) gave full-swing clocks, but it would change the feedback path and the oscillator rows too.

Cause: `clkbuf` was sized for 38 µm of gate and 10 fF of wiring, and its AC-coupled, self-biased driver loses swing quickly with more load at 4 GHz.

Fix: `outdiv` drives its own spine. Each of `ck` and `ckb` passes four inverters of fan-out about 2.5 (10/4, 20/7.5, 56/20 and 80/30 µm) into `cks` and `ckbs`, which carry the spine's 50 fF and every clock load of the stage, and weak cross-coupled inverters (20/7.5 µm) at the third stage pull the two phases together. `clkbuf` only drives a 14 µm inverter per side and is unchanged. The estimate keeps 50 fF on `ck` and `ckb` as well as on `cks` and `ckbs`.

Later clkbuf's `ckb` driver was made equal to its `ck` driver (note "Start-up at ss: ckoutb short of full swing with the re-styled output stage").
