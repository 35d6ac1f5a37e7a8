# Output stage bench drove clkbuf harder than the tank

The outdiv bench drove `clkbuf` with 0.7 V sines on a 0.7 V common mode at every corner, while the oscillator gives about 0.51 V a side at ss on 0.56 V. The duty figures therefore came from a clock that the tank never gives.

The bench now runs the oscillator itself at code 1111 with `vctrl` at the top of the pump's window and takes the swing, common mode and second harmonic from that run. It drives each input at 4.0 GHz through half the tank and scales the source so that the pins swing by the tank's swing. At tt the tank gave 0.5455 V a side on 0.560 V, and at ss 0.5052 V on 0.561 V. The bench's cell list must hold `vco` and `bias` for this run.
