# Corrector: divide-by-1 trim range short upward at ff

The plan's corrector moves the divide-by-1 duty about 8 points either side of half over its trim range. With NMOS trim legs of 2.5 µm in series with 2.5 µm in `outbuf`'s first stage, holding `trim` at 1.7 V in divide by 1 gives 57.48% at ff, 1.89 V and -40 °C (`make dcc-range CORNER=ff`, schematic, commit 59b75e1 and again on the present cell). That is 0.5 points short upward. The same legs give 38.1 to 69.5% at tt and 40.5% downward at ff.

Cause: at ff the main inverter of the first stage is strong against its trim legs, so the legs move its edges least. The upward side is set by the NMOS legs, which are on while `trim` is high.

Attempts:
1. **2.5 µm legs** (the present cell): 57.48% at ff. Divide by 1 after reset at ss and 125 °C, with trim at half the supply, passes all 36 mode changes.
2. **3.5 µm legs**: 60.0% at ff, and 38.1 to 76.0% at tt (`make dcc-range` at tt, ss and ff on commit fc4f889). But the ss section showed that divide by 1 at ss and 125 °C toggles only near 0.8 V of trim: it gave 42.5% there and stopped at 0.5 and 1.1 V. With trim at half the supply after reset, 12 of the 36 mode changes at ss failed (`make mode-changes CORNER=ss`). Each failing case read a 270 ps cycle and a runt under 50 ps at 3.86 ns, 1.9 ns after reset, in the old divide-by-1 mode. The loop bench slow and cold, started from half the supply, also lost `clk_out` for three feedback periods (note "Loop: clk_out stopped for 30 ns slow and cold with trim at half the supply").
3. **3.0 µm legs**: a scratch rerun of the failing mode change at ss (1 to 2, first phase, no skew) still read a 263 ps divide-by-1 cycle at 3.88 ns, with no runt. The 2.5 µm legs passed the same deck.

The divide-by-1 duty at ss and 125 °C is close to the output stage's bandwidth, so the same trim moves it much more steeply than at ff. With the 2.5 µm legs, divide by 1 at ss read 37.7% at 0.8 V and 82.6% at 1.1 V, and gave no whole cycles at 0.2, 0.5, 1.4 and 1.7 V (`make dcc-range CORNER=ss`). The wider legs moved the first divide-by-1 cycles after reset, at half the supply, far enough to stretch one; the 2.5 µm legs did not. So the cell keeps the 2.5 µm legs, and the divide-by-1 range stays listed as unmet (`dcc_range` on `signoff/pending`), best figure 57.5% upward at ff. A fix needs a trim whose pull does not grow as the stage slows: for example, a reset level of `trim` nearer the slow corners' rests, or legs that act on a later, faster stage.
