# NMOS bin with a negative Pclm

An outbuf NMOS of 6 µm total width at L 0.15 µm stopped the simulation at ff (and at every corner with six fingers). The kit's model bin for 5 to 7 µm at this length gives Pclm below zero, which BSIM4 rejects as fatal. The bin is chosen by the total width, not the finger width.

No NMOS of length 0.15 µm in outdiv or outbuf has a total width between 5 and 7 µm.
