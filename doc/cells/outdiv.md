# outdiv

outdiv divides the buffered oscillator clock by 1, 2 or 3 and drives outbuf through its output `o`. The clock enters on `ck` and `ckb` from clkbuf and passes the stage's own spine drivers, four inverters a side, into `cks` and `ckbs`, the two nets that run through every group of the stage. Local inverters on the spine give the counters their clocks (`ck2`, `ck3`) and the retimers their pair (`kr`, `krb`), so that the heavy counter clocks never load the phases that set the output edges.

The divide-by-2 path is a TSPC toggle and the divide-by-3 path a two-flip-flop TSPC counter (`div3a` low one cycle in three). Each first stage is a NAND with its PMOS in parallel under the clock device and its NMOS in series, so no stage has three PMOS in series. Each divider is retimed on `kr` by an inverter, a transmission-gate master open while `kr` is low and a slave open while it is high, so both edges of `r2_s` and `r3_s` follow the rising edge of `kr`. The divide-by-3 copy `r3c_s` is a flip-flop on the opposite phase: a latch open while `kr` is high reads the retimer's master output `r3_mb`, and a latch open while `kr` is low passes it on the falling edge. The copy's devices equal the retimer's, so `r3_s` and `r3c_s` leave a clock edge through identical paths, whatever the retimer's delay. `div3 = NAND(r3_s, r3c_s)` is high for one and a half cycles in three. The merge `NOR(div3, r2n)` and the divide-by-1 path `NAND(cks, e1)` meet in the output NAND that drives `o`.

## Mode changes and start-up

A mode change is taken on `load`. `load` and `rstb` are retimed on `kr` by a clocked-CMOS flip-flop into `hold`. While `hold` is high, the dividers' enables are low, so each divider finishes its pulse and parks with its output high and `o` low, and the three mode latches follow `m1` to `m3`. The divide-by-1 enable `e1` comes from a clocked inverter that moves only while `cks` is low, when the divide-by-1 output is low anyway, so that output neither starts nor ends with a short pulse. One to two clocks after `load` falls, `hold` falls and only the selected path runs. The output therefore goes break before make, with a low gap as long as the `load` pulse.

`rstb` low forces `hold` high with or without a clock, pulls the counters and the retiming latches to their parked levels, and keeps the mode latches open, so the mode is taken as a level during reset. It also stops the spine: small devices hold `ck_1` low and `ckb_1` high, so the stage has one defined state at DC, where clkbuf's self-biased outputs sit at their thresholds (note "Loop: no operating point at ff with the re-styled output stage"). You must hold the stage in reset until the oscillator runs and release `rstb` then, or issue `load` with the stored mode at every start, because `load` is retimed by the clock. The logic's start-up sequencer does the former.

`active` is a static NOR of `e1`, `en2` and `en3` and an inverter, out of every clock path. It is low in reset, during the break-before-make gap of a mode change and with no mode selected, so the corrector holds its trim while `o` is parked low.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ck | in | clock from clkbuf |
| ckb | in | complement of ck |
| rstb | in | reset, active low |
| load | in | mode strobe, active high, at least four clock cycles long |
| m1 | in | divide by 1 when set |
| m2 | in | divide by 2 when set |
| m3 | in | divide by 3 when set |
| o | out | divided clock into outbuf |
| active | out | high while the divide-by-1 leg or a divider drives `o`, for the corrector |

## Sizes

The schematic is `cells/outdiv.sch`, with the reason for each size beside its device. Every device has L 0.15 µm.

| Part | Size (W in µm, P/N) | Reason |
|---|---|---|
| Spine drivers | 10/4, 20/7.5, 56/20, 80/30 a side | fan-out about 2.5, clkbuf sees one small inverter and the spine's 50 fF is driven here |
| Phase aligner | 20/7.5, cross-coupled at the third stage | about a third of the drive, pulls `ck_3` and `ckb_3` together without latching |
| Local clocks | `ck2` 20/7.5, `ck3` 28/9.5, `kr` and `krb` 20/7.5 | each drives its group's clock gates and 5 fF within 30 ps at ss |
| TSPC first stage | P 5 to 7 in parallel, clock device 6 to 8, N 3 to 4 in series | charges the stage node and its 5 fF in the low half cycle at ss |
| TSPC second stage | precharge P 5 (divide by 2) and 7 (divide by 3), N 7.5 and 7.5 | charges fully in the low half cycle at ss, also on the first count after a mode change, and discharges before the third stage moves, so the output does not dip |
| TSPC third stage | P 14, N 4.5 and 4.5 | full-swing output into 5 fF and the next gates, weak NMOS against the dip |
| Retimers and copy | inverters 12/4.5, master gates 12/4.5, slave gates 10/3 | settle within half a cycle of `kr` at ss; the copy equals the retimer |
| Divider merge | NAND 5.08/2.34, NOR 20.32/3.99 series P | equal rise and fall delays at `o` in divide by 2 and 3 |
| Divide-by-1 path and output | NAND 16/7.5, output NAND 16/9 | drives outbuf's first stage and 5 fF at `o` |
| Load balance | 19.3/7.2 on `ckbs`, 47.4/17.6 on `ckb_3` | gives the two phases equal loads |
| Reset pull on the spine | N 2 on `ck_1`, P 5 on `ckb_1` | win over the first spine inverters at DC, off after reset |
| Mode latches, load retimer, enables | 0.5 to 4 | static, settle within a clock |

## Simulated here

Every schematic run of the stage carries the wiring estimate of `spice/outstage_wiring.spice`: 5 fF on each of the 59 inner nets that drive a gate or join PMOS to NMOS, on `o` and on outbuf's stage outputs, and 50 fF on `ck`, `ckb`, `cks` and `ckbs`. A bench stops with an error when the estimate leaves out such a net of either cell or names a net that the cell lacks. The `outdiv` bench drives clkbuf with the tank's least swing and common mode through the tank's impedance and loads outbuf with 160 fF (doc/measurements.md).

These figures come from `signoff sim signoff/pll.toml outdiv --schematic` (schematic with the estimate, nominal and 10 mismatch samples at each corner, and the two crossing rows), run outside CI on the committed cell:

| Run | duty1_pct | duty2_pct | duty3_pct | `r3_s` to `r3c_s`, ps (rise, fall) |
|---|---|---|---|---|
| tt | 50.88 | 49.99 | 50.09 | 126.0, 125.2 |
| ss | 49.28 | 50.79 | 51.45 | 123.8, 123.3 |
| ff | 48.12 | 48.92 | 49.42 | 126.4, 124.9 |
| slow and cold (ss, 1.71 V, −40 °C) | 48.33 | 49.44 | 51.25 | 124.7, 126.7 |
| fast and hot (ff, 1.71 V, 125 °C) | 53.42 | 50.99 | 50.69 | 125.4, 124.4 |
| tt, 10 mismatch samples | 50.44 to 52.45 | 49.42 to 50.65 | 49.87 to 50.72 | |
| ss, 10 mismatch samples | 46.51 to 54.61 | 50.03 to 51.74 | 51.01 to 52.48 | |
| ff, 10 mismatch samples | 47.94 to 48.89 | 48.53 to 49.37 | 49.27 to 49.83 | |

No run gave a runt pulse, and every mode meets its rows everywhere, divide by 3 with 0.5 points to spare in the highest ss sample. Divide by 1 spreads under mismatch at ss (46.5 to 54.6%), which the plan's duty-cycle corrector is for. The `outstage` bench, which holds the same stage behind clkbuf, gave the same figures within 0.6 points and counted in every mode in all 30 mismatch samples. `make outstage-wiring` sweeps the estimate at ss (runs/outstage_wiring.md): every mode counts and meets its duty from no wiring up to 7 fF a node, and divide by 3 stops at 8 fF. At 5.0 GHz at ss no mode gives an output (note "Output stage: no count at 5.0 GHz at ss").

The stage draws much more than the plan's 3 mW: 14.1 mA at tt in divide-by-1 mode in the `outdiv` bench (12.8 mA at ss, 15.2 mA at ff), most of it in the spine drivers and the local clock inverters. The loop's power row is on `signoff/pending` for that reason, with the attempts in the note "Output stage: power in divide by 1".

## Layout

The stage is not drawn. The earlier drawing, placed in rows by a shared channel router, belonged to the previous circuit and was removed with it. Each cell is to be drawn by its own short Magic script that places the kit's devices by hand in the groups above, once the duty-cycle corrector's trim stage is in outbuf.
