v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-steering charge pump. ib_cp (20 uA) is drawn from the self-biased cascode MR1, MR2 with RP, whose resistor sets the cascode bias. The PMOS source MS1, MS2 copies it 10x to 200 uA, and a second copy feeds the NMOS reference MR5, MR6 with RN, which the sink MS3, MS4 copies 10x.} -900 -1000 0 0 0.3 0.3 {}
T {up high steers the source into out, otherwise into the dummy node; dn high steers the sink from out, otherwise from the dummy. Amplifiers A (NMOS input) and B (PMOS input) hold the dummy at out over the whole compliance range, so the source drains never collapse.} -900 -840 0 0 0.3 0.3 {}
T {preset high ties out to vmid through a transmission gate and cuts both output cascodes off, so up and dn can not move out.} -900 -680 0 0 0.3 0.3 {}
C {iopin.sym} -900 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -120 0 0 {name=p3 lab=up}
C {ipin.sym} -900 -80 0 0 {name=p4 lab=upb}
C {ipin.sym} -900 -40 0 0 {name=p5 lab=dn}
C {ipin.sym} -900 0 0 0 {name=p6 lab=dnb}
C {iopin.sym} -900 40 0 0 {name=p7 lab=ib_cp}
C {ipin.sym} -900 80 0 0 {name=p8 lab=preset}
C {iopin.sym} -900 120 0 0 {name=p9 lab=vmid}
C {iopin.sym} -900 160 0 0 {name=p10 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=preset}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=presetb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {preset inverter} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=presetb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=preset}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MR1 W=40 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=pa}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {PMOS unit 40/0.5 at 20 uA} 560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MR2 W=30 L=0.7 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=pa}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ib_cp}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=pg}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=RP W=1 L=40 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=ib_cp}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=vss}
T {13 kOhm, about 0.27 V across MR1, best compliance at the top} 1080 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MR3 W=40 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=pc}
C {lab_pin.sym} 1320 0 0 0 {name=l23 lab=vdd}
T {1:1 copy} 1340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MR4 W=30 L=0.7 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l24 lab=pc}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=ib_cp}
C {lab_pin.sym} 20 290 0 0 {name=l26 lab=ncas}
C {lab_pin.sym} 20 260 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 260 260 0 0 {name=RN W=1 L=22 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=l28 lab=ncas}
C {lab_pin.sym} 260 290 0 0 {name=l29 lab=ng}
C {lab_pin.sym} 240 260 0 0 {name=l30 lab=vss}
T {7.5 kOhm, about 0.15 V across MR6} 300 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MR5 W=6 L=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=ng}
C {lab_pin.sym} 500 260 0 0 {name=l32 lab=ncas}
C {lab_pin.sym} 540 290 0 0 {name=l33 lab=na}
C {lab_pin.sym} 540 260 0 0 {name=l34 lab=vss}
T {NMOS cascode unit 6/0.7} 560 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=MR6 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l35 lab=na}
C {lab_pin.sym} 760 260 0 0 {name=l36 lab=ng}
C {lab_pin.sym} 800 290 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 800 260 0 0 {name=l38 lab=vss}
T {NMOS unit 8/0.5 at 20 uA} 820 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=MC1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l39 lab=ib_cp}
C {lab_pin.sym} 1020 260 0 0 {name=l40 lab=preset}
C {lab_pin.sym} 1060 290 0 0 {name=l41 lab=pcaso}
C {lab_pin.sym} 1060 260 0 0 {name=l42 lab=vdd}
T {passes the cascode bias} 1080 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 260 0 0 {name=MC2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l44 lab=presetb}
C {lab_pin.sym} 1320 290 0 0 {name=l45 lab=pcaso}
C {lab_pin.sym} 1320 260 0 0 {name=l46 lab=vdd}
T {preset: cascode off} 1340 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MC3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=ncaso}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=presetb}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=ncas}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MC4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l51 lab=ncaso}
C {lab_pin.sym} 240 520 0 0 {name=l52 lab=preset}
C {lab_pin.sym} 280 550 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 520 0 0 {name=CC1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 490 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 520 550 0 0 {name=l56 lab=pcaso}
T {0.5 pF} 560 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 520 0 0 {name=CC2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 490 0 0 {name=l57 lab=ncaso}
C {lab_pin.sym} 780 550 0 0 {name=l58 lab=vss}
T {0.5 pF} 820 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 520 0 0 {name=CC3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1040 550 0 0 {name=l60 lab=pg}
T {1 pF} 1080 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 520 0 0 {name=CC4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l61 lab=ng}
C {lab_pin.sym} 1300 550 0 0 {name=l62 lab=vss}
T {1 pF} 1340 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MS1 W=400 L=0.5 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 20 810 0 0 {name=l65 lab=sa}
C {lab_pin.sym} 20 780 0 0 {name=l66 lab=vdd}
T {10 units, 200 uA} 40 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 780 0 0 {name=MS2 W=300 L=0.7 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l67 lab=sa}
C {lab_pin.sym} 240 780 0 0 {name=l68 lab=pcaso}
C {lab_pin.sym} 280 810 0 0 {name=l69 lab=sd}
C {lab_pin.sym} 280 780 0 0 {name=l70 lab=vdd}
T {cascode, half width keeps sd light for the steering pair} 300 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=MS3 W=60 L=0.7 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l71 lab=kd}
C {lab_pin.sym} 500 780 0 0 {name=l72 lab=ncaso}
C {lab_pin.sym} 540 810 0 0 {name=l73 lab=ka}
C {lab_pin.sym} 540 780 0 0 {name=l74 lab=vss}
T {cascode, half width keeps kd light} 560 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 780 0 0 {name=MS4 W=80 L=0.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l75 lab=ka}
C {lab_pin.sym} 760 780 0 0 {name=l76 lab=ng}
C {lab_pin.sym} 800 810 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 800 780 0 0 {name=l78 lab=vss}
T {10 units, 200 uA} 820 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 780 0 0 {name=MW1 W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l79 lab=sd}
C {lab_pin.sym} 1020 780 0 0 {name=l80 lab=upb}
C {lab_pin.sym} 1060 810 0 0 {name=l81 lab=out}
C {lab_pin.sym} 1060 780 0 0 {name=l82 lab=vdd}
T {steering pair, small to keep the gate load and kd, sd light} 1080 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 780 0 0 {name=MW2 W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 750 0 0 {name=l83 lab=sd}
C {lab_pin.sym} 1280 780 0 0 {name=l84 lab=up}
C {lab_pin.sym} 1320 810 0 0 {name=l85 lab=dummy}
C {lab_pin.sym} 1320 780 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MW3 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l87 lab=out}
C {lab_pin.sym} -20 1040 0 0 {name=l88 lab=dn}
C {lab_pin.sym} 20 1070 0 0 {name=l89 lab=kd}
C {lab_pin.sym} 20 1040 0 0 {name=l90 lab=vss}
T {same gate area as the PMOS pair} 40 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1040 0 0 {name=MW4 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l91 lab=dummy}
C {lab_pin.sym} 240 1040 0 0 {name=l92 lab=dnb}
C {lab_pin.sym} 280 1070 0 0 {name=l93 lab=kd}
C {lab_pin.sym} 280 1040 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=MA5 W=40 L=0.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l95 lab=atail}
C {lab_pin.sym} 500 1040 0 0 {name=l96 lab=ng}
C {lab_pin.sym} 540 1070 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 540 1040 0 0 {name=l98 lab=vss}
T {100 uA tail} 560 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1040 0 0 {name=MA1 W=30 L=1 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1010 0 0 {name=l99 lab=afold}
C {lab_pin.sym} 760 1040 0 0 {name=l100 lab=out}
C {lab_pin.sym} 800 1070 0 0 {name=l101 lab=atail}
C {lab_pin.sym} 800 1040 0 0 {name=l102 lab=vss}
T {1 um channels: small systematic offset at the top of the range} 820 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1040 0 0 {name=MA2 W=30 L=1 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l103 lab=dummy}
C {lab_pin.sym} 1020 1040 0 0 {name=l104 lab=dummy}
C {lab_pin.sym} 1060 1070 0 0 {name=l105 lab=atail}
C {lab_pin.sym} 1060 1040 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1040 0 0 {name=MA3 W=40 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1010 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1280 1040 0 0 {name=l108 lab=afold}
C {lab_pin.sym} 1320 1070 0 0 {name=l109 lab=afold}
C {lab_pin.sym} 1320 1040 0 0 {name=l110 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MA4 W=40 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l112 lab=afold}
C {lab_pin.sym} 20 1330 0 0 {name=l113 lab=dummy}
C {lab_pin.sym} 20 1300 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1300 0 0 {name=MB5 W=200 L=0.5 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1270 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 240 1300 0 0 {name=l116 lab=pg}
C {lab_pin.sym} 280 1330 0 0 {name=l117 lab=btail}
C {lab_pin.sym} 280 1300 0 0 {name=l118 lab=vdd}
T {100 uA tail} 300 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1300 0 0 {name=MB1 W=60 L=1 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1270 0 0 {name=l119 lab=btail}
C {lab_pin.sym} 500 1300 0 0 {name=l120 lab=out}
C {lab_pin.sym} 540 1330 0 0 {name=l121 lab=bfold}
C {lab_pin.sym} 540 1300 0 0 {name=l122 lab=vdd}
T {1 um channels: small systematic offset at the bottom of the range} 560 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1300 0 0 {name=MB2 W=60 L=1 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l123 lab=btail}
C {lab_pin.sym} 760 1300 0 0 {name=l124 lab=dummy}
C {lab_pin.sym} 800 1330 0 0 {name=l125 lab=dummy}
C {lab_pin.sym} 800 1300 0 0 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=MB3 W=80 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 0 {name=l127 lab=bfold}
C {lab_pin.sym} 1020 1300 0 0 {name=l128 lab=bfold}
C {lab_pin.sym} 1060 1330 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1060 1300 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=MB4 W=80 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 0 {name=l131 lab=dummy}
C {lab_pin.sym} 1280 1300 0 0 {name=l132 lab=bfold}
C {lab_pin.sym} 1320 1330 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1320 1300 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=CD model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l135 lab=dummy}
C {lab_pin.sym} 0 1590 0 0 {name=l136 lab=vss}
T {4 pF holds the dummy while one pulse leads the other} 40 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1560 0 0 {name=MT1 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1530 0 0 {name=l137 lab=out}
C {lab_pin.sym} 240 1560 0 0 {name=l138 lab=preset}
C {lab_pin.sym} 280 1590 0 0 {name=l139 lab=vmid}
C {lab_pin.sym} 280 1560 0 0 {name=l140 lab=vss}
T {preset transmission gate, low threshold so it still passes vmid at 1.71 V and -40 C} 300 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1560 0 0 {name=MT2 W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1530 0 0 {name=l141 lab=vmid}
C {lab_pin.sym} 500 1560 0 0 {name=l142 lab=presetb}
C {lab_pin.sym} 540 1590 0 0 {name=l143 lab=out}
C {lab_pin.sym} 540 1560 0 0 {name=l144 lab=vdd}
