# Regular PMOS threshold in the bias and pump

The first cut of `bias` used `pfet_01v8` mirrors at L = 2 µm. The pump reference came out at 11 µA instead of 20 µA, with the follower in triode and its gate at `vdd`.

The kit's `pfet_01v8` has a threshold near 1.0 V at L of 0.5 µm and above (0.68 V at 0.15 µm), against about 0.45 V for `pfet_01v8_lvt`. A diode-connected regular PMOS at 20 µA needs about 1.3 V, which leaves less than the 0.9 V that `vmid` needs across the reference resistor.

Every analog PMOS in `bias` and `chargepump` is now `pfet_01v8_lvt`, with L of at least 0.5 µm. The reference then reaches 20.3 µA at tt with the follower gate at 1.58 V.
