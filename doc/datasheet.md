# sawyer-clock datasheet

sawyer-clock multiplies a 125 MHz reference by 32 and locks an LC oscillator at 4.0 GHz. Its output stage divides that by 1, 2 or 3 and drives the ADC's clock input (150 fF) with 4.0, 2.0 or 1.333 GHz. This page describes the analog macro `pll` (`spice/pll.spice`) and the logic (`rtl/sawyer_logic.sv`) that sequences it: start-up, band search, lock detection and the register block.

Every circuit figure on this page is from schematic netlists at the corners below, and every bandwidth, margin and lock time is from the loop model that the model bench fits at each corner. No layout has been drawn or extracted.

## Operating conditions

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 °C | typical |
| ss | slow | 1.71 V | 125 °C | high |
| ff | fast | 1.89 V | -40 °C | low |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ± 5% and ground |
| en | in | high enables bias, oscillator and detector |
| ref | in | 125 MHz reference, CMOS levels |
| band0 to band3 | in | oscillator bank code, band0 least significant; a higher code gives a lower frequency |
| preset | in | high ties the control voltage to `vmid` and holds the pump's output off |
| m1, m2, m3 | in | one-hot output mode: divide by 1, 2 or 3 |
| load | in | strobe that takes the mode; it must last at least a few output clock cycles |
| rstb | in | low resets the feedback divider |
| stage_rstb | in | low resets the output stage (`outdiv` and `dcc`) and holds `clk_out` still |
| clk_out | out | output clock into the ADC's 150 fF |
| fb | out | divided feedback clock, 125 MHz in lock |
| f16 | out | oscillator divided by 16, 250 MHz, for the band-search counter |

The architecture's `mode[1:0]` pins are taken here as the one-hot `m1`, `m2` and `m3` that the output stage uses, so the logic decodes the mode register.

## Start-up

The logic starts the macro when you set `enable` in the control register:

1. `en` rises with `preset` high and code 1000 on the bank. The bias, the tank and the clocks settle within 115 ns of `en`, and the preset brings `vctrl` within 10 mV of `vmid` within 360 ns (startup bench, schematic, worst of tt, ss and ff; 540 ns slow and cold). The start step lasts 64 logic cycles (1.02 µs).
2. The band search counts `f16` against the reference in four binary decisions and a final comparison of the two codes around the crossing, each window after a 0.1 µs settle, with `preset` held.
3. `preset` is released and the loop pulls in. The output stage is held in reset by `stage_rstb` from `en` until this release, while `fbdiv` runs for the search, so `clk_out` starts with the chosen code about 9 µs after `en`. The stage takes the stored mode as a level while it is held, and no `load` is issued then.

From `en` the model's cold start under the logic reaches 100 ppm of 4.0 GHz within 10.39, 10.85 and 10.43 µs at tt, ss and ff (model, worst of five reference placements, fits of the model bench runs that wrote `model/params`, row `lock_time`, at most 15 µs). `locked` asserts later, once the accumulated count difference has held within one count over four 1024-cycle windows (doc/logic.md).

If no code can reach the reference, `cal_error` is set, the bank is held and `preset` stays on.

## Mode changes

A mode change is break before make. While `load` is high the outgoing divider finishes its pulse and parks low, and the divide-by-1 output stops only while its clock is low. One to two clocks after `load` falls, only the new path runs, from a known state, and only its divider's clocks switch. The output is low for the length of the strobe.

A reset with the clock running (`stage_rstb` low) takes the same path: the running mode parks `clk_out` low within about eight clock cycles, and the stage's clock stops only then, about 4 ns after `stage_rstb` falls at tt. `clk_out` stays low until `stage_rstb` rises, and the selected mode starts one to two clocks later.

On the schematic with the wiring estimate (`make mode-changes`, runs/mode_changes.md), the six changes between the three modes, each at the three divide-by-3 phases and with the mode bits skewed by 0 and by 300 ps, and a reset with the clock running in each mode at three phases, all pass at tt, every case started from the old mode's rest with each mode's corrector capacitor at its own rest. At ss the 18 cases that neither start in, leave nor enter divide by 1 pass, and 27 fail with one or two divide-by-1 pulses that miss 90% of the supply: the first high after the reset's release peaks at 1.48 V, the first after a change from divide by 2 or 3 at 1.37 to 1.39 V and the last before a change into divide by 2 at 1.537 V, against 1.539 V. Slow and cold 24 of the 45 pass and 21 fail in the same way, and at ff and fast and hot all 45 pass. In ten ss mismatch samples, with one case of each change and reset a sample (`make mode-changes-samples`), 49 of the 90 cases pass and the 41 that fail all involve divide by 1. Divide by 1 at ss reaches the load at full swing only close to its trim rest, and the first and last pulses of a run are the shortest; these cases stand in `signoff/pending`.

## Duty-cycle corrector

The corrector `dcc` holds the mean of `clk_out` at half the supply in every mode by trimming the first stage of the output buffer. It keeps one integrating capacitor for each mode, so a mode change restarts at the new mode's own rest. While `stage_rstb` is low, `trim` and all three capacitors sit at 0.53 of the supply, the middle of the trim range. During a mode change's break-before-make gap it holds its value. Figures from the schematic with the wiring estimate:

- After `stage_rstb` rises, or at a mode's first entry after it, every mode settles within 0.5 points of its final duty within 160 ns at tt, 200 ns at ss and 120 ns at ff, divide by 2 the slowest at tt and ss; a later entry into a mode starts at that mode's own rest (`make settling`, runs/dcc_settling.md).
- From `en`, with `fbdiv` released 256 ns later and the output stage held by `stage_rstb` until 1024 ns after `en` (a stand-in for the end of the band search), `f16` counts the tank over 16 while `clk_out` stays at 0 V, and divide by 1 then starts within 1.4 ns and settles to 50.78% within 80 ns at tt (`make stage-start`, runs/output_stage_start.md, recorded on the output stage before its re-sizing to the floorplan and not rerun since). The run at ss has not been repeated with `stage_rstb`.
- With `trim` held, divide by 1 is full swing in every cycle within 0.3 V of its rest slow and cold with the wiring estimate, but at ss only at its rest, not 0.15 V either side of it (`make dcc-range`, runs/dcc_range.md). Over the whole trim range its duty moves by less than the plan's 8 points either way at ff, and both are listed as unmet.

Slow and cold, divide by 1 rests near 1.0 V of trim and at ss near 0.94 V, against the reset level of 0.92 V at 1.71 V (`signoff sim` of the `outdiv` bench at each, schematic). At ss divide by 1 swings fully only within about 0.1 V of its rest, so a start far from it, or an offset of the corrector, can give short pulses at the load for the first tens of nanoseconds. Use `clk_out` once the loop reports lock, by which time the corrector has long settled.

You must hold the output stage in reset (`stage_rstb` low) until the oscillator runs, with the stored mode on `m1` to `m3`, because `load` is retimed by the oscillator's own clock. `rstb` resets only the feedback divider, so `f16` can count while the stage is held. The logic's start-up sequencer holds the stage until the band search has ended.

## Performance

The figures come from the clean-clone CI run that the README's results table names: schematic figures from the benches, and model figures from the model bench's fits in that run.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Loop bandwidth (MHz) | 4.30 | 3.56 | 4.61 | model |
| Phase margin (degrees) | 63.0 | 65.3 | 61.0 | model |
| Lock time from `en` under the logic (µs) | 10.39 | 10.85 | 10.42 | model |
| Edge offset in lock, settling run (ps) | 10.2 | 16.8 | 4.0 | schematic |
| Static phase error, worst of 10 mismatch samples (ps) | 32.2 | 52.3 | 21.5 | schematic |
| Pump gain, slope at the null over the slope at ±60 ps | 1.064 | 1.066 | 1.054 | schematic |
| Reference spur at the measured gain (dBc) | −58.7 | −62.2 | −58.0 | schematic |
| Tank swing over what the feedback buffer needs at 5.0 GHz | 30.9 | 10.1 | 48.7 | schematic |
| Start-up from `en` to full swing (ns) | 82 | 115 | 48 | schematic |
| Preset settling from `en` (ns) | 310 | 360 | 260 | schematic |
| Supply power in lock, divide-by-1 (mW) | 24.0 | 20.9 | 28.0 | schematic, loop bench's transistor run, output stage with its wiring estimate |
| Output stage power, largest mode (mW) | 12.86 | 10.95 | 14.78 | schematic, outdiv bench |

The supply power is the mean over the last 8 reference cycles of the loop bench's transistor run on the schematic, in the clean-clone CI run of commit 6427df0, with the corrector's trim started at its divide-by-1 rest. The loop bench prints the power only after it has counted exactly 32 full-swing rising edges of `clk_out` (from below 10% to above 90% of vdd) in every feedback period of that window, and otherwise it fails.

The output stage is simulated from its schematic with the wiring estimate of its floorplans (doc/cells/outdiv.md), with the corrector at rest and every duty read from full-swing cycles only. Every mode counts, and over tt, ss and ff with 10 mismatch samples each divide by 1, 2 and 3 read 50.3 to 51.5%, 49.5 to 50.8% and 48.9 to 50.6% (outdiv bench). Slow and cold they read 50.96, 50.28 and 50.01%, and fast and hot 50.51, 49.95 and 49.49%. dcc (1442.3 µm²) is drawn and signed off for DRC and LVS, outbuf (268.9 µm²) is drawn but must be redrawn for its wiring, and outdiv is drawn only in part, so these figures are from the schematics. The loaded tank Q with the bank fully on reads 5.9 to 6.5 against the plan's 9.

Power by block at tt (outdiv bench, same run), beside the plan's budget:

| Block | Divide by 1 (mW) | Divide by 3 (mW) | Plan, ÷1 / ÷3 (mW) |
|---|---|---|---|
| Output clkbuf | 4.68 | 4.68 | 5.4 / 5.4 |
| outdiv | 3.03 | 6.52 | 2.5 / 3.5 |
| outbuf | 4.40 | 1.63 | 4.5 / 1.5 |
| dcc | 0.04 | 0.04 | 0.1 / 0.1 |
| Output stage | 12.15 | 12.86 | at most 13 |

outdiv draws more than the plan books in divide by 3, since its divide-by-3 counter, retimer and copy are sized for ss and slow and cold with 1.5 times the wiring estimate, and the stage as a whole stays within its 13 mW.

## Register map

The register port is synchronous to the 62.5 MHz logic clock that the logic outputs.

| Address | Register | Access |
|---|---|---|
| 0 | control | read and write |
| 1 | bank | read and write |
| 2 | status | read, `lock_lost` write 1 to clear |
| 3 | code | read |

| Register | Bit | Field | Reset | Function |
|---|---|---|---|---|
| control | 0 | enable | 0 | starts the PLL; clearing it stops the oscillator and resets both dividers |
| control | 1 | recalibrate | 0 | writing 1 searches again from the start step, and it reads 0 |
| control | 3:2 | mode | 01 | 01 divide by 1, 10 divide by 2, 11 divide by 3, 00 no output |
| control | 4 | override | 0 | drives the bank from the bank register and skips the search |
| bank | 3:0 | override code | 1000 | code used while override is set |
| status | 0 | locked | 0 | the loop holds lock |
| status | 1 | lock_lost | 0 | sticky, set when the count difference moves by two |
| status | 2 | cal_done | 0 | the band search has ended |
| status | 3 | cal_error | 0 | no code can reach the reference |
| status | 6:4 | state | 000 | sequencer state (doc/logic.md) |
| code | 3:0 | selected code | 1000 | the code on `band` |
