# Corrector: divide by 1 from half the supply at ss

With one integrating capacitor a mode, every capacitor starts from the corrector's reset level, and a mode's first entry after reset starts there. That level was half the supply. In a scratch rerun of the `outdiv` bench's mode-change run at ss (1.71 V, 125 °C, schematic with the wiring estimate, the cell of 6427df0's sizes with the capacitors a mode), divide by 1 came back after divide by 2 and 3 with `trim` at 0.852 V, and its highs reached only 1.39 V in the first cycle and 1.51 to 1.53 V after it, under the 1.54 V of 90% of the supply. Its rest there is 0.94 V.

Cause: at ss divide by 1 reaches the load at full swing only within about 0.1 V of its rest (note "Output stage: divide by 1 swings fully only near its trim rest at ss"), and half the supply lies 0.09 V under that rest. The rests of the three modes lie between 0.63 and 1.21 V over the corners, above half the supply in most of them, and the OTA bounds `trim` between about 0.2 V and the supply.

Fix: the reset switches join `trim` and the capacitors to a tap at 0.53 of the supply, on a half-supply divider whose two arms are each split into 56.4 and 3.6 µm segments, so that both carry the same contact heads and `half` stays at half the supply (a scratch operating point of `dcc` alone at ss gave 0.8545 V for `half` and 0.917 V for the tap; with only the upper arm split, `half` fell to 0.846 V, about half a point of duty). The tap's 28 kΩ charges the capacitors with a time constant of about 0.15 µs, so the microseconds of `stage_rstb` at start-up set them and a reset of a few nanoseconds with the clock running leaves them near their rests. The settling target starts each mode's first entry there (runs/dcc_settling.md).
