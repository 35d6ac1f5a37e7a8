# CI over its CPU budget

The estimate of the whole CI run, planted faults included, stood at about 280 CPU-minutes against the 180 that the plan allows. It was made from the bench runs recorded while designing, on a design machine busy with other runs: the loop about 18 CPU-minutes a corner, the model about 10, the oscillator bench about 5, the pump and output benches 1.2 and 1.3 a run and the start-up bench 5 to 12.

## Cause

Three parts of the work fed nothing that is judged or fitted.

- The model and loop benches ran the whole pump and oscillator benches for their fits, although the fits read only the pump bench's figures at `vdd`/2 and the oscillator bench's tuning lines, locking point and control capacitance. The pump bench's held runs at 0.35 V and `vdd` - 0.41 V and its spur runs, and the oscillator bench's tank AC run, clkbuf swing search and 5.0 GHz divider run, fed only figures that no row reads in those benches.
- Each of the 30 mismatch samples of the pump bench ran the three spur runs, whose figures feed only `reference_spur`, which is judged on the nominal run.
- At tt, 1056 of the 1083 points of the model fit's three pump sweeps failed direct Newton twice (50 iterations, then up to 100 more) before gmin stepping found them. A larger limit (`itl2=500`) did not help and took 79 s instead of 34. The bias cell alone and the pump alone converge directly, and a few nA pushed into `vmid` brings the gmin stepping back, so it comes from the vmid amplifier.

Most of the gap, though, was load. The committed record of the loop bench at tt gave its transistor run 431.6 s of ngspice analysis at a load average of 4.3 on 8 processors, while the same deck took 136.6 s for the same 19514 accepted steps at a load of 2.8.

## Fix

- `run_sub_bench` in `sawyer/fit.py` starts the pump and oscillator benches with `--fit-only`. The pump bench then holds runs at `vdd`/2 alone and runs no spur run, and the oscillator bench runs no tank AC run, swing search or divider run. Every figure and line that the fits read is computed by the same decks as in the whole bench.
- A mismatch sample of the pump bench leaves out its spur runs. The bench tells a sample by `SIGNOFF_SEED`, which signoff leaves empty in the nominal run and sets to the sample's number in a sample run (read from the environment of both kinds of run).
- The pump sweeps run with `option noopiter`, which skips the second direct attempt at each point. The sweep at tt took 24 s instead of 34, and its currents moved by at most 1e-14 A on 207 µA, in the tenth printed digit.
- Every bench now prints its CPU time part by part (lines `BENCH CPU, PART: N s`), and the model and loop benches print the parts of their fit.

## Check

Every comparison below was made at tt on the schematic with `signoff sim`, between runs of the earlier and the present code.

| Comparison | Result |
|---|---|
| Fit figures of the pump bench at `vdd`/2 and its held lines, whole against fit form | identical |
| Tuning lines, locking point, gain and control capacitance of the oscillator bench, whole against fit form | identical |
| Model bench, `bw_mhz`, `pm_deg`, `lock_time_us` and every other printed line | identical (4.34915 MHz, 62.9466°, 10.39 µs) |
| Model parameter file | one pump share differs in its tenth digit (1.000612371 against 1.000612372) |
| Loop bench figures at tt and at tt and -40 °C | identical, with the same accepted steps in both runs |
| Pump bench with two mismatch samples, every row's verdict and figure | identical, and no figure is missing |
| Oscillator bench, whole form, every printed line at tt and slow and cold | identical |

The CPU of each bench before and after, and the estimate of the whole CI run, are in `runs/cpu_time.md`.

The oscillator bench's code staircases remain the largest single cost, about 133 CPU-seconds at tt, run by the oscillator bench itself and by the fits of the model and loop benches. In the fit form, codes 0000 and 1111 could run three levels instead of the whole staircase, which saves about 36 s a fit. Their first three levels then come out bit for bit the same as in the whole staircase (checked at tt), except where the longer run overflows the varactor model after its third level and the whole bench repeats it at twice the steps a cycle, so this was not done.
