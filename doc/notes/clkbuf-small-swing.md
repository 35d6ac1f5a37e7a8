# clkbuf: the first cut needed most of the tank's swing

## What failed

The first clkbuf (self-biased regular-threshold input inverters, two weak cross-coupled inverter pairs, a two-stage taper) stopped the loop at the slow and cold crossing, where the tank swings about 0.39 V a side. The swing search of the oscillator bench (`sawyer.vco_measure.least_passing`, tank-like sines through 75 Ω into clkbuf, `etspc_div2` and `tspc_div2`), run here on the first cut's schematic as a scratch script, gave the least swing a side at which the divider still divides cleanly:

| Corner | 4.0 GHz | 5.0 GHz |
|---|---|---|
| ss (1.71 V, 125 °C) | 0.495 V | 0.847 V |
| slow and cold (ss, 1.71 V, -40 °C) | 0.661 V | 0.921 V |

## Cause

Two things set the need. A regular-threshold inverter biased at its own threshold carries very little current when slow and cold. An operating-point run of a 2/4 µm inverter tied input to output gave 53 µA at tt and 5.3 µA at ss, 1.71 V and -40 °C, where the two thresholds (0.82 and 0.91 V) add up to more than the supply, so the input stage had almost no gain there. The cross-coupled pairs then held the last state, and a small input had to overturn them before anything moved, which is the hysteresis that the design review describes.

## Fix

The new clkbuf has no cross-coupling at all. Each side is a chain of three low-threshold inverters and a regular-threshold driver, every stage AC coupled and biased at its own threshold by a feedback resistor (see the cell page). The low-threshold inverter of the same test carried 54 µA slow and cold and 130 µA at tt. The first stage's devices have at least 1 µm² of gate.

A first version of the chain fed the regular-threshold stages directly from the low-threshold ones. Each regular-threshold stage then switched at a level that was not the middle of its input, and the duty of `ck` at tt read anywhere from 38% to 66% as the sizes of those stages changed (scratch runs, 0.15 and 0.3 V sines, 4 and 5 GHz). AC coupling the driver and biasing it at its own threshold brought `ck` to within 47.5 to 51.7% over tt, ss, ff and slow and cold at 4.0 GHz, for 0.15 to 0.8 V a side. A third low-threshold stage roughly halved the least swing (slow and cold at 5 GHz: 0.19 V with two, 0.11 V with three, in the scratch runs before the feedback resistor of the first stage was lengthened).

A shared source resistor under the first stage, which makes a true differential pair, was tried at 0, 66 and 260 Ω and left out. With or without it the duty moved by under 0.1 point over every phase of a second harmonic at 9% of the swing (tt, 0.4 V a side), because the chain's gain falls off at 8 GHz, so the harmonic reaches the limiting stages several times weaker than the fundamental, and it costs headroom slow and cold.
