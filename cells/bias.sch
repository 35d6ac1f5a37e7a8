v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm beta multiplier (MN1, MN2 with RS, PMOS mirror MP1, MP2) sets 10 uA in nbias. MN3 copies 6x of it into ib_vco (60 uA).} -900 -1000 0 0 0.3 0.3 {}
T {The pump reference is vmid/R instead: amplifier MA1 to MA4 drives follower MF so that vmid stands across RC1 and RC2, two loop filter resistor units (44 kOhm), 20 uA at tt. It is mirrored twice to the ib_cp sink, so Icp times R stays flat.} -900 -840 0 0 0.3 0.3 {}
T {MS1 to MS3 start the core from the zero-current state. en low pulls pbias high and nbias and the follower gate low, so every output sinks nothing. The vmid keeper and the vref divider stay on.} -900 -680 0 0 0.3 0.3 {}
C {iopin.sym} -900 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -120 0 0 {name=p3 lab=en}
C {iopin.sym} -900 -80 0 0 {name=p4 lab=ib_cp}
C {iopin.sym} -900 -40 0 0 {name=p5 lab=ib_vco}
C {opin.sym} -900 0 0 0 {name=p6 lab=vmid}
T {While en is high, amplifier MB1 to MB5 and output pair MB6, MB7 hold vmid at vref with about 0.1 kOhm, so the pump's preset gate charges the loop filter within the start step. MB6 sources without limit, MB7 sinks 20 uA. RZ and CB compensate with the output stage.} -900 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable inverter} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP1 W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {core PMOS mirror 1:1, L 2 for matching} 560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MP2 W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {unit NMOS 4/2 at 10 uA} 1080 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN2 W=16 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=rs}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {K = 4} 1340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=RS W=1 L=30 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l25 lab=rs}
C {lab_pin.sym} 0 290 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l27 lab=vss}
T {RS sets the core current} 40 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 260 0 0 {name=MS1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 240 260 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 280 290 0 0 {name=l30 lab=start}
C {lab_pin.sym} 280 260 0 0 {name=l31 lab=vdd}
T {weak pull-up, under 1 uA} 300 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MS2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l32 lab=start}
C {lab_pin.sym} 500 260 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 540 290 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l35 lab=vss}
T {pulls start low once nbias runs} 560 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=MS3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 760 260 0 0 {name=l37 lab=start}
C {lab_pin.sym} 800 290 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 800 260 0 0 {name=l39 lab=vss}
T {kick from pbias into nbias} 820 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=MS4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l40 lab=start}
C {lab_pin.sym} 1020 260 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 1060 290 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1060 260 0 0 {name=l43 lab=vss}
T {start leg off when disabled} 1080 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 260 0 0 {name=ME1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l45 lab=en}
C {lab_pin.sym} 1320 290 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1320 260 0 0 {name=l47 lab=vdd}
T {off: pbias to vdd} 1340 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=ME2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l48 lab=nbias}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 20 550 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l51 lab=vss}
T {off: nbias to vss} 40 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=ME3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l52 lab=gate}
C {lab_pin.sym} 240 520 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 280 550 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l55 lab=vss}
T {off: follower gate to vss} 300 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MN3 W=24 L=2 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l56 lab=ib_vco}
C {lab_pin.sym} 500 520 0 0 {name=l57 lab=nbias}
C {lab_pin.sym} 540 550 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 540 520 0 0 {name=l59 lab=vss}
T {6 units, 60 uA} 560 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=MA5 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l60 lab=tail}
C {lab_pin.sym} 760 520 0 0 {name=l61 lab=nbias}
C {lab_pin.sym} 800 550 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 800 520 0 0 {name=l63 lab=vss}
T {tail 10 uA} 820 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MA1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l64 lab=fold}
C {lab_pin.sym} 1020 520 0 0 {name=l65 lab=vmid}
C {lab_pin.sym} 1060 550 0 0 {name=l66 lab=tail}
C {lab_pin.sym} 1060 520 0 0 {name=l67 lab=vss}
T {input pair} 1080 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=MA2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l68 lab=gate}
C {lab_pin.sym} 1280 520 0 0 {name=l69 lab=sense}
C {lab_pin.sym} 1320 550 0 0 {name=l70 lab=tail}
C {lab_pin.sym} 1320 520 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MA3 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l73 lab=fold}
C {lab_pin.sym} 20 810 0 0 {name=l74 lab=fold}
C {lab_pin.sym} 20 780 0 0 {name=l75 lab=vdd}
T {mirror load} 40 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 780 0 0 {name=MA4 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 240 780 0 0 {name=l77 lab=fold}
C {lab_pin.sym} 280 810 0 0 {name=l78 lab=gate}
C {lab_pin.sym} 280 780 0 0 {name=l79 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 780 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 750 0 0 {name=l80 lab=gate}
C {lab_pin.sym} 520 810 0 0 {name=l81 lab=vss}
T {1 pF dominant pole} 560 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 780 0 0 {name=MF W=40 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l82 lab=pcp}
C {lab_pin.sym} 760 780 0 0 {name=l83 lab=gate}
C {lab_pin.sym} 800 810 0 0 {name=l84 lab=sense}
C {lab_pin.sym} 800 780 0 0 {name=l85 lab=vss}
T {lvt follower keeps the gate below vdd - 0.3 V at ss} 820 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 780 0 0 {name=RC1 W=1 L=66.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1040 750 0 0 {name=l86 lab=sense}
C {lab_pin.sym} 1040 810 0 0 {name=l87 lab=rmid}
C {lab_pin.sym} 1020 780 0 0 {name=l88 lab=vss}
T {two loop filter units, 44 kOhm} 1080 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 780 0 0 {name=RC2 W=1 L=66.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l89 lab=rmid}
C {lab_pin.sym} 1300 810 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1280 780 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MP3 W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l93 lab=pcp}
C {lab_pin.sym} 20 1070 0 0 {name=l94 lab=pcp}
C {lab_pin.sym} 20 1040 0 0 {name=l95 lab=vdd}
T {20 uA mirrors, L 2} 40 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1040 0 0 {name=MP4 W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 240 1040 0 0 {name=l97 lab=pcp}
C {lab_pin.sym} 280 1070 0 0 {name=l98 lab=ncp}
C {lab_pin.sym} 280 1040 0 0 {name=l99 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=MN4 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l100 lab=ncp}
C {lab_pin.sym} 500 1040 0 0 {name=l101 lab=ncp}
C {lab_pin.sym} 540 1070 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 540 1040 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1040 0 0 {name=MN5 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1010 0 0 {name=l104 lab=ib_cp}
C {lab_pin.sym} 760 1040 0 0 {name=l105 lab=ncp}
C {lab_pin.sym} 800 1070 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 800 1040 0 0 {name=l107 lab=vss}
T {ib_cp sink 20 uA} 820 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1040 0 0 {name=RV1 W=0.5 L=90 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1040 1010 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1040 1070 0 0 {name=l109 lab=vmid}
C {lab_pin.sym} 1020 1040 0 0 {name=l110 lab=vss}
T {vmid keeper, 61 kOhm a side, holds vmid while en is low} 1080 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1040 0 0 {name=RV2 W=0.5 L=90 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l111 lab=vmid}
C {lab_pin.sym} 1300 1070 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1280 1040 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CV1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 0 1330 0 0 {name=l115 lab=vref}
T {1.8 pF to each rail, so vref follows a supply ramp at once} 40 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1300 0 0 {name=CV2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1270 0 0 {name=l116 lab=vref}
C {lab_pin.sym} 260 1330 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 1300 0 0 {name=RV3 W=0.5 L=180 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 520 1330 0 0 {name=l201 lab=vref}
C {lab_pin.sym} 500 1300 0 0 {name=l202 lab=vss}
T {vref divider, 122 kOhm a side, 7 uA} 560 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 780 1300 0 0 {name=RV4 W=0.5 L=180 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 780 1270 0 0 {name=l203 lab=vref}
C {lab_pin.sym} 780 1330 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 760 1300 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=MB5 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 0 {name=l206 lab=btail}
C {lab_pin.sym} 1020 1300 0 0 {name=l207 lab=nbias}
C {lab_pin.sym} 1060 1330 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 1060 1300 0 0 {name=l209 lab=vss}
T {tail 10 uA} 1080 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=MB1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 0 {name=l210 lab=bfold}
C {lab_pin.sym} 1280 1300 0 0 {name=l211 lab=vmid}
C {lab_pin.sym} 1320 1330 0 0 {name=l212 lab=btail}
C {lab_pin.sym} 1320 1300 0 0 {name=l213 lab=vss}
T {input pair, vmid side} 1340 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MB2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l214 lab=bout}
C {lab_pin.sym} -20 1560 0 0 {name=l215 lab=vref}
C {lab_pin.sym} 20 1590 0 0 {name=l216 lab=btail}
C {lab_pin.sym} 20 1560 0 0 {name=l217 lab=vss}
T {vref side} 40 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1560 0 0 {name=MB3 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1530 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 240 1560 0 0 {name=l219 lab=bfold}
C {lab_pin.sym} 280 1590 0 0 {name=l220 lab=bfold}
C {lab_pin.sym} 280 1560 0 0 {name=l221 lab=vdd}
T {mirror load} 300 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1560 0 0 {name=MB4 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1530 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 500 1560 0 0 {name=l223 lab=bfold}
C {lab_pin.sym} 540 1590 0 0 {name=l224 lab=bout}
C {lab_pin.sym} 540 1560 0 0 {name=l225 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1560 0 0 {name=MB6 W=16 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1530 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 760 1560 0 0 {name=l227 lab=bout}
C {lab_pin.sym} 800 1590 0 0 {name=l228 lab=vmid}
C {lab_pin.sym} 800 1560 0 0 {name=l229 lab=vdd}
T {4x the load, 20 uA at the load's Vsg} 820 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1560 0 0 {name=MB7 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 0 {name=l230 lab=vmid}
C {lab_pin.sym} 1020 1560 0 0 {name=l231 lab=nbias}
C {lab_pin.sym} 1060 1590 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 1060 1560 0 0 {name=l233 lab=vss}
T {output sink 20 uA} 1080 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1560 0 0 {name=MB8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1530 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 1280 1560 0 0 {name=l235 lab=en}
C {lab_pin.sym} 1320 1590 0 0 {name=l236 lab=bout}
C {lab_pin.sym} 1320 1560 0 0 {name=l237 lab=vdd}
T {off: MB6 gate to vdd} 1340 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 520 1820 0 0 {name=RZ W=1 L=20 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 520 1790 0 0 {name=l243 lab=bout}
C {lab_pin.sym} 520 1850 0 0 {name=l244 lab=zc}
C {lab_pin.sym} 500 1820 0 0 {name=l245 lab=vss}
T {6.6 kOhm, cancels the zero of CB} 560 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1820 0 0 {name=CB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 1790 0 0 {name=l246 lab=zc}
C {lab_pin.sym} 780 1850 0 0 {name=l247 lab=vmid}
T {0.5 pF Miller} 820 1865 0 0 0.15 0.15 {}
