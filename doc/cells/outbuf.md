# outbuf

outbuf is a six-stage tapered inverter chain from the output stage (`a`, driven by outdiv's `o`) into the ADC's 150 fF clock load. It does not invert. Each stage drives about 1.9 times its own input, so that every node reaches its rails within the 125 ps half cycle of divide-by-1 at ss and 125 °C, and every PMOS is about three times its NMOS, which puts each stage's threshold near the middle of the supply and matches its rising and falling delays at ss. The first stage is small, because `o` is the bus that both output legs of outdiv drive.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| a | in | clock from outdiv |
| y | out | clock into the 150 fF load |

## Sizes

| Stage | NMOS W (µm) | PMOS W (µm) | Fingers (N, P) |
|---|---|---|---|
| 1 | 1.0 | 3.0 | 1, 1 |
| 2 | 1.9 | 5.6 | 1, 1 |
| 3 | 3.5 | 10.5 | 1, 2 |
| 4 | 7.2 | 21 | 2, 2 |
| 5 | 12 | 36 | 4, 4 |
| 6 | 20 | 63 | 5, 5 |

No NMOS of length 0.15 µm has a total width between 5 and 7 µm, because the kit's model bin there fails its parameter check (a negative Pclm) and stops the simulation, so stage 4 has 7.2 µm.

## Simulated here

The four-stage chain of the first loop lost up to 11 points of divide-by-1 duty once outdiv's legs drove it, and did not reach its rails at ss (note "outbuf: four stages too slow for divide-by-1 at ss"). In scratch runs of the `outdiv` bench's deck at nominal corners, with the present outdiv, the six-stage chain moved the divide-by-1 duty between `o` and `y` by +0.6 points at tt, +0.8 at ss and +0.5 at ff. A change of 0.5 µm in the first stage's PMOS moved it by 3 to 6 points, so the chain is still sensitive to its first stages at 4 GHz. The figures that count are those of the `outdiv` and `outstage` benches on the extracted netlist in the README's results table. In the `outdiv` bench at tt in divide-by-1 mode outbuf draws about 3.6 mA (schematic).

## Layout

The layout is drawn by `layout/outbuf.tcl` in the same way as outdiv (see the Layout section of the outdiv page), as one band: the NMOS row over the substrate tap and vss rail, a channel of met2 tracks, and the PMOS row in an n-well under the n-tap and vdd rail. Each stage's PMOS and NMOS share a column, with their drains on one x and their gates on one stub, and the stages run left to right from `a` to `y`. The fingers are drawn by the kit's generator with the schematic's nf, and each line of the table in the script gives one device's total W and nf. You build the cell with `make layout`, which writes `build/layout/outbuf.gds`.

| Port | Layer | Place |
|---|---|---|
| vdd | met1 | top rail, left end |
| vss | met1 | bottom rail, left end |
| a | met2 | channel, left end |
| y | met2 | channel, right end |

These are figures of the drawn cell from `signoff run signoff/outdiv.toml --only drc,lvs,pex,lef` (run folder `build/signoff/outdiv`).

| Item | outbuf |
|---|---|
| Cell size | 13.76 by 22.42 µm |
| Area (LVS figure outbuf.area_um2) | 310.2 µm² |
| Wiring capacitance (pex figure outbuf.wiring_fF, default "c" parasitics) | 87.0 fF |
| DRC, kit's KLayout deck and Magic's full rules | no errors |
| LVS | match |

Antenna rules were not run, and the chain has not yet been simulated on its extracted netlist.
