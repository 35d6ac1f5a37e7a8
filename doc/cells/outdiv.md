# outdiv

outdiv divides the buffered oscillator clock by 1, 2 or 3 and drives outbuf through its output `o`. The clock pair from clkbuf (`ck`, `ckb`) enters two trunk NANDs, whose outputs `cks` and `ckbs` run up the cell's clock column. Each group takes its own clocks from the trunks through a small NAND and an inverter, gated by the group's enable, so only the selected path is clocked. In divide by 1 only the trunks, the divide-by-1 leg and the load retimer's clocks switch.

The divide-by-2 path is a TSPC toggle and the divide-by-3 path a two-flip-flop TSPC counter (`div3a` low one cycle in three). Each first stage is a NAND with its PMOS in parallel under the clock device and its NMOS in series. Each counter is buffered by an inverter and retimed on its group's `kr` by a transmission-gate master open while `kr` is low and a slave open while it is high, so both edges of `r2_s` and `r3_s` follow the rise of `kr`. The divide-by-3 copy `r3c_s` is a flip-flop on the opposite phase: a latch open while `kr3` is high reads the retimer's master output `r3_mb`, and a latch open while `kr3` is low passes it on the falling edge. The copy's devices equal the retimer's, so `r3_s` and `r3c_s` leave a clock edge through identical paths. `div3 = NAND(r3_s, r3c_s)` is high for one and a half cycles in three. The merge `NOR(div3, r2n)` and the divide-by-1 leg `NAND(ckbs, e1)` meet in the output NAND that drives `o`.

## Clock gating

A group's clocks (`ck2`, `kr2`, `krb2` for divide by 2, and `ck3`, `kr3`, `krb3` for divide by 3) run while its enable `g2` or `g3` is high: while `hold` is high, or while the group's mode latch is set, and never in stop. A counter's clock therefore runs through the whole break-before-make gap of a mode change before its enable releases, and the old counter parks with its clock still running. A stopped counter clock sits low. A weak PMOS (`g2`, `g3` on its gate) then holds the parked counter output high, and a weak NMOS holds each retimer master low, which is the parked state. The retimer clocks pass the same gate and the same enable as their counter's clock, so the retimer's master keeps its timing against the counter whichever mode runs. The load retimer has its own pair, `krl` and `krbl`, from the same kind of gate held on, and it launches `hold` and so the enables.

## Mode changes and reset

A mode change is taken on `load`. `load` and reset are retimed on `krl` by a clocked-CMOS flip-flop into `hold`. While `hold` is high the dividers' enables are low, so each divider finishes its pulse and parks with its output high and `o` low, and the three mode latches follow `m1` to `m3`. The divide-by-1 enable `e1` comes from a clocked-CMOS flip-flop on `ckbs`, whose slave drives `e1` itself and opens as `ckbs` falls, so `e1` settles early in a low half of `ckbs`, when the divide-by-1 leg's output is low anyway, and that output neither starts nor ends with a short pulse. One to two clocks after `load` falls, `hold` falls and only the selected path runs. The output therefore goes break before make, with a low gap as long as the `load` pulse.

A reset that arrives with the clock running takes the same path. `rstb` low raises `hold` through the retimer, the running mode parks `o` low within about eight clock cycles, and only then does `stop` rise, 4 ns after `rstb` falls at tt (a `res_high_po` of 0.35 by 50 µm and an 8 by 8 µm MIM into an inverter and a NOR). `stop` holds both trunk NANDs high, and so every clock, and forces `hold` high, so the stage has one defined state at DC, where clkbuf's self-biased outputs sit at their thresholds. `stop` falls with `rstb` at once, the clocks start while `hold` is still high, and the selected divider is released one to two clocks later. `y` is therefore low through every reset in every mode, with no short pulse on either side. In the `pll` the stage's reset is `stage_rstb`, which the logic holds low until the band search ends.

The three mode latches' outputs leave the cell as `s1` to `s3`, which join the corrector's capacitor of the mode taken (doc/cells/dcc.md). `active` is a static NOR of `e1`, `en2` and `en3` and an inverter, out of every clock path. It is low in reset, during the break-before-make gap of a mode change and with no mode selected, so the corrector holds its trim while `o` is parked low.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ck | in | clock from clkbuf |
| ckb | in | complement of ck |
| rstb | in | reset, active low (`stage_rstb` in the `pll`) |
| load | in | mode strobe, active high, at least four clock cycles long |
| m1 | in | divide by 1 when set |
| m2 | in | divide by 2 when set |
| m3 | in | divide by 3 when set |
| o | out | divided clock into outbuf |
| active | out | high while the divide-by-1 leg or a divider drives `o`, for the corrector |
| s1, s2, s3 | out | the mode latches: the mode taken at the last `load`, which picks the corrector's capacitor |

## Floorplan

The cell is about 40 by 30 µm, with five groups around a central clock column. The pins `ck` and `ckb` enter at the bottom of the column, next to the output clkbuf, and `o` leaves at the right edge, next to outbuf. Each net's figure in `spice/outstage_wiring.spice` is its length here at 0.09 fF/µm.

| Group | Lower left (x, y), µm | Size, µm | Contents |
|---|---|---|---|
| Clock column | 17, 0 | 6 by 30 | trunk NANDs at the bottom, and each group's gated clock drivers at the height of that group |
| Control | 0, 0 | 17 by 12 | reset inverter, stop delay (the resistor folded under the MIM), load retimer, mode latches, enables and group gates, `active` |
| Divide by 3 | 0, 12 | 17 by 18 | two TSPC flip-flops, retimer, copy and `div3` |
| Divide by 2 | 23, 14 | 17 by 16 | TSPC toggle, retimer, `r2n` |
| Output | 23, 0 | 17 by 14 | `e1` flip-flop, divide-by-1 NAND, merge NOR and output NAND at the right edge |

The trunks `cks` and `ckbs` run side by side up the column from the trunk NANDs, about 26 µm, with a short stub into each group gate and a branch into the output group, about 45 µm of wire each. They switch in opposite directions, so the coupling between them counts twice, and the estimate gives each 90 µm, 8.1 fF. The gated clocks run from the column into their groups, 25 to 35 µm (2.3 to 3.2 fF), and the load retimer's pair 15 µm. The other nets between groups are the enables and gates from the control group (15 to 40 µm), `r2n` and `div3` into the output group (15 and 40 µm), `e1q` and `e1` (30 µm) and `o` (20 µm). Every net inside a group is counted as 16 µm, 1.5 fF, the most that a group of this size needs.

## Sizes

The schematic is `cells/outdiv.sch`, with the reason for each size beside its device. Every device has L 0.15 µm. The cell is sized to count and hold its duty at ss and slow and cold with 1.5 times the estimate, and not for more, which divide by 3 misses at ss (below). No NMOS with more than one finger has a total width between 5 and 7 µm, because the kit's model bin there fails its parameter check at ff.

| Part | Size (W in µm, P/N) | Reason |
|---|---|---|
| Trunk NANDs | `cks` 16/12.8, `ckbs` 11/9 | drive 12 fF of trunk (1.5 times) and the group gates at ss; `cks` carries four gates, `ckbs` two and the divide-by-1 leg |
| Group gates | NAND 5/4 and inverter 8/3.2 (`ck2`), 8/6.4 and 13/5.2 (`ck3`), 3/2.4 and 5/2 (`kr2`, `krb2`), 5/4 and 8/3.2 (`kr3`, `krb3`), 1.8/1.4 and 2.5/1 (`krl`, `krbl`) | each inverter drives its group's clock devices and wire within about 40 ps at ss |
| TSPC first stage | P 3 in parallel, clock P 3.5, N 1.7 in series (2.3 for the NAND3); the second divide-by-3 flip-flop P 4 and 4.5 in series, N 1.7 | full swing in the clock's low half at ss, the second flip-flop late in it |
| TSPC second stage | precharge P 3.5, N 4.2 and 4.2 | the precharge completes in the low half, and the evaluation runs before the third stage moves |
| TSPC third stage | P 8, N 2.5 and 2.5 | strong pull-up for the slow edge, weak series NMOS so the output does not dip |
| Counter buffers | 3.5/1.7 (`div3a_b`), 6/2.4 (`div2_b`, `div3b_b`), 4.5/1.5 (`r2n`, whose PMOS sets the divide-by-2 duty: 4 µm read 47.7% at ff and 6 µm 54.0% at tt at mid trim) | keep the transmission gate off the dynamic output |
| Retimers and copy | inverters 6/2.4, master gates 5/2, slave gates 4.5/1.5 | the master settles before `kr` rises at ss, and the copy's path fits in half a cycle |
| Merge | `div3` NAND 3.6/1.7, NOR 12/2.4 series P | equal edges at `o` in divide by 2 and 3 |
| Divide-by-1 leg and output | NAND 6/5 with a 1 µm PMOS on `e1`, output NAND 9/6 | drive outbuf's first stage and 2.7 fF of wire (1.5 times) with equal edges; the PMOS on `e1` only holds the leg off |
| `e1` flip-flop | master: clock devices P 4 and N 2, data devices P 6 and N 8; slave: P 8 and N 4, clock and data alike | the slave drives `e1` and its 17 fF within about 75 ps of the fall of `ckbs` slow and cold; the master's data devices, which load no trunk, are wider than its clock devices so that `e1m` settles within one master phase at ss, `e1` stands near the supply when `ckbs` first rises after a change into divide by 1 and falls before the leg's last pulse after a change out of it (note "Output stage: first divide-by-1 high after a change from divide by 3 misses 90% at ss") |
| Keepers and pull-downs | 0.5 | act only while a group's clock is stopped |
| Mode latches, load retimer, enables | 0.5 to 2 | static or clocked once per mode change |

## Simulated here

Every schematic run of the stage carries the wiring estimate of `spice/outstage_wiring.spice`, and a bench stops with an error when the estimate leaves out a net of either cell that drives a gate or joins PMOS to NMOS, or names a net that the cell lacks. The `outdiv` bench drives clkbuf with the tank's least swing and common mode through the tank's impedance, loads outbuf with 160 fF, starts the corrector at its rest in each mode and reads every duty with the full-swing reader, which counts only cycles that cross 10% and 90% of the supply and reads each window from its start (doc/measurements.md).

These figures come from `signoff sim signoff/pll.toml outdiv --samples 0` at each corner on the schematic with the estimate, tt on commit ce7ae50 and the others on the search of commit cdedda2, which closes the corrector's rest at ff:

| Run | duty1_pct | duty2_pct | duty3_pct | Stage power ÷1 / ÷2 / ÷3, mW | `r3_s` to `r3c_s`, ps (rise, fall) |
|---|---|---|---|---|---|
| tt | 50.95 | 50.19 | 49.68 | 12.04 / 11.99 / 12.75 | 128.6, 124.6 |
| ss | 50.81 | 50.08 | 49.98 | 10.10 / 10.30 / 10.88 | 126.2, 124.2 |
| ff | 50.80 | 49.74 | 49.36 | 14.08 / 13.83 / 14.61 | 128.4, 124.4 |
| slow and cold (ss, 1.71 V, −40 °C) | 51.32 | 49.85 | 50.03 | 10.19 (largest) | |
| fast and hot (ff, 1.71 V, 125 °C) | 50.65 | 49.91 | 49.59 | 12.27 (largest) | |

At tt the stage draws, by block, in divide by 1 and divide by 3:

| Block | ÷1, mW | ÷3, mW | Plan's budget ÷1 / ÷3, mW |
|---|---|---|---|
| output clkbuf | 4.69 | 4.69 | 5.4 / 5.4 |
| outdiv | 2.91 | 6.39 | 2.5 / 3.5 |
| outbuf | 4.40 | 1.63 | 4.5 / 1.5 |
| dcc | 0.04 | 0.04 | 0.1 / 0.1 |
| Stage | 12.04 | 12.75 | 12.5 / 10.5, within 13 |

outdiv takes more than its line of the plan in divide by 3, because the divide-by-3 counter, its retimer and its copy are sized for ss and slow and cold with 1.5 times the estimate, and the output clkbuf takes less, since it now drives two trunk NANDs in place of the old spine and its 50 fF. The stage stays within the 13 mW of the project row `stage_power` in every mode, with 0.25 mW to spare in divide by 3. The loop's transistor run at tt reads 23.93 mW against the 36 allowed (`signoff sim signoff/pll.toml loop --corner tt --at temp=27`, commit fad832c), where it read 47.33 mW with the stage before this re-sizing.

The stage was sized in scratch runs of the bench's deck with 1.5 times the estimate. It counts and holds every mode at 4.0 GHz at tt, ss, ff and both crossings there. At ff it counts at 4.5, 4.7 and 5.0 GHz, above the 4.43 GHz of code 0000. At ss and slow and cold it does not count at 4.5 GHz (note "Output stage: no count at 4.5 GHz at ss"), and the divide-by-3 copy loses its window from about 4.1 GHz at ss, so divide by 3 has only about 2% of frequency in hand there. In the bench itself (`make outstage-wiring`, runs/outstage_wiring.md) every mode counts and meets its duty at rest with the estimate at ss and slow and cold, and with 1.5 times it slow and cold. With 1.5 times it at ss divide by 3 reads 47.25%, but its copy gave no edge after the retimer's and the corrector did not come to rest (370 mV/µs), so that margin is not met and stands in `signoff/pending` as `wiring_margin_div3`. In scratch runs at tt a reset with the clock running parked `y` low about 1.8 ns after `rstb` fell in every mode at three phases, before the clock stopped, and the six changes between pairs of modes gave no cycle more than 3% short. The records of `make mode-changes` and `make outstage-wiring` give the full sets (runs/mode_changes.md, runs/outstage_wiring.md). Both were made with `r2n`'s PMOS at 4 µm, before it was widened to 4.5 µm in commit 6427df0 to centre divide by 2's duty, and have not been rerun since. The tables above come from the cell of commits ce7ae50 and cdedda2, before the divide-by-1 enable's flip-flop and the wider `r2n`; the README's CI run gives the present cell's duty and power rows.

With the full-swing reader in place of the earlier reader, whose band followed the trace's own swing and which skipped each window's first two rises, the ss run of the stage before the re-sizing gave the same duties, since its rest windows were all full swing, and counted one runt where it had counted none: the first divide-by-1 high after a change from divide by 3 peaked at 1.49 V, under 90% of the supply. On the present stage the ss run also counts one runt, which the stretch row `mode_change_runts` prints and which gates nothing.

## Layout

The layout script `layout/outdiv.tcl` draws only part of the cell so far: the control group (88 transistors, the stop-delay resistor and the MIM over the group) and the bottom row of the clock column (the two trunk NANDs and the `krl` and `krbl` gates, 20 transistors). The drawn part spans 46.2 by 12.2 µm, and with the clock column's bottom row 17.7 µm wide at this pitch the whole cell would come out near 65 µm wide against the floorplan's 40 µm. The divide-by-3 and divide-by-2 groups, the output group and the group gates for `ck2`, `ck3`, `kr2`, `krb2`, `kr3` and `krb3` are not drawn, and no port is labelled yet, so the cell has no `[[cell]]` entry in `signoff/outdiv.toml` and signoff's DRC, LVS and extraction were not run on it.

Each row is drawn with the PMOS diffusion under its vdd rail and the NMOS diffusion over its vss rail, and the gate contacts in a band between them. Nets run on horizontal met1 tracks, drains and gate contacts reach the tracks on li1, and the few nets between rows or groups run on vertical met2 straps. Inside the control group, ten nets (`hold`, `run`, `stopb`, `x1b`, `s3`, `en2`, `en3`, `m1`, `m2`, `m3`) cross between its two rows on met2 straps.

Checks made while drawing, with Magic 8.3.629 on the uncommitted script, before the commit that adds it:

| Part | Magic DRC, full rules | netgen against the schematic's devices of that part |
|---|---|---|
| Control group | 0 errors | 90 devices match; `krl` and `krbl` stay open, because their drivers in the clock column are not yet strapped to the group |
| Clock column, bottom row | 0 errors | 20 devices match uniquely, with the fingers of each device merged |

