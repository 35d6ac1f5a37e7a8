# Oscillator: first draft ran at 11 GHz with a 2 V swing

## What failed
The first draft carried no fixed tank capacitance and small bank plates. It oscillated near 11.3 GHz, each tank node swung from 0 to 2.05 V, and trap integration at 4.6 GHz steps broke down.

## Cause
The tank needs about 1.6 pF a side with the 2 nH coil. Without it the coil's reactance, and so the tank's parallel resistance, was nearly three times the design value, which raised the swing with it.

## Fix
A fixed differential MIM pair (C13, C14) and larger bank plates bring the tank to 4.0 GHz near code 0111 at tt. The differential swing at code 1000 is then 1.08 V peak and no pair device sees more than 1.41 V at tt.
