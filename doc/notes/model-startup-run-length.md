# Start-up run too short for the bias cell with its vmid amplifier

The model bench's first start-up run lasted 170 ns after `en`, which covered the start-up bench's 79, 107 and 35 ns at tt, ss and ff. In the model bench on a copy of the work tree taken after the bias cell gained its vmid amplifier (the planted fault's run at tt, schematic netlists), the fit stopped with "still moving at the end of the run": the oscillator's bias current rose by 2.7 µA over the last 20 ns, on 33.7 µA.

## Cause

With that bias cell the oscillator's bias current settles much later. In scratch runs of the start-up alone (`sawyer.fit.startup_time` on the netlists of the work tree), the current was within 2% of its final value 306 ns after `en` at tt and 363 ns at ss, against 78 and 106 ns before. The tank swing settled at 187 and 242 ns and the clocks ran at full swing from 64 and 115 ns.

## Fix

A start that has not settled by the end of its run is now run again for longer, 450 ns and then 900 ns after `en`, and only a failure of the last run stops the bench. A single run of 450 ns was tried first, but it cost most of the bench's CPU time where the start is short: in the model bench at ff (schematic netlists) it took 7.5 minutes of the bench's 15.6, for a start that had settled within 45 ns. The 450 ns run took 115 CPU-seconds at ss in the scratch run. The start step of the cold start (1.0 µs) still holds the slower start.
