v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output clock driver: four inverters from o into the ADC's 150 fF clock load, non-inverting. Fan-out about 1.9 a stage and then about 3 into the load. With only two inner nodes a short divide-by-1 pulse loses little at ss and 125 C, where every edge takes most of the 125 ps half cycle. The first stage has P/N 2.5, which puts its threshold near mid-supply for the slow edges at a; the later stages have P/N 3, which balances the chain at ss.} -900 -900 0 0 0.25 0.25 {}
T {Output clock driver: four inverters from o into the ADC's 150 fF clock load, non-inverting. Fan-out about 1.9 a stage and then about 3 into the load. With only two inner nodes a short divide-by-1 pulse loses little at ss and 125 C, where every edge takes most of the 125 ps half cycle. The first stage has P/N 2.5, which puts its threshold near mid-supply for the slow edges at a; the later stages have P/N 3, which balances the chain at ss.} 160 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Threshold near mid-supply: P/N 2.5 for the slow edges at o} 240 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=b1}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M2 W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=b1}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M3 W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {Fan-out about 1.9, P/N 3 balances the chain at ss} 1080 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=b1}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=b2}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l13 lab=b2}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=b1}
C {lab_pin.sym} 1480 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1480 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=M5 W=22.5 L=0.15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=b2}
C {lab_pin.sym} 1900 30 0 1 {name=l19 lab=b3}
C {lab_pin.sym} 1900 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M6 W=7.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l21 lab=b3}
C {lab_pin.sym} 2280 0 0 0 {name=l22 lab=b2}
C {lab_pin.sym} 2320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M7 W=36 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {Drives 150 fF and 10 fF of wiring at y in about 50 ps at ss} 240 305 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 260 0 0 {name=l26 lab=b3}
C {lab_pin.sym} 220 290 0 1 {name=l27 lab=y}
C {lab_pin.sym} 220 260 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=M8 W=12 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l29 lab=y}
C {lab_pin.sym} 600 260 0 0 {name=l30 lab=b3}
C {lab_pin.sym} 640 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l32 lab=vss}
C {iopin.sym} -900 -1300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -1270 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -1240 0 0 {name=p3 lab=a}
C {opin.sym} -900 -1210 0 0 {name=p4 lab=y}
