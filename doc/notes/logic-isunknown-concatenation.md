# Unknown outputs reported where none were

The logic testbench checks at every falling edge of the logic clock that no output is unknown. In the restart case it reported an unknown output at 12.708 µs, in the cycle in which `enable` was written low, although every output printed in the same message was known. A probe that printed `$isunknown` of each output alone read 0 for all of them, while `$isunknown` of the same outputs written as one inline concatenation read 1 after a `#0` in that time step.

## Cause

Icarus Verilog 13 evaluated `$isunknown({read_data, en, preset, band, m1, m2, m3, load, rstb})` to 1 with every operand known. The same call on a net assigned from that concatenation read 0 throughout. No operand was unknown at any time, so the logic was not at fault.

## Fix

The testbenches gather the outputs on a net (`outputs` in the logic testbench, the same in the reset testbench) and call `$isunknown` on that net. The reset testbench also checks each bit of its net on its own, which is how `unknown_outputs` counts bits.
