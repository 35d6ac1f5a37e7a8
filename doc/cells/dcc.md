# dcc

dcc is the output stage's duty-cycle corrector. A `res_high_po` and MIM low-pass (about 18 kΩ and 70 fF with the OTA's gate, a pole near 120 MHz at tt) takes the mean of `y` at the 150 fF load, and a five-transistor OTA compares it with half the supply from a matched pair of `res_high_po`. The OTA integrates the difference into a 0.4 pF MIM, whose voltage is `trim`, the gate voltage of the trim legs in outbuf's first stage (doc/cells/outbuf.md). When `y` is high for more than half the cycle its mean rises above half the supply, `trim` falls, and the duty of `y` falls. The loop is first order. Its crossover is about 10 MHz in divide by 1 at ss and lower in the other modes and corners, far under the low-pass pole. Nothing clamps `trim` but the OTA's own output swing. With `y` held at a rail, trim ends at 0.17 to 0.29 V at the bottom and within 5 mV of the supply at the top (scratch runs at tt and the four crossings; `make dcc-range` prints each corner's pair in runs/dcc_range.md). The trim legs' pull is nearly flat above 1.4 V, so the top needs no clamp below the supply, and from the supply the OTA's 1 to 2 µA slews `trim` back at 2.5 to 5 V/µs. An NMOS diode to half the supply would clamp at half the supply and a threshold with body effect, estimated at 1.35 to 1.65 V from ff and hot to ss and cold, and the regular PMOS, whose threshold is near 1 V, can't clamp from half the supply at all, so neither was added.

At rest the corrector holds the mean of `y` at half the supply. Its residual error comes from the OTA's offset, about 2 mV (one sigma, 0.1 points), its finite gain, and in divide by 1 from the unequal rise and fall times of `y`, which make the duty at half the supply differ from the mean by up to a point or two.

## Hold and reset

While `active` from outdiv is low (reset, the break-before-make gap of a mode change, no mode selected) the output of `y` is parked low. The corrector then leaves `trim` on its capacitor and parks the OTA's output on the mirror's diode node through two small transmission gates, so nothing winds up. The low-pass droops towards 0 V meanwhile, so the OTA joins `trim` again only when `run` rises, 6.5, 9.2 and 13.5 ns after `active` at ff, tt and ss (a `res_high_po` and MIM delay into two inverters and a NAND), once the low-pass has recovered. While `rstb` is low, `trim` is tied to half the supply, the middle of its range. No switch lies in the averaging path, because a switch that `y` drives pumps its channel charge into the filter at 4 GHz (note "Corrector: a switch in the averaging path offsets the mean by 2 to 3 points").

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| rstb | in | reset, active low: trim to half the supply |
| active | in | from outdiv: high while a mode drives the output |
| y | in | the output clock at the load |
| trim | out | trim voltage into outbuf |

## Sizes

The schematic is `cells/dcc.sch`, with the reason for each size beside its device.

| Part | Devices |
|---|---|
| Low-pass | `res_high_po` 0.35 by 20 µm, MIM 5 by 5 µm |
| Half supply | two `res_high_po` 0.35 by 60 µm (about 16 µA), MIM 10 by 10 µm |
| OTA | NMOS input pair 2/1 µm, PMOS mirror 1/1 µm, NMOS tail 1/2 µm, equal to the bias diode |
| Bias | PMOS 0.42/8 µm with its gate on vss over a diode-connected NMOS 1/2 µm, 1.0 to 2.1 µA from ss and cold to ff |
| Integrator | MIM 14 by 14 µm, about 0.4 pF |
| Run delay | `res_high_po` 0.35 by 60 µm, MIM 10 by 10 µm, minimum inverters and NAND |
| Hold and reset gates | 0.5 µm transmission gates at the OTA's output, 1 and 2 µm to half the supply |

## Floorplan

The cell is about 30 by 26 µm, and its four MIM capacitors set its size: the integrator (14 by 14 µm) and the half-supply and run-delay capacitors (10 by 10 µm each) in a row along the top, the low-pass capacitor (5 by 5 µm) beside outbuf's last stage. The MIM layer lies above the devices and the poly resistors, so the three 60 µm resistors, each folded in four lengths, and the OTA, bias and gates sit underneath. `mean` runs 10 µm from the low-pass to the OTA, `trim` about 20 µm from the integrator to outbuf's first stage, and `y` is taken at the load. None of these nets switches at the clock rate except `y`, which belongs to the load, so the cell carries no wiring estimate of its own.

## Simulated here

The duty benches (`outdiv` and `outstage`) start the corrector at its rest in each mode. Each mode runs from reset with `trim` placed by `.ic` and dcc held out of its own reset. The drift of `trim` over a 7 ns window that opens 1 ns after `run` has risen at that process and temperature gives the next trial, and of at most five runs the one with the least drift gives the duty (section "Corrector at rest" of "Output stage duty"). The outdiv bench prints the largest remaining drift, which the project row `dcc_rest_drift` holds under 100 mV/µs, and the outstage bench runs divide by 3 alone. The settling after reset and after each mode change is the make target `settling`, and the duty against a held trim the make target `dcc-range`. All figures below are from the schematic with the wiring estimate, nominal unless said otherwise.

- **Settling** (`make settling`, runs/dcc_settling.md, recorded on the output stage before its re-sizing to the floorplan and with the earlier duty reader, not rerun). At tt, ss and ff every mode settles within 141, 341 and 81 ns of reset or of a mode change, in the sense of every later 20 ns window within 0.5 points of the last. Divide by 3 is the slowest, against the 2 µs that the plan allows.
- **Start from en** (`make stage-start`, runs/output_stage_start.md, recorded with `stage_rstb` on the output stage before its re-sizing, not rerun). This is the whole loop from `en`, with `fbdiv` released 256 ns later and the output stage by `stage_rstb` 1024 ns after `en`, in place of the end of the band search. `clk_out` gives no full-swing edge before `stage_rstb`. After it, divide by 1 settles within 80 ns at tt (54.9% in the first 20 ns, 50.78% at the end). The run at ss has not been repeated with `stage_rstb`.
- **Mode changes** (`make mode-changes`, runs/mode_changes.md). The 36 changes and the 9 resets with the clock running all pass at tt, every case from the old mode's rest. At ss the 21 cases with divide by 1 fail, because divide by 1 reaches the load at full swing only near its own rest (`mode_changes_ss_div1` in `signoff/pending`).
- **Range** (`make dcc-range`, runs/dcc_range.md). With `trim` held from 0.2 to 1.7 V, divide by 1 gives 38.1 to 69.5% at tt and 40.5 to 57.5% at ff and -40 °C. The upward side at ff falls 0.5 points short of the plan's 8 (note "Corrector: divide-by-1 trim range short upward at ff"). At ss and 125 °C divide by 1 gives whole cycles only near the rest. `dcc` alone takes `trim` to 0.25 to 0.26 V with `y` held high and to the supply with `y` held low.
- **Crossings** (runs/crossings.md). At the crossings of passives against transistors, every mode reads 49.4 to 50.8% at rest. Slow and cold and fast and hot are rows in CI.

The settling, mode-change and range records above were read with the earlier duty reader, which took edges at 10% of the trace's own swing and read each window from its third rise. None of them has been written again with the full-swing reader (section "Duty" of "Output stage duty"), which counts only edges through 10% and 90% of the supply and reads each window from its start.

The cell is not drawn yet.
