# Detector and pump: slope ratio above 1.15 in some mismatch samples

## What failed

The slope ratio (the charge slope at the null over the slope 60 ps either side of it, the one farthest from 1 over the three control levels) reads 1.064, 1.066 and 1.067 in the nominal runs at tt, ss and ff. With 10 mismatch samples a corner (`signoff sim signoff/pll.toml pfdcp --corner ss,tt,ff -j 2`, schematic), five of the 30 samples read above 1.15:

| Sample | `slope_ratio` | Null at 0.35 V (ps) | Nominal null at 0.35 V (ps) | Sink below source at 0.35 V |
|---|---|---|---|---|
| tt 4 | 1.186 | +6.7 | -4.4 | 3.7% |
| tt 9 | 1.162 | +1.2 | -4.4 | 2.0% |
| tt 10 | 1.182 | +9.3 | -4.4 | 5.2% |
| ss 10 | 1.156 | +3.7 | -10.5 | 4.4% |
| ff 10 | 1.159 | +15.0 | +2.7 | 6.5% |

The other 25 samples lie between 0.934 and 1.145. The static phase error and the spur hold in every sample.

## What is known

In all five the worst ratio is the slope at the null over the slope 60 ps above it, at 0.35 V. There the slope at the null is 11% above Icp (5 to 6% in the nominal runs), the slope 60 ps later is 4 to 7% below Icp (0 to 1% above it nominally), and the null lies 6 to 14 ps later than nominal. The last column comes from the bench's pump current deck of each sample, repeated with `vctrl` held at 0.35 V (switches held on by DC levels). Nominal, the two currents agree within 0.5% there. The weaker sink accounts for much of the drop 60 ps above the null, where the added lag lengthens the sink's pulse alone, but not for the rise at the null. An earlier mismatch run of the bench, made with an earlier version of the detector and left in the build folder, read 1.12 at tt and 1.14 at ss at `vdd`/2 for sample 4, so the effect predates the input inverters.

## Open

The cause was not traced further and nothing was changed for it. The linearity row is therefore proposed at the nominal corners only. A form of the row under mismatch would miss in these samples until the pump's matching at the bottom of its range, or the dummy node's hold while the sink leads, is improved.
