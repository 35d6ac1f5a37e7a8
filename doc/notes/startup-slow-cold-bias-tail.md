# Start-up bench: start run too short for the bias current slow and cold

## What failed

Slow and cold (ss transistors, passives high, 1.71 V, −40 °C), the start-up bench stopped after its 200 ns start run at code 1111. The oscillator's bias current moved by 0.23% of its 34.6 µA between the two halves of the last 20 ns, and the bench allows a tenth of the 2% band (0.2%). No start figure was printed at that crossing. The same stop came again with the pump's low-threshold preset gate (commit 3f8e322), at 0.25%.

## Cause

The bench ran every start for a fixed 200 ns after `en`. Slow and cold, the bias current rises past its final value and comes back slowly. In a 450 ns run at code 1111 its 10 ns means reach 34.88 µA 160 to 170 ns after `en`, which is 1.3% above the final 34.44 µA, and come within 0.1% of it only about 250 ns after `en`. The 200 ns run ended on that return, so its last 20 ns were still falling. The current itself stays within the 2% band from 121 ns on, well inside the 1.0 µs start step. The bench read the current before it had settled, and the circuit was not at fault.

## Fix

A start run that is still settling at its end is now run again for longer, 450 ns and then 900 ns after `en`, and only the last run's failure stops the bench (doc/startup.md, section Runs). A figure is printed only from a run in which every part has settled. The limits and settling tests are unchanged. A quantity still moving at the end of a run (drift over the last 20 ns, too short a stretch within the band, too few full-swing cycles or whole divider periods at the end, a tank that has not started) makes the bench run again. Any other failure, such as a clock that stops or a garbled waveform, stops the bench at once. The second code starts at the length that the first code needed. The start-up part of the model bench already ran the same way, with 170, 450 and 900 ns.

Slow and cold, both codes then settled in the 450 ns run, and the start took 123 ns (code 1000, bias current last). The bench took 447 s of ngspice CPU, of which the unsettled 200 ns run took 68 s and the two 450 ns runs 172 and 194 s. At the other three crossings and at tt, every start settled in its 200 ns run.
