v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Turns the tank's two sine outputs into complementary CMOS clocks (ck high while inp is above inn). Each side is AC coupled into an inverter biased at its own threshold by a high-resistance feedback, so the crossings sit at mid-swing at every corner without a bias pin. Two weak cross-coupled inverter pairs tie the sides together, so each edge is the average of the two sides and the tank's common mode (its second harmonic) cancels to first order.} -600 -400 0 0 0.25 0.25 {}
T {inp drives the ck side and inn the ckb side, four inversions each.} -600 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {200 fF coupling, 20x the gate so the divider loses little swing} 240 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 500 30 0 1 {name=l4 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
T {Feedback bias: gp sits at the inverter threshold} 840 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -30 0 1 {name=l5 lab=gp}
C {lab_pin.sym} 800 30 0 1 {name=l6 lab=a1}
C {lab_pin.sym} 780 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=R2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l8 lab=gn}
C {lab_pin.sym} 1100 30 0 1 {name=l9 lab=b1}
C {lab_pin.sym} 1080 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Input inverters 1.5/3 um: full swing from 0.5 V peak at ss} 1440 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=a1}
C {lab_pin.sym} 1380 0 0 0 {name=l12 lab=gp}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l15 lab=a1}
C {lab_pin.sym} 1680 0 0 0 {name=l16 lab=gp}
C {lab_pin.sym} 1720 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M3 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=b1}
C {lab_pin.sym} 180 300 0 0 {name=l20 lab=gn}
C {lab_pin.sym} 220 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l23 lab=b1}
C {lab_pin.sym} 480 300 0 0 {name=l24 lab=gn}
C {lab_pin.sym} 520 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Weak cross-coupling averages the two sides} 840 345 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 330 0 1 {name=l27 lab=b1}
C {lab_pin.sym} 780 300 0 0 {name=l28 lab=a1}
C {lab_pin.sym} 820 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l31 lab=b1}
C {lab_pin.sym} 1080 300 0 0 {name=l32 lab=a1}
C {lab_pin.sym} 1120 330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l35 lab=a1}
C {lab_pin.sym} 1380 300 0 0 {name=l36 lab=b1}
C {lab_pin.sym} 1420 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1420 300 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l39 lab=a1}
C {lab_pin.sym} 1680 300 0 0 {name=l40 lab=b1}
C {lab_pin.sym} 1720 330 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1720 300 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M9 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l43 lab=a2}
C {lab_pin.sym} 180 600 0 0 {name=l44 lab=a1}
C {lab_pin.sym} 220 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l47 lab=a2}
C {lab_pin.sym} 480 600 0 0 {name=l48 lab=a1}
C {lab_pin.sym} 520 630 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M11 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l51 lab=b2}
C {lab_pin.sym} 780 600 0 0 {name=l52 lab=b1}
C {lab_pin.sym} 820 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l55 lab=b2}
C {lab_pin.sym} 1080 600 0 0 {name=l56 lab=b1}
C {lab_pin.sym} 1120 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1120 600 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M13 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Second cross-coupled pair, same ratio} 1440 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 630 0 1 {name=l59 lab=b2}
C {lab_pin.sym} 1380 600 0 0 {name=l60 lab=a2}
C {lab_pin.sym} 1420 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 600 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l63 lab=b2}
C {lab_pin.sym} 1680 600 0 0 {name=l64 lab=a2}
C {lab_pin.sym} 1720 630 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1720 600 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M15 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l67 lab=a2}
C {lab_pin.sym} 180 900 0 0 {name=l68 lab=b2}
C {lab_pin.sym} 220 870 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 220 900 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l71 lab=a2}
C {lab_pin.sym} 480 900 0 0 {name=l72 lab=b2}
C {lab_pin.sym} 520 930 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M17 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {Taper 4/8 um, the load a2 and b2 always had} 840 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 870 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=l92 lab=a2}
C {lab_pin.sym} 820 930 0 1 {name=l93 lab=a3}
C {lab_pin.sym} 820 900 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=M18 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l95 lab=a3}
C {lab_pin.sym} 1080 900 0 0 {name=l96 lab=a2}
C {lab_pin.sym} 1120 930 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1120 900 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=M19 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1380 900 0 0 {name=l100 lab=b2}
C {lab_pin.sym} 1420 930 0 1 {name=l101 lab=b3}
C {lab_pin.sym} 1420 900 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 900 0 0 {name=M20 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 870 0 1 {name=l103 lab=b3}
C {lab_pin.sym} 1680 900 0 0 {name=l104 lab=b2}
C {lab_pin.sym} 1720 930 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1720 900 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M21 W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {ck 8/16 um for about 38 um of output divider gate} 240 1245 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1170 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l108 lab=a3}
C {lab_pin.sym} 220 1230 0 1 {name=l109 lab=ck}
C {lab_pin.sym} 220 1200 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=M22 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l111 lab=ck}
C {lab_pin.sym} 480 1200 0 0 {name=l112 lab=a3}
C {lab_pin.sym} 520 1230 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 520 1200 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M23 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {ckb 4/8 um for about 14 um of gate, so the edges match} 840 1245 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1170 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l116 lab=b3}
C {lab_pin.sym} 820 1230 0 1 {name=l117 lab=ckb}
C {lab_pin.sym} 820 1200 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=M24 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l119 lab=ckb}
C {lab_pin.sym} 1080 1200 0 0 {name=l120 lab=b3}
C {lab_pin.sym} 1120 1230 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1120 1200 0 1 {name=l122 lab=vss}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -580 0 0 {name=p5 lab=ck}
C {opin.sym} -600 -550 0 0 {name=p6 lab=ckb}
