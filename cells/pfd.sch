v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tri-state phase-frequency detector. A rising ref sets up, a rising fb sets dn, and the reset clears both once both pulses have reached the pump switches, so in lock both are on for about 220 ps at tt and there is no dead zone.} -900 -1200 0 0 0.3 0.3 {}
T {Each flip-flop is a dynamic precharge node (a) and an evaluate node (b, low when set) that falls on the clock edge while a is high. The reset pulls a low, which returns b high.} -900 -1060 0 0 0.3 0.3 {}
T {The reset gate takes its inputs from the switch gates themselves, upb and dni (dn inverted), so a pulse is never cut before the pump has switched. rst = not((upb or dni) and en). en low holds rst high, so up and dn stay low.} -900 -940 0 0 0.3 0.3 {}
T {The output inverters are skewed so that each steering pair crosses nearer the level at which its switches conduct. upb and up fall fast and rise slowly, so the PMOS pair crosses low. dn and dnb rise fast and fall slowly, so the NMOS pair crosses high. Both switches of a pair are then nearly off only briefly.} -900 -800 0 0 0.3 0.3 {}
T {up and dn come through an always-on transmission gate and one inverter, upb and dnb through two inverters, so each pair leaves b with the same delay.} -900 -640 0 0 0.3 0.3 {}
C {iopin.sym} -900 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -120 0 0 {name=p3 lab=ref}
C {ipin.sym} -900 -80 0 0 {name=p4 lab=fb}
C {ipin.sym} -900 -40 0 0 {name=p5 lab=en}
C {opin.sym} -900 0 0 0 {name=p6 lab=up}
C {opin.sym} -900 40 0 0 {name=p7 lab=upb}
C {opin.sym} -900 80 0 0 {name=p8 lab=dn}
C {opin.sym} -900 120 0 0 {name=p9 lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MU1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=Un1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {precharge, in series with the reset} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MU2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=Un1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=Ua}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MU3 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=Ua}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {reset discharges a under the b pull-up's gate} 560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MU4 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=Ua}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=Ub}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {fast return of b starts the reset edge} 820 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MU5 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=Ub}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=rk}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=Un2}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {evaluate stack, sets within 40 ps} 1080 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MU6 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=Un2}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=Ua}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MU7 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=Ub}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=Ui}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
T {first inverter of the complement} 40 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=MU8 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l29 lab=Ui}
C {lab_pin.sym} 240 260 0 0 {name=l30 lab=Ub}
C {lab_pin.sym} 280 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MU9 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l33 lab=Ub}
C {lab_pin.sym} 500 260 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 540 290 0 0 {name=l35 lab=Ut}
C {lab_pin.sym} 540 260 0 0 {name=l36 lab=vss}
T {always-on gate matches one inverter delay} 560 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 260 0 0 {name=MU10 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l37 lab=Ub}
C {lab_pin.sym} 760 260 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 800 290 0 0 {name=l39 lab=Ut}
C {lab_pin.sym} 800 260 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=MU11 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 260 0 0 {name=l42 lab=Ut}
C {lab_pin.sym} 1060 290 0 0 {name=l43 lab=up}
C {lab_pin.sym} 1060 260 0 0 {name=l44 lab=vdd}
T {PMOS gate drivers: strong fall, slow rise} 1080 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=MU12 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l45 lab=up}
C {lab_pin.sym} 1280 260 0 0 {name=l46 lab=Ut}
C {lab_pin.sym} 1320 290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 260 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MU13 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=Ui}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=upb}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MU14 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l53 lab=upb}
C {lab_pin.sym} 240 520 0 0 {name=l54 lab=Ui}
C {lab_pin.sym} 280 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MD1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l58 lab=fk}
C {lab_pin.sym} 20 810 0 0 {name=l59 lab=Dn1}
C {lab_pin.sym} 20 780 0 0 {name=l60 lab=vdd}
T {precharge, in series with the reset} 40 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 780 0 0 {name=MD2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l61 lab=Dn1}
C {lab_pin.sym} 240 780 0 0 {name=l62 lab=rst}
C {lab_pin.sym} 280 810 0 0 {name=l63 lab=Da}
C {lab_pin.sym} 280 780 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=MD3 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l65 lab=Da}
C {lab_pin.sym} 500 780 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 540 810 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 540 780 0 0 {name=l68 lab=vss}
T {reset discharges a under the b pull-up's gate} 560 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 780 0 0 {name=MD4 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 760 780 0 0 {name=l70 lab=Da}
C {lab_pin.sym} 800 810 0 0 {name=l71 lab=Db}
C {lab_pin.sym} 800 780 0 0 {name=l72 lab=vdd}
T {fast return of b starts the reset edge} 820 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=MD5 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l73 lab=Db}
C {lab_pin.sym} 1020 780 0 0 {name=l74 lab=fk}
C {lab_pin.sym} 1060 810 0 0 {name=l75 lab=Dn2}
C {lab_pin.sym} 1060 780 0 0 {name=l76 lab=vss}
T {evaluate stack, sets within 40 ps} 1080 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 780 0 0 {name=MD6 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 750 0 0 {name=l77 lab=Dn2}
C {lab_pin.sym} 1280 780 0 0 {name=l78 lab=Da}
C {lab_pin.sym} 1320 810 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1320 780 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MD7 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l82 lab=Db}
C {lab_pin.sym} 20 1070 0 0 {name=l83 lab=Di}
C {lab_pin.sym} 20 1040 0 0 {name=l84 lab=vdd}
T {first inverter of the complement} 40 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1040 0 0 {name=MD8 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l85 lab=Di}
C {lab_pin.sym} 240 1040 0 0 {name=l86 lab=Db}
C {lab_pin.sym} 280 1070 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 280 1040 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=MD9 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l89 lab=Db}
C {lab_pin.sym} 500 1040 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 540 1070 0 0 {name=l91 lab=Dt}
C {lab_pin.sym} 540 1040 0 0 {name=l92 lab=vss}
T {always-on gate matches one inverter delay} 560 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1040 0 0 {name=MD10 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1010 0 0 {name=l93 lab=Db}
C {lab_pin.sym} 760 1040 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 800 1070 0 0 {name=l95 lab=Dt}
C {lab_pin.sym} 800 1040 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1040 0 0 {name=MD11 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1020 1040 0 0 {name=l98 lab=Dt}
C {lab_pin.sym} 1060 1070 0 0 {name=l99 lab=dn}
C {lab_pin.sym} 1060 1040 0 0 {name=l100 lab=vdd}
T {NMOS gate drivers, slow fall. MD11 is 3 um so that dn rises as upb falls, which the null needs} 1080 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1040 0 0 {name=MD12 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1010 0 0 {name=l101 lab=dn}
C {lab_pin.sym} 1280 1040 0 0 {name=l102 lab=Dt}
C {lab_pin.sym} 1320 1070 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1320 1040 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MD13 W=6 L=0.15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l106 lab=Di}
C {lab_pin.sym} 20 1330 0 0 {name=l107 lab=dnb}
C {lab_pin.sym} 20 1300 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1300 0 0 {name=MD14 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1270 0 0 {name=l109 lab=dnb}
C {lab_pin.sym} 240 1300 0 0 {name=l110 lab=Di}
C {lab_pin.sym} 280 1330 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 280 1300 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MC1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l114 lab=dn}
C {lab_pin.sym} 20 1590 0 0 {name=l115 lab=dni}
C {lab_pin.sym} 20 1560 0 0 {name=l116 lab=vdd}
T {dn inverted for the reset gate} 40 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1560 0 0 {name=MC2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1530 0 0 {name=l117 lab=dni}
C {lab_pin.sym} 240 1560 0 0 {name=l118 lab=dn}
C {lab_pin.sym} 280 1590 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 280 1560 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1560 0 0 {name=MR1 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1530 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 500 1560 0 0 {name=l122 lab=upb}
C {lab_pin.sym} 540 1590 0 0 {name=l123 lab=rn1}
C {lab_pin.sym} 540 1560 0 0 {name=l124 lab=vdd}
T {OAI21, both pulses on or en low gives rst high} 560 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1560 0 0 {name=MR2 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1530 0 0 {name=l125 lab=rn1}
C {lab_pin.sym} 760 1560 0 0 {name=l126 lab=dni}
C {lab_pin.sym} 800 1590 0 0 {name=l127 lab=rst}
C {lab_pin.sym} 800 1560 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1560 0 0 {name=MR3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1020 1560 0 0 {name=l130 lab=en}
C {lab_pin.sym} 1060 1590 0 0 {name=l131 lab=rst}
C {lab_pin.sym} 1060 1560 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1560 0 0 {name=MR4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1530 0 0 {name=l133 lab=rst}
C {lab_pin.sym} 1280 1560 0 0 {name=l134 lab=upb}
C {lab_pin.sym} 1320 1590 0 0 {name=l135 lab=rn2}
C {lab_pin.sym} 1320 1560 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MR5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l137 lab=rst}
C {lab_pin.sym} -20 1820 0 0 {name=l138 lab=dni}
C {lab_pin.sym} 20 1850 0 0 {name=l139 lab=rn2}
C {lab_pin.sym} 20 1820 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1820 0 0 {name=MR6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1790 0 0 {name=l141 lab=rn2}
C {lab_pin.sym} 240 1820 0 0 {name=l142 lab=en}
C {lab_pin.sym} 280 1850 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 280 1820 0 0 {name=l144 lab=vss}
T {Each input passes two inverters before its flip-flop. The first switches near half the supply, so the slow edge of the divider on ref and the sharp reference edge on fb set their flip-flops at the same point of their swing.} -900 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} -20 2080 0 0 {name=l146 lab=ref}
C {lab_pin.sym} 20 2110 0 1 {name=l147 lab=ri}
C {lab_pin.sym} 20 2080 0 1 {name=l148 lab=vdd}
T {ref input inverter, threshold near vdd/2} 40 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2080 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2050 0 1 {name=l149 lab=ri}
C {lab_pin.sym} 240 2080 0 0 {name=l150 lab=ref}
C {lab_pin.sym} 280 2110 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 280 2080 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2080 0 0 {name=MI3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2050 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 500 2080 0 0 {name=l154 lab=ri}
C {lab_pin.sym} 540 2110 0 1 {name=l155 lab=rk}
C {lab_pin.sym} 540 2080 0 1 {name=l156 lab=vdd}
T {drives the flip-flop's clock gates} 560 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2080 0 0 {name=MI4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2050 0 1 {name=l157 lab=rk}
C {lab_pin.sym} 760 2080 0 0 {name=l158 lab=ri}
C {lab_pin.sym} 800 2110 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 800 2080 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=MI5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} -20 2340 0 0 {name=l162 lab=fb}
C {lab_pin.sym} 20 2370 0 1 {name=l163 lab=fi}
C {lab_pin.sym} 20 2340 0 1 {name=l164 lab=vdd}
T {fb input inverter, threshold near vdd/2} 40 2385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2340 0 0 {name=MI6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2310 0 1 {name=l165 lab=fi}
C {lab_pin.sym} 240 2340 0 0 {name=l166 lab=fb}
C {lab_pin.sym} 280 2370 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 280 2340 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2340 0 0 {name=MI7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2310 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 500 2340 0 0 {name=l170 lab=fi}
C {lab_pin.sym} 540 2370 0 1 {name=l171 lab=fk}
C {lab_pin.sym} 540 2340 0 1 {name=l172 lab=vdd}
T {drives the flip-flop's clock gates} 560 2385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2340 0 0 {name=MI8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2310 0 1 {name=l173 lab=fk}
C {lab_pin.sym} 760 2340 0 0 {name=l174 lab=fi}
C {lab_pin.sym} 800 2370 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 800 2340 0 1 {name=l176 lab=vss}
