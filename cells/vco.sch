v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vmid}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=b0}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=b1}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=b2}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=b3}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=ib_vco}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=tp}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=tn}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=ct}
T {NMOS cross-coupled LC core, top-biased. M4 mirrors the ib_vco sink 65 times into the coil centre tap ct (about 3.4 mA at tt), and C1 holds ct quiet, so the tank sits near one Vgs of the pair. The pair drives tp and tn, which go out to the coil and the buffers.} -400 -700 0 0 0.25 0.25 {}
T {Fine tune: twelve cap_var_hvt a side, gate (c0) on vctrl and n-well (c1) on tp or tn, so a rising vctrl adds capacitance and Kvco is negative. Small devices are repeated because the kit's varactor carries several hundred ohms of well and poly resistance at this size. The hvt device is used because its C-V step moves less between ss and ff than the lvt one, which keeps the gain at ss near vmid.} -400 -640 0 0 0.25 0.25 {}
T {Coarse tune: four binary-weighted MIM pairs switched across by nfet_01v8, b0 least significant. An on switch holds its plates at 0 V through the small pull-downs. An off switch node floats at vmid through res_high_po and M13 to M43, which keeps the off devices below 1.8 V and draws no current from vmid while on.} -400 -580 0 0 0.25 0.25 {}
T {en low turns M5 off and pulls the mirror gate pg to vdd through M6, which stops the oscillator.} -400 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 W=4 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pg}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=pg}
T {diode of the 1:65 mirror, lvt for headroom at ss} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4 W=260 L=0.5 nf=130 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=ct}
T {3.4 mA into ct at tt, L=0.5 for output resistance} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=en}
C {lab_pin.sym} 20 200 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 20 230 0 0 {name=l12 lab=ib_vco}
T {enable pass for the ib_vco sink} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l13 lab=en}
C {lab_pin.sym} 20 400 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 20 370 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l16 lab=pg}
T {en low pulls pg to vdd} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=ct}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=vss}
T {ct decoupling against the second harmonic} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 800 230 0 0 {name=l20 lab=pg}
T {filters the mirror gate} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M1 W=192 L=0.15 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l21 lab=tn}
C {lab_pin.sym} 20 700 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 20 670 0 0 {name=l23 lab=tp}
C {lab_pin.sym} 20 730 0 0 {name=l24 lab=vss}
T {wide for a low Vgs, which keeps the tank common mode near 0.56 to 0.59 V, and for start-up gain at ss with the bank on} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M2 W=192 L=0.15 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l25 lab=tp}
C {lab_pin.sym} 420 700 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 420 670 0 0 {name=l27 lab=tn}
C {lab_pin.sym} 420 730 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=C13 model=cap_mim_m3_1 W=8.86 L=8.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l29 lab=tp}
C {lab_pin.sym} 800 730 0 0 {name=l30 lab=tn}
T {fixed differential capacitance, centres the span so 3.90 to 4.10 GHz has 50 MHz to spare at ss and ff} 860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=C14 model=cap_mim_m3_1 W=8.86 L=8.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l31 lab=tn}
C {lab_pin.sym} 1200 730 0 0 {name=l32 lab=tp}
C {sky130_fd_pr/cap_var_hvt.sym} 1600 700 0 0 {name=C30 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 1600 670 0 0 {name=l33 lab=vctrl}
C {lab_pin.sym} 1600 730 0 0 {name=l34 lab=tp}
C {lab_pin.sym} 1560 720 0 0 {name=l35 lab=vss}
T {L=0.3 keeps the well resistance low in the C-V step, where it peaks} 1660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1600 1000 0 0 {name=C31 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l36 lab=vctrl}
C {lab_pin.sym} 1600 1030 0 0 {name=l37 lab=tn}
C {lab_pin.sym} 1560 1020 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 1800 700 0 0 {name=C32 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 1800 730 0 0 {name=l40 lab=tp}
C {lab_pin.sym} 1760 720 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 1800 1000 0 0 {name=C33 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l42 lab=vctrl}
C {lab_pin.sym} 1800 1030 0 0 {name=l43 lab=tn}
C {lab_pin.sym} 1760 1020 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 2000 700 0 0 {name=C34 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 2000 670 0 0 {name=l45 lab=vctrl}
C {lab_pin.sym} 2000 730 0 0 {name=l46 lab=tp}
C {lab_pin.sym} 1960 720 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 2000 1000 0 0 {name=C35 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 2000 970 0 0 {name=l48 lab=vctrl}
C {lab_pin.sym} 2000 1030 0 0 {name=l49 lab=tn}
C {lab_pin.sym} 1960 1020 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 2200 700 0 0 {name=C36 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 2200 670 0 0 {name=l51 lab=vctrl}
C {lab_pin.sym} 2200 730 0 0 {name=l52 lab=tp}
C {lab_pin.sym} 2160 720 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 2200 1000 0 0 {name=C37 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 2200 970 0 0 {name=l54 lab=vctrl}
C {lab_pin.sym} 2200 1030 0 0 {name=l55 lab=tn}
C {lab_pin.sym} 2160 1020 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 2400 700 0 0 {name=C38 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 2400 670 0 0 {name=l57 lab=vctrl}
C {lab_pin.sym} 2400 730 0 0 {name=l58 lab=tp}
C {lab_pin.sym} 2360 720 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 2400 1000 0 0 {name=C39 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 2400 970 0 0 {name=l60 lab=vctrl}
C {lab_pin.sym} 2400 1030 0 0 {name=l61 lab=tn}
C {lab_pin.sym} 2360 1020 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 2600 700 0 0 {name=C40 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 2600 670 0 0 {name=l63 lab=vctrl}
C {lab_pin.sym} 2600 730 0 0 {name=l64 lab=tp}
C {lab_pin.sym} 2560 720 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 2600 1000 0 0 {name=C41 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 2600 970 0 0 {name=l66 lab=vctrl}
C {lab_pin.sym} 2600 1030 0 0 {name=l67 lab=tn}
C {lab_pin.sym} 2560 1020 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 2800 700 0 0 {name=C42 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 2800 670 0 0 {name=l69 lab=vctrl}
C {lab_pin.sym} 2800 730 0 0 {name=l70 lab=tp}
C {lab_pin.sym} 2760 720 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 2800 1000 0 0 {name=C43 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 2800 970 0 0 {name=l72 lab=vctrl}
C {lab_pin.sym} 2800 1030 0 0 {name=l73 lab=tn}
C {lab_pin.sym} 2760 1020 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 3000 700 0 0 {name=C44 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 3000 670 0 0 {name=l75 lab=vctrl}
C {lab_pin.sym} 3000 730 0 0 {name=l76 lab=tp}
C {lab_pin.sym} 2960 720 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 3000 1000 0 0 {name=C45 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 3000 970 0 0 {name=l78 lab=vctrl}
C {lab_pin.sym} 3000 1030 0 0 {name=l79 lab=tn}
C {lab_pin.sym} 2960 1020 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 3200 700 0 0 {name=C46 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 3200 670 0 0 {name=l81 lab=vctrl}
C {lab_pin.sym} 3200 730 0 0 {name=l82 lab=tp}
C {lab_pin.sym} 3160 720 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 3200 1000 0 0 {name=C47 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 3200 970 0 0 {name=l84 lab=vctrl}
C {lab_pin.sym} 3200 1030 0 0 {name=l85 lab=tn}
C {lab_pin.sym} 3160 1020 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 3400 700 0 0 {name=C48 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 3400 670 0 0 {name=l87 lab=vctrl}
C {lab_pin.sym} 3400 730 0 0 {name=l88 lab=tp}
C {lab_pin.sym} 3360 720 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 3400 1000 0 0 {name=C49 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 3400 970 0 0 {name=l90 lab=vctrl}
C {lab_pin.sym} 3400 1030 0 0 {name=l91 lab=tn}
C {lab_pin.sym} 3360 1020 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 3600 700 0 0 {name=C50 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 3600 670 0 0 {name=l393 lab=vctrl}
C {lab_pin.sym} 3600 730 0 0 {name=l394 lab=tp}
C {lab_pin.sym} 3560 720 0 0 {name=l395 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 3600 1000 0 0 {name=C51 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 3600 970 0 0 {name=l696 lab=vctrl}
C {lab_pin.sym} 3600 1030 0 0 {name=l697 lab=tn}
C {lab_pin.sym} 3560 1020 0 0 {name=l698 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 3800 700 0 0 {name=C52 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 3800 670 0 0 {name=l999 lab=vctrl}
C {lab_pin.sym} 3800 730 0 0 {name=l1000 lab=tp}
C {lab_pin.sym} 3760 720 0 0 {name=l1001 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 3800 1000 0 0 {name=C53 model=cap_var_hvt W=5 L=0.3 VM=1 spiceprefix=X}
C {lab_pin.sym} 3800 970 0 0 {name=l1302 lab=vctrl}
C {lab_pin.sym} 3800 1030 0 0 {name=l1303 lab=tn}
C {lab_pin.sym} 3760 1020 0 0 {name=l1304 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C5 model=cap_mim_m3_1 W=3.91 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l93 lab=tp}
C {lab_pin.sym} 0 1430 0 0 {name=l94 lab=sp0}
T {3.91 um wide: largest step under the 45 MHz that the band search allows at every corner and crossing} 60 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=C6 model=cap_mim_m3_1 W=3.91 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l95 lab=tn}
C {lab_pin.sym} 400 1430 0 0 {name=l96 lab=sn0}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=M10 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1400 0 0 {name=l97 lab=b0}
C {lab_pin.sym} 820 1400 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 820 1370 0 0 {name=l99 lab=sp0}
C {lab_pin.sym} 820 1430 0 0 {name=l100 lab=sn0}
T {on resistance low against the MIM, scaled with the weight} 860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1400 0 0 {name=l101 lab=b0}
C {lab_pin.sym} 1220 1400 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1220 1370 0 0 {name=l103 lab=sp0}
C {lab_pin.sym} 1220 1430 0 0 {name=l104 lab=vss}
T {holds the on plates at 0 V} 1260 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1400 0 0 {name=l105 lab=b0}
C {lab_pin.sym} 1620 1400 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1620 1370 0 0 {name=l107 lab=sn0}
C {lab_pin.sym} 1620 1430 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1400 0 0 {name=R1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1370 0 0 {name=l109 lab=sp0}
C {lab_pin.sym} 2000 1430 0 0 {name=l110 lab=sm0}
C {lab_pin.sym} 1980 1400 0 0 {name=l111 lab=vss}
T {about 56 kOhm, light loading of the tank} 2060 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1400 0 0 {name=R2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1370 0 0 {name=l112 lab=sn0}
C {lab_pin.sym} 2400 1430 0 0 {name=l113 lab=sm0}
C {lab_pin.sym} 2380 1400 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1400 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 1400 0 0 {name=l115 lab=b0}
C {lab_pin.sym} 2820 1400 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 2820 1370 0 0 {name=l117 lab=vmid}
C {lab_pin.sym} 2820 1430 0 0 {name=l118 lab=sm0}
T {ties the off node to vmid} 2860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1900 0 0 {name=C7 model=cap_mim_m3_1 W=3.91 L=8.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=l119 lab=tp}
C {lab_pin.sym} 0 1930 0 0 {name=l120 lab=sp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1900 0 0 {name=C8 model=cap_mim_m3_1 W=3.91 L=8.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1870 0 0 {name=l121 lab=tn}
C {lab_pin.sym} 400 1930 0 0 {name=l122 lab=sn1}
C {sky130_fd_pr/nfet_01v8.sym} 800 1900 0 0 {name=M20 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1900 0 0 {name=l123 lab=b1}
C {lab_pin.sym} 820 1900 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 820 1870 0 0 {name=l125 lab=sp1}
C {lab_pin.sym} 820 1930 0 0 {name=l126 lab=sn1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1900 0 0 {name=l127 lab=b1}
C {lab_pin.sym} 1220 1900 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1220 1870 0 0 {name=l129 lab=sp1}
C {lab_pin.sym} 1220 1930 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1900 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1900 0 0 {name=l131 lab=b1}
C {lab_pin.sym} 1620 1900 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 1620 1870 0 0 {name=l133 lab=sn1}
C {lab_pin.sym} 1620 1930 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1900 0 0 {name=R3 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1870 0 0 {name=l135 lab=sp1}
C {lab_pin.sym} 2000 1930 0 0 {name=l136 lab=sm1}
C {lab_pin.sym} 1980 1900 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 1900 0 0 {name=R4 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1870 0 0 {name=l138 lab=sn1}
C {lab_pin.sym} 2400 1930 0 0 {name=l139 lab=sm1}
C {lab_pin.sym} 2380 1900 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1900 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 1900 0 0 {name=l141 lab=b1}
C {lab_pin.sym} 2820 1900 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 2820 1870 0 0 {name=l143 lab=vmid}
C {lab_pin.sym} 2820 1930 0 0 {name=l144 lab=sm1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=C9 model=cap_mim_m3_1 W=3.91 L=16.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l145 lab=tp}
C {lab_pin.sym} 0 2430 0 0 {name=l146 lab=sp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2400 0 0 {name=C10 model=cap_mim_m3_1 W=3.91 L=16.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2370 0 0 {name=l147 lab=tn}
C {lab_pin.sym} 400 2430 0 0 {name=l148 lab=sn2}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=M30 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2400 0 0 {name=l149 lab=b2}
C {lab_pin.sym} 820 2400 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 820 2370 0 0 {name=l151 lab=sp2}
C {lab_pin.sym} 820 2430 0 0 {name=l152 lab=sn2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2400 0 0 {name=l153 lab=b2}
C {lab_pin.sym} 1220 2400 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1220 2370 0 0 {name=l155 lab=sp2}
C {lab_pin.sym} 1220 2430 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2400 0 0 {name=l157 lab=b2}
C {lab_pin.sym} 1620 2400 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1620 2370 0 0 {name=l159 lab=sn2}
C {lab_pin.sym} 1620 2430 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 2400 0 0 {name=R5 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2370 0 0 {name=l161 lab=sp2}
C {lab_pin.sym} 2000 2430 0 0 {name=l162 lab=sm2}
C {lab_pin.sym} 1980 2400 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 2400 0 0 {name=R6 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 2370 0 0 {name=l164 lab=sn2}
C {lab_pin.sym} 2400 2430 0 0 {name=l165 lab=sm2}
C {lab_pin.sym} 2380 2400 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2400 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 2400 0 0 {name=l167 lab=b2}
C {lab_pin.sym} 2820 2400 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 2820 2370 0 0 {name=l169 lab=vmid}
C {lab_pin.sym} 2820 2430 0 0 {name=l170 lab=sm2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2900 0 0 {name=C11 model=cap_mim_m3_1 W=3.91 L=32.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2870 0 0 {name=l171 lab=tp}
C {lab_pin.sym} 0 2930 0 0 {name=l172 lab=sp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2900 0 0 {name=C12 model=cap_mim_m3_1 W=3.91 L=32.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2870 0 0 {name=l173 lab=tn}
C {lab_pin.sym} 400 2930 0 0 {name=l174 lab=sn3}
C {sky130_fd_pr/nfet_01v8.sym} 800 2900 0 0 {name=M40 W=80 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2900 0 0 {name=l175 lab=b3}
C {lab_pin.sym} 820 2900 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 820 2870 0 0 {name=l177 lab=sp3}
C {lab_pin.sym} 820 2930 0 0 {name=l178 lab=sn3}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2900 0 0 {name=M41 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2900 0 0 {name=l179 lab=b3}
C {lab_pin.sym} 1220 2900 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 1220 2870 0 0 {name=l181 lab=sp3}
C {lab_pin.sym} 1220 2930 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2900 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2900 0 0 {name=l183 lab=b3}
C {lab_pin.sym} 1620 2900 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 1620 2870 0 0 {name=l185 lab=sn3}
C {lab_pin.sym} 1620 2930 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 2900 0 0 {name=R7 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2870 0 0 {name=l187 lab=sp3}
C {lab_pin.sym} 2000 2930 0 0 {name=l188 lab=sm3}
C {lab_pin.sym} 1980 2900 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 2900 0 0 {name=R8 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 2870 0 0 {name=l190 lab=sn3}
C {lab_pin.sym} 2400 2930 0 0 {name=l191 lab=sm3}
C {lab_pin.sym} 2380 2900 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2900 0 0 {name=M43 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 2900 0 0 {name=l193 lab=b3}
C {lab_pin.sym} 2820 2900 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 2820 2870 0 0 {name=l195 lab=vmid}
C {lab_pin.sym} 2820 2930 0 0 {name=l196 lab=sm3}
