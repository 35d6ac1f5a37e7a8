# clkbuf

clkbuf turns the tank's two sine outputs into complementary CMOS clocks, with `ck` high while `inp` is above `inn`. Each side is AC coupled through a 200 fF MIM capacitor into an inverter that a res_high_po feedback resistor biases at its own threshold, so the crossings sit at mid-swing at every corner and no bias pin is needed. Two weak cross-coupled inverter pairs tie the sides together, so each edge is the average of the two sides, and a common-mode signal (the tank's second harmonic) moves one side's crossing early and the other's late by the same amount and cancels to first order. Each side ends in a two-stage taper, so `inp` drives the `ck` side and `inn` the `ckb` side, four inversions each. The last stage on `ck` is twice the one on `ckb`, because the output divider puts about 38 µm of gate on `ck` and 14 µm on `ckb`. Two instances are used, one into `fbdiv` and one into the output divider. The input side (capacitors, bias resistors and first inverters) is the same in both and sets the tank's load.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| inp | in | tank output tp |
| inn | in | tank output tn |
| ck | out | CMOS clock, high while inp > inn |
| ckb | out | complement of ck |

## Sizes

| Devices | Size | Reason |
|---|---|---|
| C1, C2 | cap_mim_m3_1, 10 × 10 µm (about 200 fF) | about 20 times the inverter gate, so little swing is lost |
| R1, R2 | res_high_po, 0.35 × 10 µm | bias only, far above the 200 Ω of the capacitor at 4 GHz |
| M1 to M4 | 1.5 µm N, 3 µm P | full swing from 0.5 V peak at ss |
| M5 to M8 | 0.42 µm N, 0.84 µm P | weak enough that 0.5 V peak still flips them |
| M9 to M12 | 2 µm N, 4 µm P | second stage |
| M13 to M16 | 0.84 µm N, 1.68 µm P | second cross-coupled pair |
| M17 to M20 | 4 µm N, 8 µm P, two fingers | taper, the same load on `a2` and `b2` as before the taper was added |
| M21, M22 | 8 µm N, 16 µm P, two fingers | `ck`, about 38 µm of output divider gate and 10 fF of wiring |
| M23, M24 | 4 µm N, 8 µm P, two fingers | `ckb`, about 14 µm of gate, so both outputs have similar edges |

## Simulated here

Schematic runs (build/xschem/clkbuf.spice) with tank-like sines through 50 Ω at 4.0 GHz, 40 mV of second-harmonic common mode, 30 fF on each output, 60 cycles. Duty of `ck` at vdd/2:

| Case (peak, common mode, second-harmonic phase) | tt | ss | ff | tt mismatch, seed 1 |
|---|---|---|---|---|
| 0.5 V, 0.6 V, 0° | 50.80% | 50.01% | 49.33% | 49.77% |
| 0.5 V, 0.6 V, 90° | 51.01% | 49.56% | 49.79% | 49.80% |
| 0.9 V, 0.8 V, 0° | 50.05% | 49.83% | 49.36% | 49.52% |
| 0.7 V, 0.7 V, 180° | 50.49% | 50.53% | 49.71% | 49.70% |
| 0.7 V, 0.7 V, no harmonic | 50.30% | 50.31% | 49.49% | 49.59% |

The table and the delay figures below it were taken with the earlier single 4/8 µm output stage and have not been rerun with the taper. The supply current was then 1.13 to 1.31 mA with 30 fF loads, and 0.82 mA at tt in the feedback path (etspc_div2 on `ck`, 5 fF on `ckb`). The delay from the input crossing to `ck` at vdd/2 was 118 to 197 ps (50 Ω source included).

With the taper, a scratch run of clkbuf into `fbdiv` (schematic netlists, the same sines through 50 Ω, 5 fF on `ckb`, 20 ns) gave a clkbuf supply current of 1.28 mA at tt (1.17 mA at ss, 1.39 mA at ff), and `fb` kept its 8.0 ns period at 4.0 GHz at ss and ff. In the output stage bench the output instance draws 1.74 mA at tt in ÷1 mode. The extra stage adds one inverter delay from the input to `ck`, which was not measured.

The small-signal input admittance of one side at its bias point (tt, 4 GHz, AC analysis) is 139 µS in parallel with 1.1 fF, which the tank sees as about 7.2 kΩ. Only one mismatch sample was run, and the large-signal input load was not measured.
