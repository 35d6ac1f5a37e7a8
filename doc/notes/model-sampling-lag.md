# Model bandwidth against the half-period lag form

The first draft of the model bench compared the bandwidth of the SystemVerilog model's simulated step response with the continuous linear loop that includes the half-period sampling lag, and was to stop if they differed by more than 10%. A scratch run of the fit and the model at tt, before the bench itself was run, gave 8.23 MHz simulated against 9.30 MHz in the continuous form, 11.6% apart, so the bench would have stopped on a sound model. With the plan's loop the two were 3.00 and 3.17 MHz, 5.5% apart.

## Cause

The lag form treats the detector as a hold over a whole reference period. The pump's charge comes as a short pulse at each reference edge, so the integrating path of the loop sees no half-period delay and only the proportional path through R sees some. A Python form of the linear loop stepped once a reference cycle (the charge as an impulse at each edge, filter and oscillator exact between edges) gave 2.997 MHz for the plan's loop and 8.25 MHz for the tt fit, against 2.996 and 8.23 MHz from the model. The continuous form without the lag gave 2.97 and 7.91 MHz.

## Fix

The bench first checked the model against the sampled linear loop instead, with the bandwidth within 2% and the step response within 2% rms of the step, and took `bw_mhz` from the model's own step response.

The bandwidth row now takes `bw_mhz` from the continuous form with the lag, as in the plan, and the bench checks it against the model's response to a 3 ps sinusoidal reference phase modulation. The window for that difference is -12 to +2%, because over the loops that the bandwidth and margin rows admit (lag form 2 to 6 MHz) the sampled loop's bandwidth lay 2.6 to 10.1% below the lag form's and never above it. The model must also follow the sampled linear loop at each modulation frequency within 2% in magnitude and 1° in phase, which leaves room for the charge that the model's pump delivers over its reset pulse and not at the reference edge. In the first model bench run at tt (`signoff sim signoff/pll.toml model --corner tt`, schematic netlists) the model read 4.00 MHz against 4.35 MHz from the equations (-8.0%) and matched the sampled loop within 0.34% and 0.10°.
