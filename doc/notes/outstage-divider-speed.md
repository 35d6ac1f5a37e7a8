# Output stage: no count at 5.0 GHz at ss

The plan asks the output stage's dividers to toggle at 5.0 GHz at ss. With the wiring estimate, three scratch runs of the `outdiv` bench's deck at ss with the tank's least swing at 5.0 GHz, one for each spine sizing, gave no output edge in any mode:

1. Spine inverters 10/4, 20/7.5, 56/20 and 80/30 µm with 20/7.5 µm cross-coupled inverters (the committed sizes).
2. First two spine stages at 13/4.8 and 28/10 µm, with the same cross-coupled inverters.
3. As 2, without the cross-coupled inverters.

In run 1, `ck` swung only between 0.25 and 1.39 V at 5.0 GHz, and `cks` between 0 and 0.6 V, so no clock reached the counters. The `make outstage-wiring` target repeats the 5.0 GHz run on the committed stage and records it in runs/outstage_wiring.md.

Cause: `clkbuf` into 50 fF of port wiring and the first spine inverter, followed by four stages that each need most of a 100 ps half cycle at ss, has too little bandwidth at 5.0 GHz. At 4.0 GHz the same path gives rail-to-rail clocks.

The item stays on `signoff/pending` as `divider_speed`. A way forward is a shorter spine with a stronger `clkbuf` output stage, which changes the feedback path too.
