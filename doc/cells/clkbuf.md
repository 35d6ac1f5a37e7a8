# clkbuf

clkbuf turns the tank's two sine outputs into complementary CMOS clocks, with `ck` high while `inp` is above `inn`. Each side is a chain of four inverters, `inp` into the `ck` side and `inn` into the `ckb` side. Every stage is AC coupled through a MIM capacitor and biased at its own threshold by a `res_high_po` from its output back to its gate, so no stage needs a bias pin and each one slices its input at the middle of that input's swing at every corner. Because the driver's gate is biased the same way, the mean of `ck` follows the mean of its gate, which holds the duty near half even where the driver's threshold is not at `vdd`/2.

Nothing in the cell is cross-coupled, so nothing latches. A small input moves every node a little and the chain's gain does the rest, with no held state to overturn and no hysteresis. The two sides share only the supply, which makes the first stage a pseudo-differential pair and the duty reference of the output path. The tank's second harmonic is common to both inputs, but the chain's gain falls with frequency, so it reaches the limiting stages several times weaker than the fundamental, and over every phase of a second harmonic at 9% of a 0.4 V swing it moves the duty of `ck` by under 0.1 point at tt and 0.25 point at ss.

The first three stages are low-threshold devices. A regular-threshold inverter biased at its own threshold carries about a tenth of its tt current at ss, 1.71 V and -40 °C, where its two thresholds add up to more than the supply, and gives almost no gain there. The low-threshold inverter keeps about 40% of its tt current at that crossing. The driver is a regular-threshold inverter, because its input already swings most of the way between the rails.

Two instances are used, one into `fbdiv` and one into the output divider. They are the same cell, so the tank sees the same load on both sides.

## Ports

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
| C1, C2 | cap_mim_m3_1, 8 × 8 µm | about four times the first stage's gate, so the tank's swing reaches the gate |
| R1, R2 | res_high_po, 0.35 × 40 µm | bias of the first stage, long so that the tank sees little of it |
| M1 to M4 | pfet_01v8_lvt 6/0.35, nfet_01v8_lvt 7/0.15 | first stage, 2.1 and 1.05 µm² of gate for matching, threshold near `vdd`/2 |
| C3 to C6 | cap_mim_m3_1, 6 × 6 µm | coupling into the second and third stages |
| R3 to R6 | res_high_po, 0.35 × 10 µm | bias of the second and third stages |
| M5 to M12 | as M1 to M4 | second and third stages, still fed by sine-like nodes at small inputs |
| C7, C8 | cap_mim_m3_1, 10 × 10 µm | coupling into the drivers, several times their gate |
| R7, R8 | res_high_po, 0.35 × 10 µm | bias of the drivers at their own thresholds |
| M13, M14 | pfet_01v8 25, nfet_01v8 10, L 0.15, two fingers | `ck`, the output stage's first spine inverter and 50 fF of wiring, P/N 2.5 for a threshold near `vdd`/2 |
| M15, M16 | as M13, M14 | `ckb`, the same load as `ck` (note "Start-up at ss: ckoutb short of full swing with the re-styled output stage") |

## Simulated here

The oscillator bench (`benches/vco.py`) finds at its corner the least swing a side at which the feedback instance still drives `etspc_div2` and one `tspc_div2` cleanly at 5.0 GHz, from sines on the tank's own common mode and second harmonic through 75 Ω. A swing passes only when `ck` itself toggles rail to rail once an input cycle and both dividers count exactly. The bench prints that swing, read at the buffer's pins, as `clkbuf_least_swing_v`, and `clock_margin`, the least tank swing over the codes divided by it. It then drives the buffer with the least tank swing and checks that the whole `fbdiv` behind it divides by 32 at 5.0 GHz. The oscillator's page describes the search.

| Corner (oscillator bench, schematic) | tt | ss | ff | slow and cold |
|---|---|---|---|---|
| least swing a side at the pins, 5.0 GHz | 17.7 mV | 50.0 mV | 12.2 mV | 107 mV |
| least tank swing over the codes | 0.547 V | 0.507 V | 0.595 V | 0.394 V |
| clock_margin | 30.9 | 10.1 | 48.7 | 3.67 |

The chain has a small-signal gain of about 50 at 5.0 GHz at tt, which is why it clocks the divider from under 20 mV a side there (doc/notes/vco-clock-margin.md). Slow and cold, where its low-threshold inverters carry the least current, it needs 107 mV.

The figures below predate the re-styled output stage and its equal drivers. They come from scratch runs of the schematic netlist (build/xschem/clkbuf.spice) with sines through 75 Ω and 20 fF, 4.0 GHz, a second harmonic of 9% of the swing at 90°, common mode 0.56 V, 40 cycles. The output load is 60 fF on `ck` and 25 fF on `ckb` (about the output divider's gate) with 10 fF of wiring on each, and the feedback load is `etspc_div2` followed by `tspc_div2`. Duty is read at `vdd`/2 over the last 20 cycles.

| Case | tt | ss | ff | slow and cold |
|---|---|---|---|---|
| `ck` duty, output load, 0.15 V a side | 50.50% | 51.33% | 49.48% | 47.48% |
| `ck` duty, output load, 0.4 V a side | 50.76% | 51.70% | 49.74% | 48.05% |
| `ck` duty, output load, 0.8 V a side | 50.80% | 51.73% | 49.90% | 47.93% |
| `ckb` duty, output load, 0.4 V a side | 51.16% | 52.18% | 50.86% | 49.10% |
| supply, output load, 0.4 V a side | 2.68 mA | 2.27 mA | 3.20 mA | 2.10 mA |
| supply, feedback load, 0.4 V a side | 2.16 mA | 1.82 mA | 2.64 mA | 1.67 mA |

Six mismatch samples (the kit's mismatch on, seeds 1 to 6) at 0.4 V a side with the output load read 50.70 to 50.85% at tt and 51.62 to 51.81% at ss. The `ck` duty stays within 47.5 to 51.8% over the four cases, inside the ±3 points that the output path allows the cell.

The small-signal input admittance of one side at 4.0 GHz (AC run, both inputs at 0.6 V) is 154 µS in parallel with 20.5 fF at tt and 132 µS with 19.7 fF at ss. With two instances each tank node carries about 41 fF and 0.3 mS from the buffers.

The first cut of this cell, with latching cross-coupled pairs, needed 0.49 V a side at ss and 0.66 V slow and cold at 4.0 GHz (doc/notes/clkbuf-small-swing.md).

Not simulated here: an extracted layout, and mismatch at ff or at the crossings.
