# Output stage: no count at 4.5 GHz at ss

The plan asks the output stage to count at 4.5 GHz at ss and slow and cold with 1.5 times its wiring estimate, and at code 0000's highest frequency at ff. In scratch runs of the `outdiv` bench's deck with the tank-like drive at 4.5 GHz, the re-sized stage counted at ff with 1.5 times the estimate at 4.5, 4.7 and 5.0 GHz (divide by 2 and 3 both), above the 4.43 GHz that the oscillator bench gives for code 0000 at ff. At ss and slow and cold it did not. Three attempts, each run in both modes at both conditions:

1. Retimer master gates widened from 5/2 to 7/2.8 µm, with their clock drivers. Divide by 2 gave cycles of 583 to 888 ps at ss, divide by 3 divided by 4.
2. The retimer clocks lagged by two inverters, so the master closes later against the counter's slow edge. Divide by 2 gave cycles of 436 to 1111 ps, divide by 3 divided by 4.
3. The TSPC third stage's PMOS widened from 8 to 10 µm and the counter buffers from 6/2.4 to 8/3.2 µm. Divide by 2 divided by 3, divide by 3 by 4.

Cause: at 222 ps a cycle the divide-by-3 counter's own loop fails at ss, whatever the retimer does: its second flip-flop takes `div3a_b` after the first flip-flop's slow edge and must settle in the clock's low half, about 110 ps. The divide-by-2 retimer's master, for its part, has about 50 ps between the counter's slow edge and the close of its window. The stage counts at 4.0 GHz at every corner and crossing with 1.5 times the estimate, and at ss the highest code that the band search can leave the stage on lies near 4.1 GHz.

The item stays on `signoff/pending` as `divider_speed`. A counter that reaches 4.5 GHz at ss needs a second flip-flop that does not wait for the first one's slow edge, for instance one that takes the first flip-flop's complementary node, and it is left for later.
