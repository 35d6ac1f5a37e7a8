# Oscillator: bank step over 45 MHz at two crossings

## What failed

The largest frequency step between neighbouring bank codes at `vmid` was 46.0 MHz slow and cold and 46.2 MHz with fast transistors and high passives, over the 45 MHz that the band search allows (oscillator bench, schematic). At tt, ss and ff it was 41.6, 44.4 and 38.3 MHz.

## Cause

The step is largest between codes 0000 and 0001, where the tank holds the least capacitance and the frequency is highest. A step of one bank unit moves the frequency by about f/2 times the unit's share of the tank capacitance, and that share grows as f squared, so the step grows as f cubed. The high MIM corner of both crossings raises the unit's share further. The least significant plate was simply too large for the top of the span.

## Fix

Every bank plate is 3.91 µm wide instead of 4.06 µm, 3.7% less capacitance a unit, and the fixed pair C13 and C14 grew from 8.8 to 8.86 µm a side to put the span back where 3.90 to 4.10 GHz has more than 50 MHz to spare at ss and ff. Scratch runs of the bench's own deck (three levels a code) placed the plates and the fixed pair:

| Variant | Step slow and cold | Step fast, passives high | Step ss | Spare above 4.10 GHz at ss | Spare below 3.90 GHz at ff |
|---|---|---|---|---|---|
| first sizes, 4.06 and 8.8 µm | 46.0 MHz | 46.2 MHz | 44.4 MHz | 79 MHz | 75 MHz |
| 3.91 and 8.93 µm | 43.5 MHz | 43.3 MHz | 41.6 MHz | 49.8 MHz | 76.3 MHz |
| 3.91 and 8.86 µm, kept | 43.8 MHz | 43.9 MHz | 42.1 MHz | 65.8 MHz | 66.9 MHz |

The smaller bank narrows the span by about 25 MHz, so every code's pull is a little larger against its step and the codes overlap more. The oscillator bench now prints the largest step as `bank_step_max_mhz`, with the codes where it falls. Its figures at every corner and crossing are on the oscillator's page.
