# dcc

dcc is the output stage's duty-cycle corrector. A `res_high_po` and MIM low-pass (about 18 kΩ and 70 fF with the OTA's gate, a pole near 120 MHz at tt) takes the mean of `y` at the 150 fF load, and a five-transistor OTA compares it with half the supply from a matched pair of `res_high_po`. The OTA integrates the difference into a 0.4 pF MIM, one for each mode, whose voltage is `trim`, the gate voltage of the trim legs in outbuf's first stage (doc/cells/outbuf.md). When `y` is high for more than half the cycle its mean rises above half the supply, `trim` falls, and the duty of `y` falls. The loop is first order. Its crossover is about 10 MHz in divide by 1 at ss and lower in the other modes and corners, far under the low-pass pole. Nothing clamps `trim` but the OTA's own output swing. With `y` held at a rail, trim ends at 0.17 to 0.29 V at the bottom and within 5 mV of the supply at the top (scratch runs at tt and the four crossings; `make dcc-range` prints each corner's pair in runs/dcc_range.md). The trim legs' pull is nearly flat above 1.4 V, so the top needs no clamp below the supply, and from the supply the OTA's 1 to 2 µA slews `trim` back at 2.5 to 5 V/µs. An NMOS diode to half the supply would clamp at half the supply and a threshold with body effect, estimated at 1.35 to 1.65 V from ff and hot to ss and cold, and the regular PMOS, whose threshold is near 1 V, can't clamp from half the supply at all, so neither was added.

At rest the corrector holds the mean of `y` at half the supply. Its residual error comes from the OTA's offset, about 2 mV (one sigma, 0.1 points), its finite gain, and in divide by 1 from the unequal rise and fall times of `y`, which make the duty at half the supply differ from the mean by up to a point or two.

## One capacitor a mode

Each mode has its own integrating capacitor (`h1` to `h3`), joined to `trim` by a transmission gate while outdiv's latch of that mode (`s1` to `s3`) is set. A mode change therefore leaves the old mode's capacitor at the old rest and restarts from the new mode's own rest, where one shared capacitor started the new mode at the old mode's rest: at ss the divide-by-1 and divide-by-3 rests lie 0.1 to 0.2 V apart, and divide by 1 started from divide by 3's gave half-swing pulses and runts for tens of nanoseconds (design review, finding 41). The latches change only while `hold` is high, when `active` is low and the OTA is parked, so the capacitors are swapped while nothing integrates. `trim` itself carries only the trim legs' gates and its wire, about 15 fF, so the swap moves the new capacitor by under 4% of the two rests' difference.

While `rstb` is low every gate is closed and `trim` is tied to a tap at 0.53 of the supply on the half-supply divider, the middle of the range that the OTA gives `trim` (about 0.25 V to the supply), so every capacitor starts there. The tap lies within 0.04 V of divide by 1's rest at ss (0.92 against about 0.95 V at 1.71 V), where divide by 1 swings fully only within about 0.1 V of its rest (runs/dcc_range.md); half the supply, where an earlier version of the cell reset, lay 0.09 V under it, and in a scratch rerun of the `outdiv` bench's mode-change run at ss divide by 1 came back after divide by 2 and 3 with `trim` at 0.852 V and its highs reached only 1.39 V in the first cycle and 1.51 to 1.53 V after it, under the 1.54 V of 90% of the supply. The tap's source impedance, about 28 kΩ, charges the three capacitors with a time constant of about 0.15 µs, so a reset of a few nanoseconds with the clock running leaves them near their rests, and the `stage_rstb` of start-up, which lasts microseconds, sets them to the tap. A mode's first entry after reset therefore settles from the tap, like the start after reset itself; the settling target's change cases start the new mode's capacitor there (runs/dcc_settling.md). Every later entry starts at that mode's last rest. An unselected capacitor holds its charge through the junctions and the off gates of its transmission gate, about 5 pA at 125 °C by a scratch operating point of the gate alone, about 12 mV a millisecond on 0.4 pF, so a mode left for a second or more restarts from wherever its capacitor has leaked to and settles as after reset.

The memory costs two more 14 by 14 µm MIM capacitors, about 400 µm² with their spacing, and 24 small devices for the gates and their select logic. The cell grows from about 30 by 26 µm to about 46 by 30 µm (floorplan below).

## Hold and reset

While `active` from outdiv is low (reset, the break-before-make gap of a mode change, no mode selected) the output of `y` is parked low. The corrector then leaves `trim` on its capacitor and parks the OTA's output on the mirror's diode node through two small transmission gates, so nothing winds up. The low-pass droops towards 0 V meanwhile, so the OTA joins `trim` again only when `run` rises, 6.5, 9.2 and 13.5 ns after `active` at ff, tt and ss (a `res_high_po` and MIM delay into two inverters and a NAND), once the low-pass has recovered. While `rstb` is low, `trim` and all three capacitors are tied to the reset tap at 0.53 of the supply, the middle of its range. No switch lies in the averaging path, because a switch that `y` drives pumps its channel charge into the filter at 4 GHz (note "Corrector: a switch in the averaging path offsets the mean by 2 to 3 points").

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| rstb | in | reset, active low: trim and every capacitor to 0.53 of the supply |
| active | in | from outdiv: high while a mode drives the output |
| y | in | the output clock at the load |
| trim | out | trim voltage into outbuf |
| s1 | in | from outdiv's mode latch: divide by 1 taken, joins `h1` to `trim` |
| s2 | in | divide by 2 taken, joins `h2` |
| s3 | in | divide by 3 taken, joins `h3` |

## Sizes

The schematic is `cells/dcc.sch`, with the reason for each size beside its device.

| Part | Devices |
|---|---|
| Low-pass | `res_high_po` 0.35 by 20 µm, MIM 5 by 5 µm |
| Half supply and reset tap | two `res_high_po` 0.35 by 60 µm (about 16 µA), each in two segments of 56.4 and 3.6 µm so that both arms carry the same contact heads, the tap between the upper arm's segments at 0.53 of the supply; MIM 10 by 10 µm on half |
| OTA | NMOS input pair 2/1 µm, PMOS mirror 1/1 µm, NMOS tail 1/2 µm, equal to the bias diode |
| Bias | PMOS 0.42/8 µm with its gate on vss over a diode-connected NMOS 1/2 µm, 1.0 to 2.1 µA from ss and cold to ff |
| Integrator | three MIM 14 by 14 µm, about 0.4 pF each, one a mode |
| Capacitor gates | transmission gates of 2 µm NMOS and PMOS, each driven by NOR(`s`, `rst`) and an inverter (1 µm PMOS, 0.5 µm NMOS) |
| Run delay | `res_high_po` 0.35 by 60 µm, MIM 10 by 10 µm, minimum inverters and NAND |
| Hold and reset gates | 0.5 µm transmission gates at the OTA's output, 2 and 4 µm to the reset tap, which charge the three capacitors in reset |

## Floorplan

The cell is about 46 by 30 µm, and its six MIM capacitors set its size: the three integrators (14 by 14 µm each) in a row along the top, the half-supply and run-delay capacitors (10 by 10 µm each) in a second row beside the OTA, and the low-pass capacitor (5 by 5 µm) beside outbuf's last stage. The MIM layer lies above the devices and the poly resistors, so the three 60 µm resistors, each folded in four lengths, the OTA, the bias, the three capacitor gates and their select logic sit underneath. `mean` runs 10 µm from the low-pass to the OTA, `trim` about 20 µm from the capacitor gates to outbuf's first stage, `s1` to `s3` about 30 µm from outdiv's control group, and `y` is taken at the load. None of these nets switches at the clock rate except `y`, which belongs to the load, so the cell carries no wiring estimate of its own.

## Simulated here

The duty benches (`outdiv` and `outstage`) start the corrector at its rest in each mode. Each mode runs from reset with `trim` placed by `.ic` and dcc held out of its own reset. The drift of `trim` over a 7 ns window that opens 1 ns after `run` has risen at that process and temperature gives the next trial, and of at most five runs the one with the least drift gives the duty (section "Corrector at rest" of "Output stage duty"). The outdiv bench prints the largest remaining drift, which the project row `dcc_rest_drift` holds under 100 mV/µs, and the outstage bench runs divide by 3 alone. The settling after reset and after each mode change is the make target `settling`, and the duty against a held trim the make target `dcc-range`. All figures below are from the schematic with the wiring estimate, nominal unless said otherwise.

- **Settling** (`make settling`, runs/dcc_settling.md, read with the full-swing reader). Each mode settles from the reset tap after reset and, in each of the six changes, from the tap at its first entry after reset, within 160 ns at tt, 200 ns at ss and 120 ns at ff, in the sense of every later 20 ns window within 0.5 points of the last; divide by 2 is the slowest at tt and ss, against the 2 µs that the plan allows. Only divide by 1 after reset at ss has an unread first window, whose pulses miss 90% of the supply while `trim` moves from the tap to the rest. A later entry into a mode starts at its own rest and needs no settling.
- **Start from en** (`make stage-start`, runs/output_stage_start.md, recorded with `stage_rstb` on the output stage before its re-sizing and before the corrector kept a capacitor for each mode, not rerun). This is the whole loop from `en`, with `fbdiv` released 256 ns later and the output stage by `stage_rstb` 1024 ns after `en`, in place of the end of the band search. `clk_out` gives no full-swing edge before `stage_rstb`. After it, divide by 1 settled within 80 ns at tt (54.9% in the first 20 ns, 50.78% at the end). The run at ss has not been repeated with `stage_rstb`.
- **Mode changes** (`make mode-changes`, runs/mode_changes.md, read with the full-swing reader, every mode's capacitor at its own rest). The 36 changes and the 9 resets with the clock running all pass at tt. At ss the 18 cases that neither start in, leave nor enter divide by 1 pass, and the other 27 fail with one or two divide-by-1 pulses that miss 90% of the supply, the first after the reset's release or after a change into divide by 1, or the last before a change out of it (`mode_changes_ss_div1` in `signoff/pending`). Slow and cold 24 of the 45 pass and the 21 others fail the same way; at ff and fast and hot all 45 pass. In the ten ss mismatch samples (`make mode-changes-samples`, one case of each change and reset a sample, working tree on commit f514fff) 49 of the 90 cases pass, and the 41 that fail all start in, leave or enter divide by 1.
- **Range** (`make dcc-range`, runs/dcc_range.md, read with the full-swing reader, with the lowest high and highest low of every run). At ss divide by 1 is full swing at its rest and not 0.15 V either side of it; slow and cold it is full swing within 0.3 V of its rest with the estimate and from 0.15 V under to 0.3 V over it with 1.5 times the estimate. At tt divide by 1 is full swing at every held trim from 0.2 to 1.7 V (35.6 to 61.1%) and within 0.3 V of its rest with 1.5 times the estimate. At ff and -40 °C it is full swing everywhere too, but reaches only 52.5% at the top of the range and divide by 2 only 50.9% (working tree on commit f514fff). `dcc` alone takes `trim` to 0.26 V at ss and 0.17 V slow and cold with `y` held high, and to the supply with `y` held low.
- **Crossings** (runs/crossings.md). At the crossings of passives against transistors, every mode read 49.4 to 50.8% at rest, on the stage before its re-sizing. Slow and cold and fast and hot are rows in CI.

## Layout

The cell is drawn by `layout/dcc.tcl` at 47.6 by 30.3 µm (1442 µm², the `dcc.area_um2` figure of the sign-off run). Its six MIM capacitors, from the kit's generator, set that size. A generator capacitor is 1.86 µm wider than its plate, so the integrators' row is 47.6 µm wide rather than 46. The transistors lie in two bands under the capacitors. The lower band holds the run delay, the hold gates, the OTA and its bias. The upper band holds the reset gates and the three capacitor gates, each under its own integrator. The resistors lie in three rows above the bands.

Build it and check it from the worktree root as follows:

    make setup netlist layout
    signoff run signoff/outdiv.toml --only drc,lvs
    signoff extract signoff/outdiv.toml dcc

On commit 2e68549 the run passed DRC with no errors in the kit's KLayout deck or in Magic's full rules, and LVS matched. `signoff extract` wrote `build/extracted/dcc.spice`. The table sums the wiring capacitors on each net in that netlist (extracted layout, commit 2e68549).

| Net | Wiring (fF) |
|---|---|
| trim | 14.65 |
| mean | 10.61 |
| y | 0.97 |
| s1 | 1.40 |
| s2 | 1.39 |
| s3 | 1.34 |

Note that `mean` runs about 25 µm from the low-pass resistor's end, down through both bands, to the OTA's gate. `trim` adds 14.65 fF of wiring inside the cell, on top of the 15 fF estimated above for the trim legs' gates and the wire to outbuf. No benchmark has been run on the extracted netlist.
