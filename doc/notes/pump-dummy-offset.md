# Pump: dummy node off `out` at the ends of the range

## What failed

Once the charge slope was mended, the null of the detector and pump moved by 43 ps across the control range at tt, from -2.3 ps at 0.35 V to -45.1 ps at 1.39 V, and by 60 ps at ss (-5.4 to -65.4 ps). The first cut's slope of twice Icp had halved that spread, so it had not shown before.

## Cause

The dummy buffer does not hold the dummy node at `out` at the ends of the range. A scratch DC run of the pump alone, with both switches on the dummy side and `out` held, read the dummy 52.8 mV above `out` at 0.35 V, 1.9 mV below it at `vdd`/2 and 29.4 mV below it at 1.39 V (tt). When a switch pair hands the current from the dummy to `out` and back, `sd` and `kd` move by that difference, and their charge goes to one side. With amplifier B switched off, amplifier A alone held the dummy within 0.2 mV at 0.35 V, while B alone was 38 mV off. Both amplifiers had short channels (0.3 and 0.35 µm inputs and mirrors), so the drain voltage difference between the diode side and the output side of each mirror set a large systematic offset. B's output sits near 0.4 V while its mirror diode stands at about 0.55 V.

## Fix

Both amplifiers now have 1 µm channels with the same W/L, so their gain is higher and the mirror mismatch smaller: A's input pair 30/1 and mirror 40/1, B's input pair 60/1 and mirror 80/1. The same scratch run then read the dummy 7.8, -2.4 and -16.3 mV from `out` at tt, 8.0, -3.1 and -18.2 mV at ss, and 9.8, -1.2 and -14.0 mV at ff.

The bench (schematic, `signoff sim signoff/pll.toml pfdcp --samples 0`) gave these nulls, in ps of feedback lag, at 0.35 V, `vdd`/2 and `vdd` - 0.41 V:

| Corner | Before | After |
|---|---|---|
| tt | -2.3, -25.1, -45.1 | -21.1, -25.2, -38.4 |
| ss | -5.4, -35.8, -65.4 | -29.3, -36.1, -56.8 |
| ff | 3.9, -16.2, -32.3 | -12.5, -16.2, -26.7 |

The remaining offset at the top of the range is amplifier A's PMOS mirror, which has only 0.41 V across its output device there, and the source current, which falls 3 to 4% below the sink current at the top. The common part, about -25 ps at tt, comes from the detector's inputs. With both inputs driven alike through 1 kΩ, a scratch deck of the cells before this change put every null about 32 ps later than the bench did. The likely reason is that the divider drives `ref` with a sharper edge than the reference path drives `fb`, while both flip-flops switch below half the supply. The loop sees the same inputs, so this part is a true static phase error.
