# Feedback divider: leakage on the last stage's floating nodes

## Concern

The last `tspc_div2` of `fbdiv` takes 250 MHz and gives the 125 MHz feedback clock, so its dynamic nodes float for 2 ns a half-cycle. Its stacks are minimum devices (0.42 µm N, 0.84 µm P), and `x` floats low against 1.26 µm of off PMOS (M2 and M5) with only the 0.42 µm M3 leaking the other way. If `x` leaked up past the NMOS threshold, `y` would discharge and the stage would toggle early or twice. Nothing had been run on it above 27 °C or with mismatch.

## Check

A scratch deck ran the third and fourth stages of `fbdiv` from a 500 MHz clock through 1 kΩ with 50 ps edges, the detector's `ref` input as the load, on the schematic netlist with junction areas, 12 output cycles a run. It counted the output edges, timed each output edge from its clock edge, and took the largest drift of `x`, `y` and `z` over each float window. Slower clocks stretched the float windows to find the margin.

At ss, 1.71 V and 125 °C, the nominal run and 10 mismatch seeds all divided correctly. `x` drifted by at most 8 mV in 2 ns, and by 155 mV with 40 ns floats. At ff, 1.71 V and 125 °C (the fast and hot crossing), the nominal run and 10 seeds also divided correctly, with `x` rising by 118 to 162 mV in 2 ns. There the stage still divided with 10 ns floats (`x` rose 594 mV) and failed with 20 ns. The figures are on the cell's page.

## Result

The stage holds at every sign-off corner and at the fast and hot crossing, with a float-time margin of more than twenty at ss and between five and ten at fast and hot. No node drifts enough to move an edge, so the cell is unchanged. If the feedback divider is ever clocked far below 4 GHz (a lower reference or a larger N), the fast and hot case must be run again, because leakage rather than speed then sets the limit.
