# Transistor run started off its lock

The transistor run of the loop bench must start in lock, so that its ten reference cycles show the loop answering a small offset and not still pulling in. The first version set `vctrl` and the filter's series capacitor (`xlf.zero`) to the settling run's lock voltage by `.ic`, measured the tank's frequency from 3.5 to 6 ns with the dividers in reset, and moved both by that frequency error and the oscillator bench's gain.

## What failed

At tt (`signoff sim`, schematic) the feedback edge drifted from 33 to 68 ps after the settled offset over the ten cycles, although the probe had put the tank within 69 ppm of 4.0 GHz. Over the first nanosecond `vctrl` fell from its initial 0.827 V to 0.761 V while `xlf.zero` stayed at 0.827 V, and it then crept back through the filter's series resistor for tens of nanoseconds, so the tank ran up to 600 ppm slow during the run. The probe had read its frequency at a `vctrl` 66 mV below the value it took it for, so the correction was wrong by as much.

At ss the first offset after reset read 33 ps and the second 15 ps. The first feedback edge after the dividers leave reset does not keep the timing of the later ones, which the pump bench also finds.

## Cause

The varactors take charge from `vctrl` as the tank starts from the `.ic` kick, because their mean charge while the tank swings differs from their charge at the operating point. Only the small capacitance on `vctrl` gives that charge at first, so `vctrl` drops by about 60 mV, and the series capacitor makes it up over several R C2 time constants.

## Fix

The bench reads the tank's frequency and the mean `vctrl` from 1 to 3 ns, with the dividers in reset, in a first short run from the settling run's lock voltage. That gives both the offset of the transistor tank from the tuning line at the voltage that `vctrl` really holds and the drop of `vctrl`. The filter is then preset to the voltage at which the shifted tuning line gives 4.0 GHz, with `vctrl` started higher by the drop. A second short run at that preset finds the first feedback edge and reads `vctrl` again, and the main run starts `vctrl` from the secant through both runs, which moves the first feedback edge by about a picosecond. The bench prints how far `vctrl` lies from the preset before release (`preset_error_mv`) and the tank's error there (`tank_error_ppm`).

The mean error and the control's move are taken from the second reference edge on. The correction's sign is read from the slope of each cycle's move against that cycle's error, because a start that is a few hundred ppm off makes the error cross the null within ten cycles. In a scratch run at tt the error went from 31 to -17 ps, its mean over the cycles was 4.7 ps, and a sign taken from the mean error was undecided while the per-cycle slope was clearly negative, as the negative gain requires. That scratch run did not load the ngspice settings that `signoff sim` gives (its tank ran 0.7% slower), so its figures show the method and not the design.

## What remains

The start is near lock, not in it. In the last runs (`signoff sim`, schematic) `vctrl` came within 1.1 mV of its preset before release at every corner, but the tank ran 150 to 280 ppm fast there, and the phase error drifted through the null within the ten cycles while the loop pulled it back.

| Corner | Tank before release | Phase error, second and last cycle | Control move against error |
|---|---|---|---|
| tt | +281 ppm | 33.8, -13.8 ps | -11.9 µV/ps |
| ss | +153 ppm | 13.8, -18.9 ps | -22.3 µV/ps |
| ff | +202 ppm | 37.0, -20.6 ps | -43.3 µV/ps |
| ss, -40 °C | +263 ppm | 21.8, -33.3 ps | -15.6 µV/ps |

Slow and cold the tank's frequency was still rising at a steady `vctrl` when the dividers were released, from -390 ppm over the first nanosecond to about +700 ppm by the first feedback edge, so the window from 1 to 3 ns reads a tank that has not settled from its kick. A later release would cost about 5 CPU-seconds for each nanosecond added to each of the three runs, and was not tried.
