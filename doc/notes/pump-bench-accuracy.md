# Detector and pump bench: charge accuracy and CPU time

## What failed

The first version of the slope measurement used ngspice's default tolerances in its held runs. At tt and 0.35 V it read the slope at the null as 0.234 fC/ps, where the same deck with `reltol=1e-4` and `chgtol=1e-17` read 0.216 fC/ps. With the default charge tolerance of 10 fC, the charge a cycle scattered by 0.2 to 0.3 fC from one lag to the next, which is several percent of the 2 fC that a 10 ps step moves.

A second problem was memory. After a jump of 60 ps in lag, the charge a cycle kept drifting for several cycles while the 4 pF dummy node settled (14.016, 13.951 and 13.930 fC in three cycles at one held lag, tt, 0.35 V). A slope taken from the last cycle of one lag and the next cycle of another took part of that drift as slope.

## Fix

The held runs use `reltol=5e-4` and `chgtol=1e-16`, with a 200 ps step limit. On the same deck that read the slope at the null as 0.2156 fC/ps, within 0.2% of the tight run, in 11 s against 26 s. Each slope holds its lower lag for two cycles, steps to the upper lag for one cycle and back for one, and compares the upper cycle with the mean of the two lower ones, so a drift that is straight over those cycles cancels. A first run of two lags finds the null, and the second run takes the three slopes around it.

## CPU time

The spur runs cost most. The 24 varactors of the vco cell make every time step about seven times dearer (a scratch run with the wells at DC spent 25 s in matrix loads over 2460 steps, against 3.7 s without the varactors), and the 4 GHz drive needs a step of 12.5 ps. At 25 ps the ripple at `vdd`/2 read 1.23 mV against 1.77 mV at 12.5 ps. Each spur run therefore covers two reference cycles and measures the second. At tt and `vdd`/2 the second cycle read 2.01 mV against 1.77 mV from the third cycle on, and at 0.35 V the two agreed within 0.1%.

The whole bench took 86, 92 and 69 s of CPU at tt, ss and ff on the schematic (`signoff sim` timed as a whole), with another run sharing the machine.
