# Output stage: NMOS bin check fails at ff with several fingers

A scratch run of outdiv at ff (1.89 V, -40 °C) stopped with "Eta0 is negative" and a fatal BSIM4 parameter check on an NMOS of W = 6 µm and nf = 2. A sweep of one diode-connected NMOS gave the rule: with nf of 2 or more, a total width above 5 and up to 7 µm fails at ff (and with nf = 3 at tt from 5 to 6.5 µm), while nf = 1 passes over the whole range.

Fix: every NMOS of outdiv with a total width in that range has one finger. The cell page says so beside the sizes.
