v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=a}
C {opin.sym} -400 -340 0 0 {name=p4 lab=y}
T {Four-stage tapered inverter chain from the output stage into the 150 fF ADC clock load plus 10 fF of wiring. Each stage drives about twice its own input. PMOS are 2.15 to 2.3 times the NMOS so that rising and falling delays from a to y match within 2 ps at tt, ss and ff. No NMOS total width lies between 5 and 7 um, where the kit model bin fails its parameter check.} -400 -700 0 0 0.25 0.25 {}
T {Stage 1} -60 80 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1 W=3.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 200 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 170 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l4 lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 140 200 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 200 0 0 {name=l5 lab=a}
C {lab_pin.sym} 160 200 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 160 170 0 1 {name=l7 lab=b1}
C {lab_pin.sym} 160 230 0 1 {name=l8 lab=vss}
T {Stage 2} 640 80 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M3 W=9.2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l9 lab=b1}
C {lab_pin.sym} 720 200 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 720 170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 720 230 0 1 {name=l12 lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M4 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 200 0 0 {name=l13 lab=b1}
C {lab_pin.sym} 860 200 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 860 170 0 1 {name=l15 lab=b2}
C {lab_pin.sym} 860 230 0 1 {name=l16 lab=vss}
T {Stage 3} 1340 80 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M5 W=18.4 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l17 lab=b2}
C {lab_pin.sym} 1420 200 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1420 170 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1420 230 0 1 {name=l20 lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 1540 200 0 0 {name=M6 W=8 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 200 0 0 {name=l21 lab=b2}
C {lab_pin.sym} 1560 200 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1560 170 0 1 {name=l23 lab=b3}
C {lab_pin.sym} 1560 230 0 1 {name=l24 lab=vss}
T {Stage 4} 2040 80 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=M7 W=43 L=0.15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 200 0 0 {name=l25 lab=b3}
C {lab_pin.sym} 2120 200 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2120 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2120 230 0 1 {name=l28 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 2240 200 0 0 {name=M8 W=20 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 200 0 0 {name=l29 lab=b3}
C {lab_pin.sym} 2260 200 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2260 170 0 1 {name=l31 lab=y}
C {lab_pin.sym} 2260 230 0 1 {name=l32 lab=vss}
