* outbuf: output clock driver into the ADC clock load

* Six inverters, each driving about 1.9 times its own input, so that every node reaches its rails
* within the 125 ps half cycle of divide-by-1 at ss and 125 C. PMOS are about three times their NMOS,
* which centres each stage's threshold and matches its rising and falling delays at ss.

.subckt outbuf vdd vss a y

* stage 1, the light load on the output stage's o
XM1 b1 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM2 b1 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* stage 2
XM3 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM4 b2 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.9 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* stage 3
XM5 b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10.5 nf=2 ad='W/2*0.29' as='W*0.29' pd='W+0.58' ps='4*(W/2+0.29)'
XM6 b3 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* stage 4
* The kit's NMOS bin for 5 to 7 um of total width fails its parameter check, so 7.2 um is used.
XM7 b4 b3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=21 nf=2 ad='W/2*0.29' as='W*0.29' pd='W+0.58' ps='4*(W/2+0.29)'
XM8 b4 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=7.2 nf=2 ad='W/2*0.29' as='W*0.29' pd='W+0.58' ps='4*(W/2+0.29)'

* stage 5
XM9 b5 b4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=36 nf=4 ad='W/2*0.29' as='3*W/4*0.29' pd='4*(W/4+0.29)' ps='6*(W/4+0.29)'
XM10 b5 b4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad='W/2*0.29' as='3*W/4*0.29' pd='4*(W/4+0.29)' ps='6*(W/4+0.29)'

* stage 6, 160 fF of load and wiring at y
XM11 y b5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=63 nf=5 ad='3*W/5*0.29' as='3*W/5*0.29' pd='6*(W/5+0.29)' ps='6*(W/5+0.29)'
XM12 y b5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=5 ad='3*W/5*0.29' as='3*W/5*0.29' pd='6*(W/5+0.29)' ps='6*(W/5+0.29)'

.ends
