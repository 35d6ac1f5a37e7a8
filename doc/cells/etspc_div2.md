# etspc_div2

etspc_div2 is the 4.0 GHz first stage of the feedback divider, an extended-TSPC toggle of three stages and an output inverter pair. The first two stages are ratioed, and only the third has a clocked device in series with its data device.

| Node | Stage | While ck is high | While ck is low |
|---|---|---|---|
| s1 | M1 (gate z) against M2 (gate ck) over the reset foot M3 | held low by M2 | rises if z is low, else holds |
| s2 | M5 (gate ck) against M6 (gate s1) | holds | precharged, or pulled low by M6 if s1 is high |
| z | M7 (gate s2), M8 (gate ck) over M9 (gate s2) | inverse of s2 | rises if s2 is low, else holds |

With z high, s1 stays low, s2 is precharged in the low phase, and the next rising edge of ck discharges z, so q rises about 80 ps after that edge at tt. With z low, s1 rises, s2 falls and z is pulled high within the next low phase. z therefore falls on every second rising edge, and q is a half-rate clock whose rising edge is tied to ck's rising edge. The high time of q is shorter than half its period (about 37% at 4 GHz, tt), which the following tspc_div2 accepts.

`rstb` low opens the foot M3 and pulls s1 high through M4. s2 is then held low and z high, so q is low and qb high, with the clock running or stopped at either level. After `rstb` rises, q first rises on the second rising edge of ck (the first, if ck was high at the release).

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ck | in | clock from clkbuf, rising edge |
| rstb | in | reset, active low |
| q | out | half frequency, low in reset |
| qb | out | complement of q |

## Sizes

All devices are at L 0.15 µm with one finger.

| Devices | W (µm) | Reason |
|---|---|---|
| M1 | 0.84 P | loses to M2 and M3, so s1 stays below 0.26 V while z is low and ck is high |
| M2, M3 | 1.5 N, 2 N | clocked pull-down and reset foot in series |
| M4 | 0.42 P | reset pull-up on s1 |
| M5 | 1.26 P | precharges s2 within the 100 ps low phase at 5.0 GHz, ss |
| M6 | 3 N | pulls s2 below 0.1 V against M5 |
| M7, M8, M9 | 1.5 P, 1.5 N, 1.5 N | clocked third stage |
| M10 to M13 | 2 P, 1.4 N | q drives the next clock input and the wiring |

The ratioed levels were found by operating-point runs of the two fights alone (`ratio.py` in the scratch folder): s1 low is 0.14 to 0.26 V and s2 low 0.05 to 0.10 V at tt, ss and ff and at the sf and fs skews at both ends of supply and temperature. M6 leaks at most 16 nA with its gate at the s1 low level, which droops the held s2 by a few millivolts in a 2 ns half period.

## Simulated here

Schematic runs of build/xschem/etspc_div2.spice in a scratch folder. The clock is a pulse through 50 Ω into two inverters, the second one sized for the edge, or the clkbuf schematic driven by two 50 Ω sines. The load is a tspc_div2 clock input and 3 fF. Every run counts the q edges over 40 input cycles after settling, and a pass needs every q period within 0.1 input cycles of 2 and both q and qb to swing to within 10% of the rails. Edges are 10 to 90% of ck.

| Corner | ck edge | Frequencies tried (GHz) | Divides by 2 | First failure |
|---|---|---|---|---|
| ss | 28 ps | 0.25 to 8.0 | 0.25 to 6.0 | 6.5 |
| ss | 60 to 68 ps | 0.25 to 8.0 | 0.25 to 5.5 | 6.0 |
| ss | first-cut clkbuf, 0.9 V peak sines | 0.25 to 8.0 | 0.25 to 5.25 | 5.5 |
| tt | 22 to 26 ps | 0.25 to 8.0 | 0.25 to 7.5 | 8.0 |
| tt | 52 to 59 ps | 0.25 to 8.0 | 0.25 to 7.0 | 7.5 |
| ff | 17 to 20 ps | 0.25 to 8.0 | 0.25 to 8.0 | none |
| ff | 45 to 55 ps | 0.25 to 8.0 | 0.25 to 8.0 | none |

The lowest input tried was 0.25 GHz. The sf and fs skews (1.71 V at 125 °C, 1.89 V at −40 °C) pass at 0.25 and 5.0 GHz with both edge rates. Behind the first cut of clkbuf, with 0.6 V peak sines, the ss runs passed only to 4.4 GHz, because that buffer's output stopped toggling at 5.0 GHz. Behind the present clkbuf, driven by the least tank swing over the bank codes, the whole `fbdiv` divides by 32 at 5.0 GHz at tt, ss, ff and at the four crossings, up to 6.0 GHz at ss and 5.5 GHz slow and cold (oscillator bench and scratch runs of its divider deck, `fbdiv` page). Above that, this cell divides by 3 while its clock still toggles.

| Figure at 4.0 GHz, tt | Value |
|---|---|
| Supply current of the cell alone | 0.195 mA |
| ck rising to q rising | 77 to 88 ps (22 to 59 ps edges) |
| ck falling to q falling | 133 to 138 ps |
| ck rising to q rising at ss, 5.0 GHz | 102 to 113 ps |

Reset was run at tt, ss and ff at 4 GHz, with the clock running and stopped low and high: q stayed low and qb high throughout, and division resumed as described above.

The whole `fbdiv` (this cell and four tspc_div2) was run from the same 28 ps pulse buffer: after the first period, `fb` came every 32.00 input cycles at ss 5.0 GHz, tt 4.0 GHz and ff 4.4 GHz, over six `fb` periods each.

Not simulated: mismatch and an extracted layout.
