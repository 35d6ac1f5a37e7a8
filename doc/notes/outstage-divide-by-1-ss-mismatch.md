# Output stage: divide-by-1 at ss under mismatch

With the six-stage `outbuf` and the two-leg `o` bus, the `outdiv` bench met every duty row at tt and ff and at nominal ss on the schematic, but divide-by-1 at ss under mismatch read 47.8 to 57.1% (standard deviation 3.1 points, 2 of 10 samples above 55%). Sample 10 was the worst in every attempt. Probing it showed no single cause. `ckb` read 50.8% and each stage from the leg to `y` added between 0.6 and 1.9 points in the same direction, because at ss and 125 °C the edges take about half of the 125 ps half cycle and a small threshold shift moves the crossing of a slow edge a long way.

Three attempts are recorded here, all schematic runs of the `outdiv` bench at ss with 10 mismatch samples (`signoff sim signoff/pll.toml outdiv --corner ss`).

1. Four-stage `outbuf` with every stage's PMOS tuned for equal rise and fall at ss. Nominal ss gave 48.9%, but a 1 µm change of one PMOS moved it by 18 points and the first stage did not reach its rails, so no sample run was worth making.
2. Six stages with a fan-out of about 1.9 and PMOS three times the NMOS (the present design). Nominal ss 52.0%, samples 47.8 to 57.1%, standard deviation 3.1 points.
3. The first three stages of attempt 2 at twice the width, for less mismatch. The spread fell to a standard deviation of 2.3 points, but the mean moved up by about 4 points, and the samples read 53.3 to 60.6% (6 above 55%). Attempt 2 was kept.

What is left is to make the edges faster at ss (low-threshold devices in the first stages, or fewer stages at 4 GHz) or to add a duty-cycle corrector around `outbuf`, which is an architecture change and needs its own review.

Since then outbuf has become four stages, for power (notes "Output stage: outbuf shrinks the pulse at ss under its wiring" and "Output stage: power in divide by 1").
