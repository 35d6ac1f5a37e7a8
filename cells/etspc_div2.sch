v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Positive-edge TSPC toggle. While ck is low the first stage writes the inverse of z on x and y is precharged. On the rising edge y evaluates and z takes the inverse of its old value, so z and q run at half the ck frequency. rstb low opens the first stage's foot and pulls x and z high, so after one ck edge q is low and qb high. x, y and z are dynamic nodes that hold for half an input period.} -600 -400 0 0 0.25 0.25 {}
T {First stage of the feedback divider at 4.0 GHz. Sized for 5.0 GHz at ss with the first TSPC stage as load.} -600 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.84/1.26 um stages: toggles to 5.25 GHz at ss} 240 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=z}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=a}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=z}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=r}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Reset foot, opens while rstb is low} 1140 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=r}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} 1120 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Reset pull-up on x} 1440 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 30 0 1 {name=l17 lab=x}
C {lab_pin.sym} 1380 0 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} 1420 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M6 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Precharge sized with the stack} 1740 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 30 0 1 {name=l21 lab=y}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 1720 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l25 lab=y}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=x}
C {lab_pin.sym} 220 330 0 1 {name=l27 lab=b}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l29 lab=b}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 520 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=z}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=y}
C {lab_pin.sym} 820 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l37 lab=z}
C {lab_pin.sym} 1080 300 0 0 {name=l38 lab=y}
C {lab_pin.sym} 1120 330 0 1 {name=l39 lab=c}
C {lab_pin.sym} 1120 300 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l41 lab=c}
C {lab_pin.sym} 1380 300 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1420 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Reset pull-up on z, so q starts low} 1740 345 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 330 0 1 {name=l45 lab=z}
C {lab_pin.sym} 1680 300 0 0 {name=l46 lab=rstb}
C {lab_pin.sym} 1720 270 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1720 300 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {q drives the next TSPC clock and the wiring} 240 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 630 0 1 {name=l49 lab=q}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=z}
C {lab_pin.sym} 220 570 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l53 lab=q}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=z}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M15 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l57 lab=qb}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=q}
C {lab_pin.sym} 820 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l61 lab=qb}
C {lab_pin.sym} 1080 600 0 0 {name=l62 lab=q}
C {lab_pin.sym} 1120 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1120 600 0 1 {name=l64 lab=vss}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=ck}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=rstb}
C {opin.sym} -600 -580 0 0 {name=p5 lab=q}
C {opin.sym} -600 -550 0 0 {name=p6 lab=qb}
