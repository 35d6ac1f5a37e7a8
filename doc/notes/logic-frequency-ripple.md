# Lock never seen on the oscillator's own frequency

The first cold start around the model at tt chose code 0111, the nearer code, released the preset and settled with `vctrl` at 0.867 V, yet the testbench never saw the oscillator within 100 ppm of 4.0 GHz for 2 µs. It judged the model's `frequency` output at every update. The parameters were the model bench's older tt fit, converted to the model's present file format for development.

## Cause

The pump's pulse moves `vctrl` within every reference cycle. With a static lag of 10 ps and 413 µA of slope, about 10 mV lands on C2 at each pulse, which is 0.9 MHz or 220 ppm at 88 MHz/V, and the filter's resistor lets it relax within the cycle. The model's frequency therefore leaves the 100 ppm band once a cycle in lock, although its mean sits within 5 ppm. A development file of the older ss fit, with pump shares made up to fall to zero over the last 0.15 V before each compliance end, locked code 0000 at 0.50 V with a static lag of 143 ps and showed up to 260 ppm between single feedback periods.

## Fix

The testbench judges the mean frequency over the last 16 feedback periods (128 ns), from the model's own feedback edges, as the loop bench judges its frequency error over 16 reference cycles. The lock time runs from `en` to the end of the last 16-period window outside 100 ppm, and a case counts as settled once every window has stayed within the band for 1 µs.
