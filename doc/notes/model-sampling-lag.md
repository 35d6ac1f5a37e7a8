# Model bandwidth against the half-period lag form

The first draft of the model bench compared the bandwidth of the SystemVerilog model's simulated step response with the continuous linear loop that includes the half-period sampling lag, and was to stop if they differed by more than 10%. A scratch run of the fit and the model at tt, before the bench itself was run, gave 8.23 MHz simulated against 9.30 MHz in the continuous form, 11.6% apart, so the bench would have stopped on a sound model. With the plan's loop the two were 3.00 and 3.17 MHz, 5.5% apart.

## Cause

The lag form treats the detector as a hold over a whole reference period. The pump's charge comes as a short pulse at each reference edge, so the integrating path of the loop sees no half-period delay and only the proportional path through R sees some. A Python form of the linear loop stepped once a reference cycle (the charge as an impulse at each edge, filter and oscillator exact between edges) gave 2.997 MHz for the plan's loop and 8.25 MHz for the tt fit, against 2.996 and 8.23 MHz from the model. The continuous form without the lag gave 2.97 and 7.91 MHz.

## Fix

The bench checks the model against the sampled linear loop instead: bandwidth within 2% and step response within 2% rms of the step. The continuous form with the lag still gives the phase margin `pm_deg`, as in the plan, and lies a few degrees below the sampled form's margin, which the bench prints as `pm_sampled_deg` (65.5° against 70.2° at tt, 58.6° against 65.3° at ff in the bench runs of the model's page).
