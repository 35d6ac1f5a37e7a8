# Corrector: a switch in the averaging path offsets the mean by 2 to 3 points

The first corrector held its low-pass while `active` was low, through a transmission gate in series with the averaging resistor. At rest it settled the duty at tt to 52.3% in divide by 1, 51.7% in divide by 2 and 51.6% in divide by 3, where the error of its OTA and of the edges accounts for well under a point. With the gate on the mean's side of the resistor the low-pass node sat 40 mV below the mean of `y`. With the gate on `y`'s side it sat 33 mV low.

Cause: on the mean's side the gate sees most of the ripple across the resistor, about 0.3 V at 4 GHz, and its on-resistance changes with that voltage, so it rectifies. On `y`'s side each device of the gate turns on and off with every edge of `y`, and part of its channel charge is pumped into the filter at 4 GHz, where 0.1 fC a cycle is already 0.4 µA. A run of the same filter alone, with an ideal resistor and no gate, settled within 0.3 mV of the mean of `y`.

Fix: no switch lies in the averaging path. The resistor runs from `y` straight to the filter capacitor and the OTA's gate, and the corrector holds `trim` instead by leaving it at the OTA's output (note "Corrector: restart transient of a tail-switched OTA"). While the output is stopped the low-pass droops towards 0 V, so the OTA joins `trim` again only 6.5 to 13.5 ns after `active` rises (ff to ss), when the filter, whose time constant is 1 to 3 ns, has recovered. At rest the duty then read 51.2%, 50.5% and 50.3% at tt (`signoff sim` of the `outdiv` bench on the schematic, with the first sizes of the fix). The part that remains in divide by 1 is the difference between the mean of `y` and its duty at half the supply, which comes from its unequal rise and fall times into 160 fF.
