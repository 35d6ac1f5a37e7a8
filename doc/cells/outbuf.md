# outbuf

outbuf is a four-stage tapered inverter chain from the output stage (`a`, driven by outdiv's `o`) into the ADC's 150 fF clock load. It does not invert. The inner stages drive about 1.9 times their own input and the last about three times, into the load. With only two inner nodes a short divide-by-1 pulse loses little at ss and 125 °C, where each edge takes most of the 125 ps half cycle with 5 fF of wiring on it. The first stage has P/N 2.5, which puts its threshold near the middle of `a`'s slow edges, and the later stages have P/N 3, which balances the chain at ss, where the PMOS is relatively weakest (notes "Output stage: outbuf shrinks the pulse at ss under its wiring" and "Output stage: power in divide by 1").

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
| 2 | 4 | 12 | 1, 2 |
| 3 | 7.5 | 22.5 | 2, 3 |
| 4 | 12 | 36 | 3, 4 |

No NMOS finger is between 5 and 7 µm wide, because the kit's model bin there fails its parameter check.

## Simulated here

The figures that count are those of the `outdiv` and `outstage` benches, whose runs carry the wiring estimate on outbuf's three inner nodes (doc/cells/outdiv.md). In scratch runs of the `outdiv` bench's deck (schematic with the estimate, nominal devices), outbuf draws 2.50 mA at tt in divide-by-1 mode, against 5.06 mA for the six-stage chain it replaced. The cell is not drawn yet.
