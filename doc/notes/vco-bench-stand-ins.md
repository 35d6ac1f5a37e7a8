# Oscillator bench: ideal bias in place of a missing cell

## What failed

When the bias cell was missing from the netlist, the oscillator bench printed a line saying so and went on with an ideal 60 µA sink on `ib_vco` and an ideal `vdd`/2 source through 10 kOhm on `vmid`. An earlier version did the same with 30 fF in place of a missing `clkbuf`. A run with a stand-in printed the same figures as a run with the cells, so a row could be met by a bench that simulated no bias at all. Ideal parts must never stand in for the design's own blocks.

## Cause

The stand-ins date from the first oscillator runs, before the bias cell existed, and were never removed.

## Fix

The bench now checks, before any simulation, that the netlist holds `vco`, `bias`, `clkbuf`, `etspc_div2`, `tspc_div2` and `pfd` with their ports, and that the feedback divider's SPICE level (`spice/fbdiv.spice`) exists. If any of them is missing or has other ports, the bench stops with exit status 1 and names it. The tests in `tests/test_vco_bench.py` run the bench on netlists without `bias`, `clkbuf` or `pfd`, and with a `bias` of other ports, and require that it fails with the cell's name and writes no deck.
