# clkbuf stops at 5.0 GHz at ss with a small tank swing

While the extended-TSPC first stage was tested behind clkbuf, the clkbuf schematic stopped toggling at ss (1.71 V, 125 °C) at 5.0 GHz with 0.6 V peak sines on each input (0.7 V common mode, 50 Ω sources). Its `ck` output stayed between 1.47 and 1.77 V after the first 4 ns. With 0.5 V peak sines it already failed at 4.4 GHz. With 0.9 V peak sines (0.8 V common mode) it ran to 5.25 GHz, and etspc_div2 divided behind it.

The divider alone divides to 5.5 GHz at ss with 60 ps edges, so the limit of the feedback path at ss is set by clkbuf's input swing. clkbuf is outside this cell and was not changed here. The tank swing at which clkbuf must run at 5.0 GHz, ss, has still to be set against the oscillator's amplitude.
