# Oscillator: corner spread of range and gain

## What failed
With the first sizes (pair W=48, ten W=3 L=0.5 varactors a side) and the bias and clkbuf cells in the bench, code 1111 at ff reached down only to 3.917 GHz, above the 3.90 GHz of the range row. At ss the locking gain was 74 MHz/V and at ff 152 MHz/V, against 80 to 150. At ss the Kvco kept rising to the top of the control window at every profile code.

## Cause
The MIM plates carry most of the tank capacitance, so the whole range moves about 4.8% down at ss and 4.7% up at ff. The varactor's C-V step moves with the corner too: a DC sweep of one `cap_var_lvt` puts its midpoint at a gate 0.27 V above the well at tt, 0.37 V at ss and 0.17 V at ff. The tank common mode moves the same way (0.75 V at ss, 0.64 V at ff) and vmid the other way, so at ss the step sits at least 0.4 V above vmid. The model's well resistance also peaks inside the step, and at 4 GHz a W=3 L=0.5 device partly hides its step behind it, more so when hot.

## Fix
The pair was widened to W=144 (nf=48), which lowers the tank common mode by about 0.13 V at every corner. The varactors became W=5 L=0.3, with the same area and about a third of the well resistance, and one pair was removed to keep the gain at ff below 150 MHz/V. The fixed MIM shrank to 10 x 10 µm to recentre the range, and the bank plates grew by 5% to widen it. The range rows now hold at every corner and the locking gain lies between 80 and 130 MHz/V.

Still open: the step at ss remains near the top of the control window, so the ss locking gain depends on where the chosen code crosses 4.0 GHz, and the headroom above 4.10 GHz at ss and below 3.90 GHz at ff is under the 50 MHz of the plan. A lower common mode moved the ss step less than the DC sweep predicts. Attempts recorded here: pair W=144 with L=0.5 varactors (ss gain 37 MHz/V, locking at 0.57 V), L=0.3 varactors with the first pair (ss gain 66 MHz/V), and both changes together (the sizes above).
