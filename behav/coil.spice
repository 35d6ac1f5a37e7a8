* Coil stand-in for the behavioural oscillator, which drives tp and tn itself
.subckt coil tp tn ct
rtp tp ct 1meg
rtn tn ct 1meg
.ends
