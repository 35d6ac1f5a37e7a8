# Loop bench at the crossings: correction sign read as 0 at two crossings

## What failed

The loop bench ran once at each crossing (cells of commit 3f8e322, schematic, nominal, runs/crossings.md). Its settling run locked everywhere, and its transistor run counted 32 tank cycles in every feedback period. `correction_sign` read 1 slow and cold and with fast transistors and high passives. It read 0 at the other two crossings, against at least 1.

| Crossing | Errors of cycles 2 to 11 (ps) | Control moves as the bench reads them (mV) | Slope (µV/ps), gain sign |
|---|---|---|---|
| fast and hot | 37.4 to −6.5 | 0.16, 0.13, −0.42, −1.02, −1.45, −1.37, −0.96, −0.48, −0.15, 0.53 | +3.4, negative |
| slow, passives low | 14.0 to 4.6 | −0.52, −0.47, −0.42, −0.43, −0.39, −0.37, −0.33, −0.33, −0.28, 1.03 | −87, negative |

## Cause

Neither figure comes from the loop turning the wrong way. Both come from how the bench reads the transistor run.

Fast and hot, `vctrl` carries a ripple at twice the tank frequency of 124 mV peak to peak, from the varactors. The bench samples `vctrl` at a single instant a quarter period before each reference edge and weighs it by C2 (0.63 pF of 14 pF). The tank's phase at that instant moves from one reference cycle to the next, so the samples pick up a slow beat of about ±1 mV that is larger than the pump's moves. Read again from the same waveform with `vctrl` averaged over 1 ns around each sample (a scratch script, C1 and C2 from the bench's own fit), the moves fall steadily from −0.76 to +0.07 mV as the error shrinks. The slope is then −19 µV/ps, of the gain's sign, and the sign reads 1.

With slow transistors and low passives, the feedback edge came 33.8 ps late at the first edge and 14.0 ps at the second. Over cycles 2 to 11 the error then spread by only 3.0 ps rms, under the bench's 5 ps, so the bench decides nothing and gives 0. The slope has the gain's sign in both readings. The last move (1.03 mV) comes from the same single-instant sample of a `vctrl` with 102 mV of ripple, and it reads −0.12 mV with the 1 ns average.

## Fix

The bench now reads the filter's charge (C1 on its zero node and C2 on `vctrl`) as a mean over four whole tank cycles around each reading, between tank edges, so the ripple at twice the tank frequency averages out. The transistor run now starts with the feedback edge 100 ps later than the settled offset instead of 40 ps, so its errors after the first cycle spread by far more than 5 ps. Rerun with these changes, both crossings read `correction_sign` 1, with control moves that shrink steadily with the error (fast and hot from −1.74 to −0.10 mV, slow with low passives from −1.13 to −0.39 mV), and tt still reads 1 with the same lock figures.
