# Output stage: divide by 1 swings fully only near its trim rest at ss

The plan asks that every divide-by-1 cycle reach 10% and 90% of the supply at the load for `trim` anywhere within 0.3 V of its rest, at ss and slow and cold with 1.5 times the wiring estimate. The lean stage of commit 6427df0, which the cell keeps, meets this only within about 0.1 V. The runs below are scratch decks made from the `outdiv` bench's divide-by-1 rest deck of the clean-clone CI run of 6427df0, with `dcc` replaced by a source that holds `trim` and the wiring estimate scaled by 1.5, on the schematic, at ss, 1.71 V and 125 °C unless said otherwise; the `outdiv` bench runs are `signoff sim signoff/pll.toml outdiv --samples 0` (or `--samples 10`) on the working tree on commit 9eb5e4e with the sizes of each attempt.

- At trim 0.845 V `y` peaked at 0.73 V; at 0.945 V (the rest with the estimate itself) it read 45.8% with highs of 1.57 V; at 1.045 V 55.4%. The duty moved about 100 points a volt near the rest.
- `o` itself read 43% at every trim, and the clock trunk `ckbs`, which reaches `o` through the divide-by-1 NAND and the output NAND, peaked at 1.59 V with 42% above half the supply. The trim legs therefore stretch the pulse by about seven points at the rest, where outbuf's first stage (NMOS 1.8 µm, PMOS 4.5 µm, each beside a leg of two 2.5 or 5 µm devices in series) is weak against its own legs. Its output `b1` reached only 0.18 V in its lows at 0.845 V, and every later stage shortened the pulse further.

Attempts:

1. **A stronger first stage with smaller legs** (main devices 3 and 7.5 µm, legs of 2.5 µm NMOS and 3 µm PMOS, the output NAND's devices on `div1_b` 12 µm and its series NMOS 8 µm). The slope near the rest fell to about 33 points a volt, but the rest moved to about 1.05 V, and at 0.75 V `y`'s highs reached 1.51 V, 30 mV under 90%.
2. **The same with 3 µm legs, `ckbs`'s PMOS 11.5 µm in place of 11**, which moves `o` from 44% towards half, and the output NAND's PMOS on `merge` 12 µm in place of 9, which raises divide by 2 and 3. With the source held, divide by 1 stayed full swing from 0.3 to 1.2 V at ss (lowest high 1.58 V at 0.3 V, highest low 0.15 V at 1.2 V), which covers 0.3 V either side of its rest near 0.78 V, and from 0.3 to 1.5 V slow and cold. But the smaller legs pull divide by 2 and 3, whose pull is a half and a third of divide by 1's in points, by only about 2.5 points at ff and -40 °C, and their rests no longer fitted the trim range across corners and mismatch: in the `outdiv` bench, ff mismatch sample 4 left divide by 2 drifting +137 mV/µs at 1.79 V, and slow and cold divide by 2 and 3 drifted -370 to -520 mV/µs down to 0.66 V, pinned at the bottom at about 52%. Divide by 3 at tt also drew 12.95 mW, 50 µW under the stage's 13 mW.
3. **Legs strong enough for divide by 2 at ff** (7.5 µm PMOS and 4.5 µm NMOS legs on the stronger stage of attempt 1). Divide by 2 at ff then reached half with a held trim, but divide by 1 at ss moved 11 points between 0.75 and 0.9 V, and at 0.45 and 1.05 V its highs and lows reached only 1.49 and 0.38 V.

Cause: the trim legs pull five to seven times harder at ss and 125 °C than at ff and -40 °C, where their devices are cold and the main devices strong. Legs large enough for divide by 2 and 3 at ff are steep enough at ss to push divide by 1 past the chain's bandwidth within 0.3 V of its rest, and legs gentle enough for divide by 1 at ss leave divide by 2 and 3 without a rest somewhere between ff and slow and cold.

Not met: the cell keeps the sizes of 6427df0, and the row stays on `signoff/pending` (`dcc_trim_margin`), best figure about 0.1 V either side of the rest at ss (`make dcc-range`, runs/dcc_range.md). The likely way out is a trim whose pull differs by mode: attempt 2's legs in divide by 1, and a second pair of legs whose `trim` gates `dcc` ties off in divide by 1 and joins to `trim` in divide by 2 and 3. Their `a`-driven devices load `o` in every mode, about 9 fF, which costs about 0.1 mW in divide by 1 and 40 µW in divide by 3 at tt, where attempt 2 left 50 µW of the stage's 13 mW, so it needs a saving elsewhere in the stage first. The corrector's memory of each mode's rest (doc/cells/dcc.md) keeps divide by 1 at its own rest after a mode change, which was the case that finding 41 of the design review ran into.
