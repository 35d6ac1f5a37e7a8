# outbuf

outbuf is a four-stage tapered inverter chain from the output stage (`a`, driven by outdiv's `o`) into the ADC's 150 fF clock load. It does not invert. The inner stages drive about 1.9 times their own input and the last about three times, into the load. With only two inner nodes a short divide-by-1 pulse loses little at ss and 125 °C, where each edge takes most of the 125 ps half cycle with 5 fF of wiring on it. The first stage has P/N 2.5 with its trim legs at mid-range, which puts its threshold near the middle of `a`'s slow edges, and the later stages have P/N 3, which balances the chain at ss, where the PMOS is relatively weakest (notes "Output stage: outbuf shrinks the pulse at ss under its wiring" and "Output stage: power in divide by 1").

The first stage carries the duty trim of the corrector (doc/cells/dcc.md). Two legs lie in parallel with its inverter: a PMOS driven by `a` in series with a PMOS whose gate is `trim`, and an NMOS driven by `a` in series with an NMOS whose gate is `trim`. Raising `trim` strengthens the pull-down and weakens the pull-up, so `b1` falls earlier and rises later and the duty of `y` rises. The shift is a fixed time, so the same trim moves divide by 3 about a third as far as divide by 1. Beyond the range where the output still toggles, `y` stops low for a low `trim` and high for a high one, so the corrector's loop still turns the right way there. The NMOS legs are 2.5 µm each. Divide by 1 then reaches 57.5% at ff and -40 °C, where the legs pull least, 0.5 points short of the plan's 8 above half; wider legs reach further but stretch a divide-by-1 cycle after reset at ss and 125 °C (note "Corrector: divide-by-1 trim range short upward at ff").

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| a | in | clock from outdiv |
| trim | in | duty trim from dcc, from about 0.2 V to the supply |
| y | out | clock into the 150 fF load |

## Sizes

The schematic is `cells/outbuf.sch`.

| Stage | NMOS W (µm) | PMOS W (µm) | Fingers (N, P) |
|---|---|---|---|
| 1 | 1.8 | 4.5 | 1, 1 |
| 1, trim legs | 2.5 and 2.5 in series | 5 and 5 in series | 1, 1 |
| 2 | 4 | 12 | 1, 2 |
| 3 | 7.5 | 22.5 | 2, 3 |
| 4 | 12 | 36 | 3, 4 |

No NMOS finger is between 5 and 7 µm wide, because the kit's model bin there fails its parameter check.

## Floorplan

The cell is about 32 by 8 µm, one group for each stage in a row from `a` at the left to `y` at the right edge, which faces the 150 fF load. The first group, about 5 by 8 µm, holds the first stage and its two trim legs, with `trim` entering from dcc above it. The later groups are about 5, 8 and 12 µm wide, their fingers side by side. Each stage output runs into the next group's gates: `b1` about 10 µm (0.9 fF), `b2` 15 µm (1.4 fF) and `b3` 20 µm (1.8 fF) in `spice/outstage_wiring.spice`. `a` is outdiv's `o`, counted there (20 µm, 1.8 fF).

## Simulated here

The figures that count are those of the `outdiv` bench, whose runs carry the wiring estimate on outbuf's three inner nodes (doc/cells/outdiv.md). In the `outdiv` bench at tt in divide by 1 (`signoff sim` on commit fad832c, schematic with the estimate), outbuf and dcc together draw 2.46 mA, against 5.06 mA for the six-stage chain that the four stages replaced. The cell is not drawn yet.

## Layout

`layout/outbuf.tcl` draws the cell at 33.2 by 8.1 µm, one group for each stage from `a` at the left to `y` at the right edge. Every device comes from the kit's generator with its gates horizontal, so the wide fingers lie along the cell, PMOS above and NMOS below a 1.3 µm channel. Each trim leg is a two-finger device whose inner contact is removed, so `tp_x` and `tn_x` are bare shared diffusion. The gates of stages 2 to 4 are strapped on li at both ends of their fingers and joined by an li bar in the channel, because the 7.5 and 9 µm fingers fed from one end would add 15 to 20 ps of poly delay. `y` leaves on a 1.05 µm bar of met1 and met2, and the rails are met1 and met2 over continuous taps.

`make setup netlist layout`, then `signoff run signoff/outdiv.toml --only drc,lvs` on the drawing of commit e92c4d2 gave zero errors in the kit's KLayout deck and in Magic's full rules, and an LVS match (area 268.92 µm²). `signoff extract signoff/outdiv.toml outbuf` gave the total capacitance below on the extracted layout, summed over every capacitor on the net (ground and coupling).

| Net | Extracted (fF) | Estimate (fF) | Class limit (fF) | Drawn length, about (µm) |
|---|---|---|---|---|
| b1 | 4.19 | 0.9 | 4 | 17 |
| b2 | 5.49 | 1.4 | 4 | 23 |
| b3 | 9.26 | 1.8 | 4 | 30 |

All three nets are over their estimate and over the 4 fF limit of their class. Most of it is coupling to the rails' nets (b3: 3.91 fF to `vdd`, 2.43 fF to `vss`), where the drain columns cross the source strips and the gate straps run beside them, and the rest is coupling to the neighbouring stages (b3: 1.70 fF to `y`, 1.23 fF to `b2`). `a` carries 1.63 fF and `trim` 1.36 fF inside the cell. The schematic has not been simulated with these figures.

Because the inner nets miss their class, the drawing is not listed in `signoff/outdiv.toml` or `signoff/pll.toml`, and every bench still runs the schematic with the estimate. The wiring row of the between class held with the drawing listed would fail at 9.26 fF (`signoff run signoff/outdiv.toml` on the working tree after merging the drawing). The cell must be redrawn with shorter drain columns kept off the source strips before it replaces the schematic.
