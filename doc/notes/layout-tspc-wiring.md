# TSPC wiring in the drawn output stage

## Cause

On the extracted outdiv the ÷2 and ÷3 TSPC counters miscounted with complementary 4.0 GHz clocks. In the device table the NMOS of each first stage stood at the end of its counter, and the devices of the three stages were spread over the whole group, so every dynamic node ran on a met2 track as long as the group. The extracted wiring on `div3a` was 17.1 fF, on `div3b` 11.5 fF and on `div3a_x` 10.3 fF, against 3 to 6 fF of device load in the schematic.

A met2 spacing error also appeared once the new order put two risers on one track next to each other. The via2 pad of a riser is 0.58 µm wide, but the track under it was drawn only 0.25 µm to each side of the riser, so two facing pads could come within 0.12 µm.

## Fix

The table now keeps the three stages of each flip-flop side by side, puts the devices that read a flip-flop's own output at the right end of its first stage, places the second ÷3 flip-flop ahead of the first, and sets each retiming gate next to the inverters it drives. The `r3c_s` inverter (XM126 and XM127) stands next to the half-cycle transmission gate, and the merge takes `div3_b` in its first column. The mirrored `r3` and `r3c` inverters and the ÷3 NOR are drawn as before.

Wiring capacitance, summed over the capacitors of `signoff extract signoff/outdiv.toml outdiv`, before and after:

| Net | Before (fF) | After (fF) |
|---|---|---|
| div2_x | 6.79 | 6.07 |
| div2_y | 5.72 | 5.18 |
| div2 | 9.88 | 8.99 |
| div3a_x | 10.30 | 5.25 |
| div3a_y | 8.78 | 5.32 |
| div3a | 17.06 | 13.21 |
| div3b_x | 6.85 | 4.89 |
| div3b_y | 7.70 | 5.08 |
| div3b | 11.52 | 5.83 |
| div3a_b | 8.69 | 6.43 |
| r3c_s | 9.01 | 6.94 |

Scratch runs of the outstage testbench at tt sample 1 showed that wiring alone did not restore the count. The precharged node `y` of each output stage was recharged only to about 1.0 to 1.4 V in the 125 ps low phase, and `div3a` then fell over two cycles. The precharge PMOS (XM67, XM79, XM93) and the NMOS of the second and third stages (XM68, XM69, XM71, XM72, XM80, XM81, XM83, XM84, XM94, XM95, XM97, XM98) are therefore 1.5 times wider. The third-stage PMOS (XM70, XM82, XM96) keeps its width, because a wider one loads `y` and brought the ÷3 count back to four. With these widths both counters counted in that scratch run.

The riser span on each track now reaches 0.29 µm to each side of the riser, which covers the via2 pad.

## Still open

In `signoff run signoff/outdiv.toml -j 3` the outstage testbench measured no duty in any of its 10 tt samples. In the ÷3 window, which opens at 4 ns, the output either rises only once or twice or reaches its third rising edge, where the measurement starts, only between 9.6 and 13.1 ns. In the ÷2 window the output rises at most once. The ÷2 retimed output `r2b` runs 25 µm from the right end of the lower band to the merge. Moving the ÷2 counter and its retiming under the merge shortened `r2b` to under 2 µm. With every TSPC width raised 1.5 times in that order the ÷2 output toggled at the right rate, but the ÷3 counter divided by four, and with the widths kept here both counters miscounted, so that order was not kept. The run folder holds only tt samples, so the ss and ff corners were not simulated.

A scratch run of the `outdiv` bench at ff on the extracted netlist (nominal, divide-by-3 window) counted correctly but read 31.3% in divide by 3, because the half-cycle copy never rose. `r3` reached its rising edge 135 ps after `r3_s`, through two inverters (2 and 1 µm) on 7 to 9 fF of wiring each, so it rose late in the next low phase of `ck`. The copy's transmission gate then had 50 ps to charge `r3c_s`, which reached 0.86 V, and `r3c` stayed low. The retiming inverters and the copy need their wiring shortened or their drive raised together with the dividers.
