* sawyer-clock PLL top level

.subckt pll vdd vss en ref band0 band1 band2 band3 preset m1 m2 m3 load rstb stage_rstb clk_out fb f16

* bias and vmid
xbias vdd vss en ib_cp ib_vco vmid bias

* detector inputs swapped because the oscillator's gain is negative
xpfd vdd vss fb ref en up upb dn dnb pfd
xcp vdd vss up upb dn dnb ib_cp preset vmid vctrl chargepump
xlf vctrl vss loopfilter

* oscillator and coil
xvco vdd vss en vctrl vmid band0 band1 band2 band3 ib_vco tp tn ct vco
xcoil tp tn ct coil

* feedback path, released by rstb so that f16 counts during the band search
xbuffb vdd vss tp tn ckfb ckfbb clkbuf
xfbdiv vdd vss ckfb rstb fb f16 fbdiv

* output path, held in reset by stage_rstb until the search ends
xbufout vdd vss tp tn ckout ckoutb clkbuf
xoutdiv vdd vss ckout ckoutb stage_rstb load m1 m2 m3 odiv active mode1 mode2 mode3 outdiv
xoutbuf vdd vss odiv trim clk_out outbuf
xdcc vdd vss stage_rstb active clk_out trim mode1 mode2 mode3 dcc

* estimated wiring
cwtp tp vss 20f
cwtn tn vss 20f
cwct ct vss 10f
cwvctrl vctrl vss 10f
cwup up vss 3f
cwupb upb vss 3f
cwdn dn vss 3f
cwdnb dnb vss 3f
cwckfb ckfb vss 10f
cwckfbb ckfbb vss 10f
cwckout ckout vss 10f
cwckoutb ckoutb vss 10f
cwfb fb vss 5f
cwref ref vss 5f
cwvmid vmid vss 10f
cwtrim trim vss 5f
cwactive active vss 5f

.ends
