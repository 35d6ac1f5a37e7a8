v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Turns the tank's two sine outputs into complementary CMOS clocks, ck high while inp is above inn. Each side is a chain of four inverters, each AC coupled through a MIM capacitor and biased at its own threshold by a res_high_po from its output back to its gate, so no stage needs a bias pin and every crossing sits at the middle of its swing at every corner.} -600 -700 0 0 0.25 0.25 {}
T {No stage is cross-coupled, so nothing latches: a small input moves every node a little instead of having to overturn a held state. The first three stages are low-threshold devices, because at ss, 1.71 V and -40 C a regular inverter at its own threshold carries a tenth of its tt current and gives almost no gain. The chain's gain falls with frequency, so the tank's second-harmonic common mode reaches the limiting stages several times weaker than the fundamental and hardly moves the crossings.} -600 -600 0 0 0.25 0.25 {}
T {inp drives the ck side and inn the ckb side, four inversions each. Both drivers are equal, because the output stage puts the same spine inverter and wiring on ck and ckb.} -600 -500 0 0 0.25 0.25 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -180 0 0 {name=p5 lab=ck}
C {opin.sym} -600 -150 0 0 {name=p6 lab=ckb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {128 fF, about four times the stage's gate, so the tank's swing reaches the gate} 40 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=ga1}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
T {about 38 kOhm, long so that the tank sees little of it, corner near 33 MHz} 340 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=ga1}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=a1}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M1 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {6/0.35 lvt, 2.1 um2 of gate, with the N sets the threshold near vdd/2} 640 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=a1}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=ga1}
C {lab_pin.sym} 620 0 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M2 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {7/0.15 lvt, 1.05 um2 of gate for matching, gain at 5 GHz} 940 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 1 {name=l10 lab=a1}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=ga1}
C {lab_pin.sym} 920 0 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l14 lab=inn}
C {lab_pin.sym} 1600 30 0 1 {name=l15 lab=gb1}
C {sky130_fd_pr/res_high_po.sym} 1900 0 0 0 {name=R2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -30 0 1 {name=l16 lab=gb1}
C {lab_pin.sym} 1900 30 0 1 {name=l17 lab=b1}
C {lab_pin.sym} 1880 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=M3 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l19 lab=b1}
C {lab_pin.sym} 2220 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l21 lab=gb1}
C {lab_pin.sym} 2220 0 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 0 0 0 {name=M4 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l23 lab=b1}
C {lab_pin.sym} 2520 30 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2480 0 0 0 {name=l25 lab=gb1}
C {lab_pin.sym} 2520 0 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {72 fF coupling between stages} 40 345 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 270 0 1 {name=l27 lab=a1}
C {lab_pin.sym} 0 330 0 1 {name=l28 lab=ga2}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R3 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 1 {name=l29 lab=ga2}
C {lab_pin.sym} 300 330 0 1 {name=l30 lab=a2}
C {lab_pin.sym} 280 300 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M5 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {second gain stage, same devices} 640 345 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 330 0 1 {name=l32 lab=a2}
C {lab_pin.sym} 620 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=ga2}
C {lab_pin.sym} 620 300 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=M6 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l36 lab=a2}
C {lab_pin.sym} 920 330 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=ga2}
C {lab_pin.sym} 920 300 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=C4 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l40 lab=b1}
C {lab_pin.sym} 1600 330 0 1 {name=l41 lab=gb2}
C {sky130_fd_pr/res_high_po.sym} 1900 300 0 0 {name=R4 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 270 0 1 {name=l42 lab=gb2}
C {lab_pin.sym} 1900 330 0 1 {name=l43 lab=b2}
C {lab_pin.sym} 1880 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 300 0 0 {name=M7 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 330 0 1 {name=l45 lab=b2}
C {lab_pin.sym} 2220 270 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 2180 300 0 0 {name=l47 lab=gb2}
C {lab_pin.sym} 2220 300 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 300 0 0 {name=M8 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l49 lab=b2}
C {lab_pin.sym} 2520 330 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2480 300 0 0 {name=l51 lab=gb2}
C {lab_pin.sym} 2520 300 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C5 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l53 lab=a2}
C {lab_pin.sym} 0 630 0 1 {name=l54 lab=ga3}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R5 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 1 {name=l55 lab=ga3}
C {lab_pin.sym} 300 630 0 1 {name=l56 lab=a3}
C {lab_pin.sym} 280 600 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=M9 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {third gain stage, same devices, still fed by a sine-like node} 640 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 630 0 1 {name=l58 lab=a3}
C {lab_pin.sym} 620 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l60 lab=ga3}
C {lab_pin.sym} 620 600 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=M10 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l62 lab=a3}
C {lab_pin.sym} 920 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l64 lab=ga3}
C {lab_pin.sym} 920 600 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C6 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l66 lab=b2}
C {lab_pin.sym} 1600 630 0 1 {name=l67 lab=gb3}
C {sky130_fd_pr/res_high_po.sym} 1900 600 0 0 {name=R6 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 570 0 1 {name=l68 lab=gb3}
C {lab_pin.sym} 1900 630 0 1 {name=l69 lab=b3}
C {lab_pin.sym} 1880 600 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 600 0 0 {name=M11 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 630 0 1 {name=l71 lab=b3}
C {lab_pin.sym} 2220 570 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2180 600 0 0 {name=l73 lab=gb3}
C {lab_pin.sym} 2220 600 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 600 0 0 {name=M12 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l75 lab=b3}
C {lab_pin.sym} 2520 630 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 2480 600 0 0 {name=l77 lab=gb3}
C {lab_pin.sym} 2520 600 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {200 fF into the driver gate} 40 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 870 0 1 {name=l79 lab=a3}
C {lab_pin.sym} 0 930 0 1 {name=l80 lab=gad}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=R7 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
T {biases the driver at its own threshold} 340 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 870 0 1 {name=l81 lab=gad}
C {lab_pin.sym} 300 930 0 1 {name=l82 lab=ck}
C {lab_pin.sym} 280 900 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M13 W=25 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {ck driver 10/25, 2 fingers, the output stage's first spine inverter and 50 fF of wiring, P/N 2.5 for a threshold near vdd/2} 640 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 930 0 1 {name=l84 lab=ck}
C {lab_pin.sym} 620 870 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l86 lab=gad}
C {lab_pin.sym} 620 900 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M14 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l88 lab=ck}
C {lab_pin.sym} 920 930 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 880 900 0 0 {name=l90 lab=gad}
C {lab_pin.sym} 920 900 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=C8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 1 {name=l92 lab=b3}
C {lab_pin.sym} 1600 930 0 1 {name=l93 lab=gbd}
C {sky130_fd_pr/res_high_po.sym} 1900 900 0 0 {name=R8 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 870 0 1 {name=l94 lab=gbd}
C {lab_pin.sym} 1900 930 0 1 {name=l95 lab=ckb}
C {lab_pin.sym} 1880 900 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 900 0 0 {name=M15 W=25 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {ckb driver equal to the ck driver: the output stage loads ck and ckb alike} 2240 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 930 0 1 {name=l97 lab=ckb}
C {lab_pin.sym} 2220 870 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 2180 900 0 0 {name=l99 lab=gbd}
C {lab_pin.sym} 2220 900 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 900 0 0 {name=M16 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 870 0 1 {name=l101 lab=ckb}
C {lab_pin.sym} 2520 930 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 2480 900 0 0 {name=l103 lab=gbd}
C {lab_pin.sym} 2520 900 0 1 {name=l104 lab=vss}
