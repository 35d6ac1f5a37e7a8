* fbdiv: feedback divider by 32

.subckt fbdiv vdd vss ck rstb fb f16
* divide by 2 at 4.0 GHz
Xd1 vdd vss ck rstb d1 d1b etspc_div2

* divide by 16 down to 125 MHz
Xd2 vdd vss d1 rstb d2 d2b tspc_div2
Xd3 vdd vss d2 rstb d3 d3b tspc_div2
Xd4 vdd vss d3 rstb f16 d4b tspc_div2
Xd5 vdd vss f16 rstb fb d5b tspc_div2

* estimated wiring
Cw1 d1 vss 3f
Cw2 d2 vss 3f
Cw3 d3 vss 3f
Cw4 f16 vss 3f
.ends
