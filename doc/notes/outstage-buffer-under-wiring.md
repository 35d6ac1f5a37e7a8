# Output stage: outbuf shrinks the pulse at ss under its wiring

With 5 fF on each of its stage outputs, the six-stage `outbuf` (P/N 3, fan-out about 1.9) lost the divide-by-1 output at ss: in scratch runs the duty went 53.5% at `o`, 49.1% at `b1`, 35.4% at `b3` and nothing at `b5`. Chains of P/N 2.6, 3.0 and 3.3 showed the same drift of 2 to 3 points a stage pair at ss, while at tt they drifted under 0.5 points.

Cause: at ss and 125 °C every stage's edge took most of the 125 ps half cycle, so a pulse that left one stage short did not reach the rail and came out shorter from the next. The drift depended on P/N because the PMOS is relatively weaker at ss, and a uniform P/N of 4 that balanced ss moved the first stage's threshold far from the middle of `o`'s slow edges.

Fix: a lower fan-out of about 1.6 a stage (6/2.4 µm up to 81/27 µm), P/N 2.5 in the first stage for a threshold near mid-supply and P/N 3 in the rest. Scratch runs with the estimate then gave 48.0 to 54.3% in divide by 1 over the three corners and both crossings. Divide by 1 still spreads under mismatch, which the duty-cycle corrector of the plan is for.

Later, to save power, outbuf became four stages: 6/2.4, 12/4, 22.5/7.5 and 36/12 µm, fan-out about 1.9 in the two inner stages and about 3 into the load. With only two inner nodes the pulse loses little, and in scratch runs at tt, ss, ff, slow and cold and fast and hot every mode stayed within about a point of the six-stage chain while the buffer's current fell from 5.06 to 2.50 mA at tt. A first stage lighter than 6/2.4 µm lost the divide-by-1 pulse at ss (27% with 4/1.5 µm), because its slow output no longer swung fully.
