# outbuf

outbuf is a four-stage tapered inverter chain from the output stage (`a`, driven by outdiv's `o`) into the ADC's 150 fF clock load. It does not invert. The input stage is large enough for outdiv's NAND3 to drive with sharp edges, each stage drives about twice its own input, and every PMOS is 2.15 to 2.3 times its NMOS so that the rising and falling delays from `a` to `y` match.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| a | in | clock from outdiv |
| y | out | clock into the 150 fF load |

## Sizes

| Stage | NMOS W (µm) | PMOS W (µm) | Fingers |
|---|---|---|---|
| 1 | 1.5 | 3.4 | 1 |
| 2 | 4.0 | 9.2 | 2 |
| 3 | 8.0 | 18.4 | 4 |
| 4 | 20.0 | 43.0 | 5 |

No NMOS of length 0.15 µm has a total width between 5 and 7 µm, because the kit's model bin there fails its parameter check (a negative Pclm) and stops the simulation.

## Simulated here

The chain was run alone from its schematic sizes, driven at 4.0 GHz by a kit inverter (N 1.5, P 3.0 µm) from a pulse with 30 ps edges through 100 Ω, into 160 fF. The delays are taken at vdd/2 from `a` to `y`.

| Corner | Rising delay (ps) | Falling delay (ps) | Duty at `y` minus duty at `a` (points) | Swing at `y` (V) |
|---|---|---|---|---|
| tt | 145.4 | 147.4 | +0.8 | -0.05 to 1.87 |
| ss | 177.6 | 177.5 | 0.0 | -0.04 to 1.74 |
| ff | 113.4 | 115.0 | +0.6 | -0.04 to 1.98 |

The earlier chain (1.0/2.2, 2.4/5.4, 4.5/10.2 and 15/35.1 µm) lost 5 points of duty at ss and reached only 1.58 V at `y`. In `benches/outdiv.py` at tt in ÷1 mode outbuf draws 2.50 mA, and 2.68 mA at ff. These are schematic figures and the stand-alone runs are not part of CI.
