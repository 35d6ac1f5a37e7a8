# sawyer-clock datasheet

sawyer-clock multiplies a 125 MHz reference by 32 and locks an LC oscillator at 4.0 GHz. Its output stage divides that by 1, 2 or 3 and drives the ADC's clock input (150 fF) with 4.0, 2.0 or 1.333 GHz. This page describes the analog macro `pll` (`spice/pll.spice`) as it is built today. The logic that will sequence it (start-up, band search, lock detection and the register block) is not built yet, so the macro's control pins are listed here as the logic will drive them.

Every figure on this page is from schematic netlists at the corners below, in the clean-clone CI run that the README's results table names. No layout has been drawn or extracted.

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
| rstb | in | low resets the feedback divider and the output stage |
| clk_out | out | output clock into the ADC's 150 fF |
| fb | out | divided feedback clock, 125 MHz in lock |
| f16 | out | oscillator divided by 16, 250 MHz, for the band-search counter |

The architecture's `mode[1:0]` pins are taken here as the one-hot `m1`, `m2` and `m3` that the output stage uses, so the logic decodes the mode register.

## Start-up

You start the macro as follows, and the logic will do the same:

1. Assert `rstb` low and `preset` high, then raise `en`. The bias settles within about 0.2 µs and the oscillator starts.
2. Choose the band code. The loop bench picks the code whose frequency at `vmid` lies nearest 4.0 GHz, as the band search will.
3. Release `rstb`, then strobe `load` with the wanted mode while the oscillator runs. A mode strobed while the oscillator is stopped is not taken.
4. Release `preset`. The loop pulls in from the preset control voltage.

From a preset at the control voltage for 4.0 GHz and a reference 200 ps early, the transistor loop settles to 14 to 40 ps of edge offset and under 17 ppm within 500 ns at every corner. Earlier 1000 ns runs settled further, to 12 to 33 ps and under 7 ppm.

## Mode changes

A mode change is break before make. While `load` is high the outgoing divider finishes its pulse and parks low. One clock after `load` falls, only the new divider runs, from a known state. The output is low for the length of the strobe and carries no runt pulse in the four changes that the duty bench runs (÷1 to ÷2, ÷2 to ÷3, ÷3 to ÷1, ÷1 to ÷3).

## Performance

| Figure | tt | ss | ff |
|---|---|---|---|
| Oscillator range over the control window (GHz) | 3.698 to 4.347 | 3.533 to 4.159 | 3.871 to 4.528 |
| Oscillator gain at 4.0 GHz (MHz/V) | -125 | -88 | -130 |
| Edge offset in lock after 500 ns (ps) | 18.4 | 39.5 | 14.1 |
| Reference spur at 150 MHz/V (dBc) | -75.0 | -74.6 | -77.2 |
| Static phase error, worst of 10 mismatch samples (ps) | 19.6 | 27.9 | 18.6 |
| Supply power in lock, divide-by-1 (mW) | 17.1 | | |

The output duty cycle does not yet meet its limits. Divide-by-2 and divide-by-3 read 46.4 to 52.0%, and divide-by-1 reads 44.8 to 60.4% over the tt and ff mismatch samples, while 6 of 10 ss samples give no output. These rows stay open until the stage is drawn, extracted and corrected.

## Register map

The register block belongs to the logic, which is not built yet. The plan gives it four registers (control, bank override, status and selected code) on a port synchronous to the 62.5 MHz logic clock.
