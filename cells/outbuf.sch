v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output clock driver: four inverters from o into the ADC's 150 fF clock load, non-inverting. Fan-out about 1.9 a stage and then about 3 into the load. The first stage carries the duty trim: a PMOS leg and an NMOS leg in parallel with its inverter, each a device driven by a in series with a device whose gate is trim. Raising trim strengthens the pull-down and weakens the pull-up, so b1 falls earlier and rises later and the duty of y rises. Over trim 0.2 to 1.7 V the divide-by-1 duty moves from about 38 to 70% at tt and 41 to 57% at ff and -40 C. The later stages have P/N 3, which balances the chain at ss.} -900 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Main pull-up, P/N 2.5 with the trim legs at mid-range} 240 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=b1}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M2 W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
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
C {ipin.sym} -900 -1210 0 0 {name=p5 lab=trim}
C {opin.sym} -900 -1180 0 0 {name=p4 lab=y}
T {Trim legs} 160 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=M9 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Pull-up leg, on while trim is low} 240 565 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 490 0 1 {name=l501 lab=tp_x}
C {lab_pin.sym} 180 520 0 0 {name=l502 lab=a}
C {lab_pin.sym} 220 550 0 1 {name=l503 lab=b1}
C {lab_pin.sym} 220 520 0 1 {name=l504 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 520 0 0 {name=M10 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Shares one diffusion with M9; 5 um reaches 40.5% at ff and -40 C} 660 565 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 490 0 1 {name=l505 lab=vdd}
C {lab_pin.sym} 600 520 0 0 {name=l506 lab=trim}
C {lab_pin.sym} 640 550 0 1 {name=l507 lab=tp_x}
C {lab_pin.sym} 640 520 0 1 {name=l508 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=M11 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Pull-down leg, on while trim is high} 1080 565 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 490 0 1 {name=l509 lab=b1}
C {lab_pin.sym} 1020 520 0 0 {name=l510 lab=a}
C {lab_pin.sym} 1060 550 0 1 {name=l511 lab=tn_x}
C {lab_pin.sym} 1060 520 0 1 {name=l512 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 520 0 0 {name=M12 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Sized with M11: reaches 57.5% in divide by 1 at ff and -40 C, where the legs pull least; 3 and 3.5 um reach further but put a stretched cycle on divide by 1 after reset at ss} 1500 565 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 490 0 1 {name=l513 lab=tn_x}
C {lab_pin.sym} 1440 520 0 0 {name=l514 lab=trim}
C {lab_pin.sym} 1480 550 0 1 {name=l515 lab=vss}
C {lab_pin.sym} 1480 520 0 1 {name=l516 lab=vss}
