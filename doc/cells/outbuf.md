# outbuf

outbuf is a six-stage tapered inverter chain from the output stage (`a`, driven by outdiv's `o`) into the ADC's 150 fF clock load. It does not invert. Each stage drives about 1.6 times its own input, so that every node reaches its rails within the 125 ps half cycle of divide-by-1 at ss and 125 °C with 5 fF of wiring on it. The first stage has P/N 2.5, which puts its threshold near the middle of `a`'s slow edges, and the later stages have P/N 3, which balances the chain at ss, where the PMOS is relatively weakest (note "Output stage: outbuf shrinks the pulse at ss under its wiring").

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| a | in | clock from outdiv |
| y | out | clock into the 150 fF load |

## Sizes

The schematic is `cells/outbuf.sch`.

| Stage | NMOS W (µm) | PMOS W (µm) | Fingers (N, P) |
|---|---|---|---|
| 1 | 2.4 | 6 | 1, 1 |
| 2 | 4.5 | 13.5 | 1, 2 |
| 3 | 7.5 | 22.5 | 2, 3 |
| 4 | 12 | 36 | 3, 4 |
| 5 | 18 | 54 | 4, 6 |
| 6 | 27 | 81 | 6, 9 |

No NMOS finger is between 5 and 7 µm wide, because the kit's model bin there fails its parameter check.

## Simulated here

The figures that count are those of the `outdiv` and `outstage` benches, whose runs carry the wiring estimate on outbuf's five inner nodes (doc/cells/outdiv.md). In the `outdiv` bench at tt in divide-by-1 mode outbuf draws 5.06 mA (schematic with the estimate). The cell is not drawn yet.
