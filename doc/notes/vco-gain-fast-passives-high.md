# Oscillator at fast transistors with high passives: locking gain over 150 MHz/V

## What failed

With ff transistors and res and cap high (1.89 V, -40 °C) the oscillator bench (schematic, headers from `tools/crossing_headers.py`, run outside CI) gave a locking gain of 153.9 MHz/V at code 0011 and 0.840 V, over the 150 MHz/V of the project's row on the gain at lock. The same crossing read 148.1 MHz/V at code 0011 and 0.884 V before the bank plates were narrowed (doc/notes/vco-bank-step.md). The row holds at the sign-off corners (118.5, 102.3 and 117.7 MHz/V at tt, ss and ff).

## Cause

At this crossing the varactor's steepest point lies 0.19 to 0.25 V below `vmid` (0.945 V), that is at 0.70 to 0.76 V. The profile of code 0011 falls by 155 to 161 MHz/V everywhere between 0.61 and 0.87 V, so any locking point in that span reads over 150 MHz/V. The narrower bank moved the frequencies of the codes by a few MHz against each other, and 4.0 GHz now falls on code 0011 44 mV lower, inside that span.

Where the loop locks within a code is set by where 4.0 GHz falls between the codes, which differs at every corner, so the row needs the gain to stay inside 80 to 150 MHz/V over about 0.2 V either side of `vmid`. Across the crossings it does not. Here it reaches 161 MHz/V, while with ss transistors and low passives code 1111 has 80.8 MHz/V at `vmid` and less below it, a spread of 2.0 against the 1.9 that the row allows. Fewer or more varactors scale both ends alike. The spread follows the bias current, which the constant-gm bias lowers by a third with high resistors and raises by half with low ones, and with it the tank's swing, which widens or narrows the varactor's step.

## Not done

The cell was not changed for this crossing. The loop bench was not run at it, so whether the loop's bandwidth and margin hold at this gain is not known.
