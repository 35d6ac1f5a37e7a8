# Oscillator: more core current flattened the gain at ss

## What failed

The core current was raised to give the start-up loop gain at ss with the bank fully on some room above 3, once the new clkbuf had already given the swing margin plenty of room. With `ib_vco` at 80 µA (pair W=144) and then 70 µA (pair W=192) the start-up gain reached 3.13 and 3.23, but the oscillator bench's locking gain at ss fell to 71.3 and then 59.9 MHz/V, under the 80 MHz/V of the project's row, and the gain at `vmid` at ss fell to 63 to 74 MHz/V over codes 0000, 1000 and 1111.

## Cause

The swing moves the varactor's C-V step, as seen in `vctrl`, upward at ss. Profile runs of code 1000 at ss (scratch runs of the bench's own deck, pair W=192, ten cap_var_lvt a side) gave:

| ib_vco | swing a side | common mode | steepest point above vmid | gain at vmid |
|---|---|---|---|---|
| 50 µA | 0.468 V | 0.533 V | 0.19 V | 97.3 MHz/V |
| 60 µA | 0.528 V | 0.559 V | 0.41 V | 81.7 MHz/V |
| 70 µA | 0.576 V | 0.586 V | 0.41 V | 72.3 MHz/V |

The step sits above `vmid` at ss in any case, because the kit's cap_var_lvt steps at a gate 0.37 V above its well at ss and 0.13 V at ff (AC runs at 4 GHz, one W=5 L=0.3 device, well at 0.6 V). Once it has moved to the top of the control window, the loop locks on its flat lower side.

Currents are given as the bias cell's nominal 10 µA units; with the `.spiceinit` that signoff writes, six units give 51 µA at tt and 53 µA at ss. The attempts below are scratch runs unless marked as runs of the oscillator bench (`signoff sim ... vco --corner ss`). Start-up gain comes from an AC run at the non-oscillating operating point at ss, code 1111, `vctrl` at `vmid` (loss is the real part of the tank's differential admittance plus gm/2 of one pair device, and the gain is gm/2 over that loss):

| Attempt | Start-up gain | Gain at vmid at ss, code 1000 |
|---|---|---|
| first cut (pair W=144, 50 µA, old clkbuf) | 2.49 | 85.2 MHz/V (clean-clone sign-off run) |
| pair W=144, 50 µA, new clkbuf | not run | 86.0 MHz/V (bench run) |
| pair W=144, 60 µA, new clkbuf | 2.64, 2.74 with its first-stage resistor lengthened | 83.8 MHz/V (bench run, ten varactors) |
| pair W=144, 80 µA | 3.13 | 67.6 MHz/V (bench run) |
| pair W=192, 70 µA | 3.23 | 71.7 MHz/V (bench run) |
| pair W=192, 60 µA | 2.98 | 81.7 MHz/V (profile run) |
| pair W=240, 50 µA | 2.72 | 91.6 MHz/V (profile run) |
| pair W=192, 60 µA, mirror 1:65 | 3.12 | 77.1 MHz/V (profile run) |
| pair W=192, 60 µA, cap_var_hvt | 2.95 | 83.1 MHz/V (profile run) |

The same method gives 2.49 for the first cut against the 3.0 on its earlier page. That page's scratch deck was not kept, so the difference was not traced.

## Fix

The varactors are now cap_var_hvt, whose step sits about 0.1 V lower than cap_var_lvt's at ss and 0.03 V lower at ff (gate 0.27 V and 0.10 V above the well at its midpoint), so the spread between the corners shrinks. Twelve a side (W=5 L=0.3) restore the pull that the hvt device's smaller C ratio loses. The pair is W=192 (nf=64), `ib_vco` is six units (nominally 60 µA) and the mirror is 1:65 (M4 W=260, nf=130), which gives a start-up gain of 3.08 at ss with the bank fully on. The fixed capacitors C13 and C14 shrank to 8.8 x 8.8 µm and the bank plates to 4.06 µm wide to recentre the span. The oscillator page has the resulting figures.
