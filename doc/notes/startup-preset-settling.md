# Preset takes 3.5 µs after the supply to bring vctrl to vmid

## What failed

The start-up bench's power-up run ramps the supply from 0 V in 100 ns with `en` low, `preset` high and code 1111, and follows `vctrl` for 8 µs. `vctrl` came within 10 mV of its final value (which is `vmid` to within 0.1 mV) only 3.55 µs after the supply reached its full value at tt, 4.60 µs at ss and 2.67 µs at ff, and 4.50 µs and 2.86 µs at the two crossings (slow and cold, fast and hot at 1.71 V). These are the bench's last runs on the schematic (`signoff sim signoff/pll.toml startup --corner X --samples 0 -j 1`). At 1 µs after the supply, `vctrl` stood at 0.72 V at tt against 0.90 V.

The sequencer budget of the architecture (section Logic) gives the start step 1.0 µs from `en`, with `preset` holding `vctrl` at `vmid`, before the band search counts. If the logic raised `en` as soon as the supply was up, the first count of the band search would be taken with `vctrl` 0.18 V from `vmid`, which is 14 to 27 MHz at 80 to 150 MHz/V, one to two counts of the search's 15.6 MHz.

## Cause

`vmid` is a `res_high_po` divider of 61 kΩ a side (about 30 kΩ seen from `vmid`), and the preset gate ties it to the loop filter, whose 15 pF C1 sits behind its 22 kΩ resistor. The divider must charge that capacitor to half the supply. The power-up run at tt settles with a time constant of 0.89 µs (read between 2 and 4 µs), which is about (30 kΩ + 22 kΩ) × 15 pF plus the divider's own 3.6 pF. The bias cell page estimates this time constant at 0.2 µs. That holds for the divider's own capacitor alone.

## Fix

`bias` now holds `vmid` at its divider through a buffer while `en` is high, which brings the preset within 10 mV of `vmid` 400 to 930 ns after `en` at tt, ss and ff (see the note "Bias: vmid buffered so the preset settles within the start step"). Slow and cold it took 1930 ns, limited by the pump's preset gate, until that gate was given low-threshold devices in commit 3f8e322. The start-up bench now gives 260 to 360 ns at tt, ss and ff and 540 ns slow and cold (note "Preset gate in the pump limits the settling slow and cold").

The start itself is not slowed by this. From `en` with the supply settled, the bias, the tank and the clocks settle within 110 ns at every corner and at both crossings.
