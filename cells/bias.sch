v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm beta multiplier (MN1, MN2 with RS, PMOS mirror MP1, MP2) sets 10 uA in nbias. MN3 copies 6x of it into ib_vco (60 uA).} -900 -1000 0 0 0.3 0.3 {}
T {The pump reference is vmid/R instead: amplifier MA1 to MA4 drives follower MF so that vmid stands across RC1 and RC2, two loop filter resistor units (44 kOhm), 20 uA at tt. It is mirrored twice to the ib_cp sink, so Icp times R stays flat.} -900 -840 0 0 0.3 0.3 {}
T {MS1 to MS3 start the core from the zero-current state. en low pulls pbias high and nbias and the follower gate low, so every output sinks nothing. The vmid divider stays on.} -900 -680 0 0 0.3 0.3 {}
C {iopin.sym} -900 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -120 0 0 {name=p3 lab=en}
C {iopin.sym} -900 -80 0 0 {name=p4 lab=ib_cp}
C {iopin.sym} -900 -40 0 0 {name=p5 lab=ib_vco}
C {opin.sym} -900 0 0 0 {name=p6 lab=vmid}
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
T {vmid divider, 61 kOhm a side} 1080 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1040 0 0 {name=RV2 W=0.5 L=90 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l111 lab=vmid}
C {lab_pin.sym} 1300 1070 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1280 1040 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CV1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l114 lab=vmid}
C {lab_pin.sym} 0 1330 0 0 {name=l115 lab=vss}
T {vmid decoupling, 2 x 1.8 pF} 40 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1300 0 0 {name=CV2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1270 0 0 {name=l116 lab=vmid}
C {lab_pin.sym} 260 1330 0 0 {name=l117 lab=vss}
