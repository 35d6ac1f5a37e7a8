# outdiv

outdiv divides the buffered oscillator clock by 1, 2 or 3 and drives outbuf through its output `o`. Two equal tri-state inverters (legs) drive `o`. The divide-by-1 leg takes `ckb`, so `o` follows `ck`. The divider leg takes the divide-by-2 and divide-by-3 outputs merged by a NAND2 and an inverter, which works because each divider parks high when it is not selected. Each leg has two devices in series on either side, the enable at the rail and the data next to `o`, so both legs rise and fall alike and their balance tracks across corners. A small NMOS parks `o` low while neither leg is enabled.

The divide-by-2 path is a TSPC toggle and the divide-by-3 path a two-flip-flop TSPC counter whose output `div3a` is high one cycle in three. The next-state logic (the enables and the divide-by-3 NOR) is merged into the first stage of each TSPC flip-flop, in the extended-TSPC manner of divide-by-2/3 prescalers. A TSPC output rises more slowly than it falls, so each divider is retimed by a master-slave flip-flop on `ck`, whose output edges both follow the rising edge of `ck`. The divide-by-3 copy `r3c` is `r3` passed half a cycle later by a transmission gate open while `ck` is low, through the same gate and inverters as `r3`, and the NOR of the two is low 1.5 cycles in 3. `o` is high exactly while that NOR is low.

## Mode changes and start-up

A mode change is taken on `load`. `load` and `rstb` are retimed on the rising edge of `ck` by a clocked-CMOS flip-flop into `hold`. While `hold` is high, the dividers' enables are low, so each divider finishes its pulse and parks with `o` low, and the three mode latches follow `m1` to `m3`. The divide-by-1 enable `e1` is a clocked NOR of `hold` and the mode that moves only while `ck` is low, which is when its leg drives `o` low, so the divide-by-1 output neither starts nor ends with a short pulse. One to two clocks after `load` falls, `hold` falls and only the selected path runs. The output therefore goes break before make, with a low gap as long as the `load` pulse.

`rstb` low forces `hold` high with or without a clock, pulls `e1`, the dividers and their retiming nodes low, and keeps the mode latches open, so the mode is taken as a level during reset. You must hold the stage in reset until the oscillator runs and release `rstb` then, or issue `load` with the stored mode at every start, because `load` is retimed by the clock. The logic's start-up sequencer does the former.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ck | in | clock from clkbuf, full swing |
| ckb | in | complement of ck |
| rstb | in | reset, active low |
| load | in | mode strobe, active high, at least four clock cycles long |
| m1 | in | divide by 1 when set |
| m2 | in | divide by 2 when set |
| m3 | in | divide by 3 when set |
| o | out | divided clock into outbuf |

## Sizes

Every device has L 0.15 µm.

| Part | Size (W in µm) | Reason |
|---|---|---|
| Output legs | P 12 in two fingers, N 3.5, two in series on either side | edges at `o` fast enough for divide-by-1 at ss, equal legs |
| Divider merge | NAND2 P 3.5, N 2; inverter P 4, N 1.5 | drives the divider leg's 15.5 µm of gate |
| Park | NOR2 P 2, N 0.5; pull-down N 1 | holds `o` low in hold and between modes only |
| Divide-by-1 enable | clocked NOR P 3 in a stack of three, N 1; inverter P 2, N 1 | settles within the low phase of `ck` at ss |
| TSPC first stage | P 2.0 each in the stack, N 0.6 | three PMOS in series for the NOR stages |
| TSPC second stage | P 1.5, N 2.25 | precharge and discharge of `y` through the drawn wiring |
| TSPC third stage | P 3.0, N 1.5 | drives the retiming and the counter feedback; a wider PMOS loads `y` and made divide by 3 count four |
| Retiming flip-flops | gates N 1.0, P 2.0, inverters N 1.0, P 2.0 | settle within half a cycle at ss |
| Divide-by-3 master, clocked inverter | N 0.75, P 1.5 in each stack | light on `div3a` |
| `r3` and `r3c` inverters | N 1.0, P 2.0 | the same on both, so the copy's delay matches |
| Divide-by-3 NOR | P 3.5 in series, N 1.15 | equal rise and fall into the merge NAND |
| Load retiming, hold | clocked inverters P 2, N 1; NAND2 P 1, N 1 | only needs to settle within a clock |
| Mode latches | transmission gates N 0.5, P 1; inverters N 0.5, P 1 | static, so the mode holds with the clock stopped |

`ck` carries about 35 µm of gate and `ckb` about 26 µm, against clkbuf drivers of 35 and 24 µm.

## Simulated here

The figures that count are those of the `outdiv` and `outstage` benches on the extracted netlist in the README's results table. The `outdiv` bench measures the least tank swing and its common mode with a short run of the oscillator itself, drives clkbuf with that swing at 4.0 GHz through half the tank's impedance, and loads outbuf with 160 fF (doc/measurements.md). In its schematic runs at the three corners with 10 mismatch samples each, made before the stage was drawn and before the TSPC second and third stages were widened for the drawn wiring (from P 1.0, N 1.5 and N 1.0), the duty read:

| Run (schematic, `outdiv` bench) | duty1_pct | duty2_pct | duty3_pct | runt_pulses |
|---|---|---|---|---|
| tt | 48.02 | 49.16 | 49.57 | 0 |
| ss | 51.96 | 49.03 | 49.74 | 0 |
| ff | 47.60 | 50.68 | 51.29 | 0 |
| tt, 10 mismatch samples | 46.34 to 49.92 | 48.05 to 49.90 | 48.84 to 50.00 | 0 |
| ss, 10 mismatch samples | 47.77 to 57.12 (2 above 55) | 47.66 to 50.07 | 48.50 to 51.41 | 0 |
| ff, 10 mismatch samples | 46.62 to 48.69 | 50.03 to 51.10 | 50.79 to 51.64 | 0 |

Divide-by-1 under mismatch at ss is the weak case (a standard deviation of 3.1 points there, against 1.2 at tt and 0.7 at ff), because the edges at ss take about half of the 125 ps half cycle (note "Output stage: divide-by-1 at ss under mismatch"). `make mode-changes` ran the six mode changes at each divide-by-3 phase with the mode bits skewed by 0 and by 300 ps at tt and ss on the schematic, with no runt pulse (runs/mode_changes.md). After a change into divide-by-1 the first high pulse is 82 to 86 ps at tt against the 125 ps half cycle, short but above the runt limit of 50 ps, because `e1b` reaches the leg's PMOS one gate after `e1`. At tt in divide-by-1 mode outdiv draws about 0.34 mA, outbuf 3.6 mA and clkbuf 2.5 mA (schematic).

On the extracted netlist the stage does not yet work at 4.0 GHz. The TSPC dividers miscount and the divide-by-1 enable turns on late, because the channel tracks of the drawn rows put 5 to 35 fF of wiring on dynamic and control nets that carry 3 to 6 fF in the schematic (note "TSPC wiring in the drawn output stage"). The duty rows therefore stay in `signoff/pending`.

## Layout

The layout is drawn by `layout/outdiv.tcl`, a Magic script that places the kit's own device generators (`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, with their contacts and no guard ring) and wires them itself. The row and wiring procedures it shares with outbuf are in `layout/rows.tcl`. You build both cells with `make layout`, which writes `build/layout/outdiv.gds` and `build/layout/outbuf.gds`, and you check them with `signoff run signoff/outdiv.toml --only drc,lvs,pex`.

![outdiv and outbuf layouts](../img/outstage_layout.png)

The cell is folded into two bands on one vdd rail and one n-well. Each band has an NMOS row over a substrate tap and vss rail, a PMOS row beside the shared n-tap and vdd rail, and a channel of horizontal met2 tracks between the two rows. Every source, drain and gate of a device has its own met1 stub at its own x. A stub on a rail net runs straight to the rail, and every other stub runs into the channel and lands on its net's track with one via. A net used in both bands rises from one channel to the other on met3. Where a PMOS and an NMOS device share their gate net, they share a column, as in an inverter.

The devices stand in a table in the script, in the order that signals flow. The lower band holds reset, the run request and its retiming, hold, the ÷1 enable, the three mode latches, the ÷2 enable, the ÷2 counter and its retiming. The upper band holds the ÷3 enable, the ÷3 counter and its retiming, the half-cycle copy and the ÷3 NOR, the divider merge, the leg enables, the park device and the output legs, which end next to the port `o` at the right edge. Inside each TSPC flip-flop the three stages stand side by side, first stage, precharged stage and output stage, and each PMOS shares its column with the NMOS of the same gate wherever their contacts allow. The devices that read a flip-flop's own output (XM63 and XM65, XM76 and XM78) stand at the right end of the first stage, next to the stages that follow, so the output track spans only the precharged stage between them. The ÷3 counter places its second flip-flop (div3b) first and its first flip-flop (div3a) after it, with the div3a inverter in front, so `div3b` reaches the first flip-flop over one column and `div3a` runs straight on to its retiming. Each transmission gate and clocked stage of the retiming stands next to the inverters it drives. Each line gives the device name, type, total W, number of fingers, gate, source and drain, so you change a size by editing one line. LVS against `build/xschem/outdiv.spice` reports any line that no longer agrees with `cells/outdiv.spice`.

| Port | Layer | Place |
|---|---|---|
| vdd | met1 | middle rail, left end |
| vss | met1 | bottom rail, left end (the top rail is joined to it on met2 at both ends) |
| ck, ckb | met2 | lower channel, left end |
| rstb, load, m1, m2, m3 | met2 | lower channel, left end of each track |
| o | met2 | upper channel, right end |

### Matched wiring

The clock pair `ck` and `ckb` is drawn as one group. In each band both tracks are met2, of the same length and the same x span, two tracks apart so that the empty track between them lowers their coupling. Each rises between the bands on a met3 riser of the same length with one via2 at each end. The two nets do not have the same number of gate stubs and via1s, because `ck` drives 20 gates in the schematic and `ckb` drives 10.

The inverters that drive `r3` (XM121 and XM122) and `r3c` (XM128 and XM129) are drawn as mirror copies about the ÷3 NOR, whose two columns (XM131 and XM132 on `r3`, XM130 and XM133 on `r3c`) are also mirror images. Both nets lie on the same met2 track. From its inverter to its NOR gates each net has a 2.32 µm track segment, two via1s and the same met1 stub lengths. `r3` also continues left past the `r3c_s` inverter (XM126 and XM127) to the transmission gate of the half-cycle copy (XM123 and XM124), which the schematic requires, so its whole wire is longer than that of `r3c`. The `r3c_s` inverter stands next to that transmission gate rather than beside the NOR, which keeps the dynamic node `r3c_s` and the NOR output `div3_b` short and leaves `r3cn`, a static node, as the long wire.

### Results

These are figures of the drawn cell from `signoff run signoff/outdiv.toml -j 3` (run folder `build/signoff/outdiv`) on the layout of this page.

| Item | outdiv |
|---|---|
| Cell size | 83.28 by 34.21 µm |
| Area (LVS figure outdiv.area_um2) | 2853.2 µm² |
| Wiring capacitance (pex figure outdiv.wiring_fF, default "c" parasitics) | 554.0 fF |
| DRC, kit's KLayout deck and Magic's full rules | no errors |
| LVS | match |

Summed over the capacitors of the netlist that `signoff extract signoff/outdiv.toml outdiv` writes, the wiring on `ck` is 45.3 fF, on `ckb` 39.1 fF, of which 8.8 fF lies between the two, and on `o` 14.6 fF. The dynamic nodes of the counters carry 2 to 6.5 fF each, except `div2` (9.0 fF) and `div3a` (13.2 fF). Antenna rules were not run.

The outstage testbench does not yet measure a duty on the extracted netlist. In all 10 tt samples of that run, the ÷3 output starts late or skips cycles in its window, and the ÷2 output rises at most once in its window. Scratch runs of tt sample 1 showed the precharged node of each TSPC output stage (`div2_y`, `div3a_y`) recharged only partway during the 125 ps low phase, which then makes `div3a` fall over two cycles. The retimed ÷2 output `r2b` also crosses from the right end of the lower band to the merge in the upper band over 25 µm of track. The run folder holds only tt samples, so the ss and ff corners were not simulated.
