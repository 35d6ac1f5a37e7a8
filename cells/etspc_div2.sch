v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Extended-TSPC toggle. The first two stages are ratioed. While ck is high M2 holds s1 low, and z, the output of the clocked third stage, takes the inverse of s2. While ck is low s1 follows z inverted, and s2 follows s1 inverted against its precharge device M5. With z low, s1 rises, s2 falls and M7 pulls z high within the low phase. With z high, s1 stays low, s2 is precharged, and the next rising edge discharges z. z therefore falls on every second rising edge and rises in the low phase that follows, so q is a half-rate clock whose rising edge follows ck's rising edge. rstb low opens the foot M3 and pulls s1 high, which holds s2 low and z high, so q is low and qb high with the clock running or stopped.} -600 -520 0 0 0.25 0.25 {}
T {First stage of the feedback divider at 4.0 GHz, loaded by a tspc_div2 clock input. Divides at 0.25 to 5.5 GHz at ss with 20 to 60 ps clock edges.} -600 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Ratioed with M2 and M3, which hold s1 below 0.26 V at every corner} 240 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=s1}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=z}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Clocked pull-down of the first fight} 540 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=r}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Reset foot, wide so the clocked pull-down stays strong} 840 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=rstb}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=r}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Reset pull-up on s1} 1140 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 30 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} 1120 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M5 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Precharges s2 within a 100 ps low phase at ss} 1440 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 30 0 1 {name=l17 lab=s2}
C {lab_pin.sym} 1380 0 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 1420 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M6 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Beats M5 to below 0.1 V while ck is low} 1740 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=s1}
C {lab_pin.sym} 1720 -30 0 1 {name=l23 lab=s2}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M7 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Raises z within the low phase} 240 345 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 330 0 1 {name=l25 lab=z}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=s2}
C {lab_pin.sym} 220 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Stack of two sets ck to q} 540 345 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 330 0 1 {name=l29 lab=m}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 520 270 0 1 {name=l31 lab=z}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M9 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Matches M8} 840 345 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=s2}
C {lab_pin.sym} 820 270 0 1 {name=l35 lab=m}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {q drives the next stage's clock and the wiring} 1140 345 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 330 0 1 {name=l37 lab=q}
C {lab_pin.sym} 1080 300 0 0 {name=l38 lab=z}
C {lab_pin.sym} 1120 270 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1120 300 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M11 W=1.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Pairs with M10} 1440 345 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 330 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1380 300 0 0 {name=l42 lab=z}
C {lab_pin.sym} 1420 270 0 1 {name=l43 lab=q}
C {lab_pin.sym} 1420 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {qb inverter, same size as q} 1740 345 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 330 0 1 {name=l45 lab=qb}
C {lab_pin.sym} 1680 300 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1720 270 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1720 300 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M13 W=1.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=q}
C {lab_pin.sym} 220 570 0 1 {name=l51 lab=qb}
C {lab_pin.sym} 220 600 0 1 {name=l52 lab=vss}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=ck}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=rstb}
C {opin.sym} -600 -580 0 0 {name=p5 lab=q}
C {opin.sym} -600 -550 0 0 {name=p6 lab=qb}
