# Oscillator: varactor step and speed at the slow and fast corners

## What failed
At ss the gain peaks 0.41 V above vmid, and at vmid it is 14 to 87 MHz/V against 80 to 150 wanted. The ss range (3.54 to 4.13 GHz) keeps only 25 MHz above 4.10 GHz. At ff the bench needed about 3.5 minutes a code, so it was stopped after four codes, and code 0000 ran from 4.40 to 4.57 GHz.

## Cause
At ss the varactor threshold is 0.11 V higher, the pair's Vgs and so the tank common mode rise from 0.69 to 0.75 V, and vmid falls to 0.855 V. All three push the C-V step up against vmid. The MIM plates are 11.5% larger at ss, which moves the whole range down by about 4%. The cause of the slow ff run (many rejected time steps at -40 °C is the likely one) was not found.

## Fix
Not fixed yet. A wider pair (lower common mode at ss), a smaller share of MIM in the fixed capacitance and a bench check of the ff time steps are the next steps.
