v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Duty-cycle corrector. A res_high_po and MIM low-pass takes the mean of y at the load, and a five-transistor OTA integrates it against half the supply from a matched resistor divider into the MIM on trim. When y is high for more than half the cycle the mean rises above half and trim falls, which moves the duty of y down through outbuf's trim legs. The loop is first order: the low-pass pole near 120 MHz at tt lies well above the crossover, about 10 MHz in divide by 1 at ss, and the integrating capacitor sets the divide-by-3 time constant near 0.3 us at the slowest corner.} -900 -900 0 0 0.25 0.25 {}
T {While active is low the OTA's output leaves trim and is parked on the mirror's diode node, so trim holds its value and nothing winds up while the output is stopped. It joins trim again 6.5 to 13.5 ns after active rises (ff to ss), once the low-pass has recovered from the parked output. Each mode has its own integrating capacitor, joined to trim while outdiv's latch of that mode (s1 to s3) is set, so a mode change restarts from the new mode's own rest. While rstb is low, trim and every capacitor are tied to a tap at 0.53 of the supply, the middle of the trim range. The OTA's own output swing, about 0.2 V from either rail, bounds trim.} -900 -760 0 0 0.25 0.25 {}
T {Control} 160 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=rstb}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=rst}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=rst}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=rstb}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=R4 W=0.35 L=60 mult=1 model=res_high_po spiceprefix=X}
T {About 55 kOhm, with C4 delays the rise of run by 6.5 to 13.5 ns, four or more low-pass time constants} 1080 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 lab=active}
C {lab_pin.sym} 1040 30 0 0 {name=l10 lab=late}
C {lab_pin.sym} 1020 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 0 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {About 0.2 pF} 1500 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 -30 0 0 {name=l12 lab=late}
C {lab_pin.sym} 1460 30 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Slow input, brief crossing current only} 1920 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1860 0 0 0 {name=l15 lab=late}
C {lab_pin.sym} 1900 30 0 1 {name=l16 lab=lateb}
C {lab_pin.sym} 1900 0 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l18 lab=lateb}
C {lab_pin.sym} 2280 0 0 0 {name=l19 lab=late}
C {lab_pin.sym} 2320 30 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 180 260 0 0 {name=l23 lab=lateb}
C {lab_pin.sym} 220 290 0 1 {name=l24 lab=late2}
C {lab_pin.sym} 220 260 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=M30 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l26 lab=late2}
C {lab_pin.sym} 600 260 0 0 {name=l27 lab=lateb}
C {lab_pin.sym} 640 290 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1020 260 0 0 {name=l31 lab=late2}
C {lab_pin.sym} 1060 290 0 1 {name=l32 lab=runb}
C {lab_pin.sym} 1060 260 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 260 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1440 260 0 0 {name=l35 lab=active}
C {lab_pin.sym} 1480 290 0 1 {name=l36 lab=runb}
C {lab_pin.sym} 1480 260 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 260 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l38 lab=runb}
C {lab_pin.sym} 1860 260 0 0 {name=l39 lab=late2}
C {lab_pin.sym} 1900 290 0 1 {name=l40 lab=run_n}
C {lab_pin.sym} 1900 260 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 260 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 230 0 1 {name=l42 lab=run_n}
C {lab_pin.sym} 2280 260 0 0 {name=l43 lab=active}
C {lab_pin.sym} 2320 290 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2320 260 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 180 520 0 0 {name=l47 lab=runb}
C {lab_pin.sym} 220 550 0 1 {name=l48 lab=run}
C {lab_pin.sym} 220 520 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=M28 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l50 lab=run}
C {lab_pin.sym} 600 520 0 0 {name=l51 lab=runb}
C {lab_pin.sym} 640 550 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 640 520 0 1 {name=l53 lab=vss}
T {Mean of y and half the supply} 160 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 900 0 0 {name=R1 W=0.35 L=20 mult=1 model=res_high_po spiceprefix=X}
T {About 18 kOhm, no switch in the path, since a switch that y drives pumps its channel charge at 4 GHz} 240 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 870 0 0 {name=l54 lab=y}
C {lab_pin.sym} 200 930 0 0 {name=l55 lab=mean}
C {lab_pin.sym} 180 900 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 900 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {About 70 fF with the OTA's gate, pole near 120 MHz at tt} 660 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 870 0 0 {name=l57 lab=mean}
C {lab_pin.sym} 620 930 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 900 0 0 {name=R2 W=0.35 L=56.4 mult=1 model=res_high_po spiceprefix=X}
T {Matched pair with R5 against R3, about 16 uA; R2 and R5 are one 60 um strip with a tap} 1080 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 870 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1040 930 0 0 {name=l60 lab=rtap}
C {sky130_fd_pr/res_high_po.sym} 1040 1000 0 0 {name=R5 W=0.35 L=3.6 mult=1 model=res_high_po spiceprefix=X}
T {Tap at 0.53 of the supply, the middle of the range that the OTA gives trim (about 0.25 V to the supply) and within 0.04 V of divide by 1's rest at ss, where it swings fully only near its rest} 1080 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 970 0 0 {name=l300 lab=rtap}
C {lab_pin.sym} 1040 1030 0 0 {name=l301 lab=half}
C {lab_pin.sym} 1020 1000 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 900 0 0 {name=R3 W=0.35 L=3.6 mult=1 model=res_high_po spiceprefix=X}
T {R3 and R6 repeat R5 and R2, two segments each, so that the two arms carry the same contact heads and half stays at half the supply} 1500 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 870 0 0 {name=l62 lab=half}
C {lab_pin.sym} 1460 930 0 0 {name=l63 lab=rbot}
C {sky130_fd_pr/res_high_po.sym} 1460 1000 0 0 {name=R6 W=0.35 L=56.4 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l303 lab=rbot}
C {lab_pin.sym} 1460 1030 0 0 {name=l304 lab=vss}
C {lab_pin.sym} 1440 1000 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 1440 900 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 900 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {Holds half against the reset switch's charge} 1920 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 870 0 0 {name=l65 lab=half}
C {lab_pin.sym} 1880 930 0 0 {name=l66 lab=vss}
T {OTA and bias} 160 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1160 0 0 {name=M7 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L 1 for gain near 40 dB, offset about 2 mV (one sigma)} 240 1205 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1130 0 1 {name=l67 lab=ota_d}
C {lab_pin.sym} 180 1160 0 0 {name=l68 lab=half}
C {lab_pin.sym} 220 1190 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 220 1160 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 1160 0 0 {name=M8 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Mean on the inverting side} 660 1205 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 1130 0 1 {name=l71 lab=ota_o}
C {lab_pin.sym} 600 1160 0 0 {name=l72 lab=mean}
C {lab_pin.sym} 640 1190 0 1 {name=l73 lab=tail}
C {lab_pin.sym} 640 1160 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1160 0 0 {name=M9 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1020 1160 0 0 {name=l76 lab=ota_d}
C {lab_pin.sym} 1060 1190 0 1 {name=l77 lab=ota_d}
C {lab_pin.sym} 1060 1160 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1160 0 0 {name=M10 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1130 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1440 1160 0 0 {name=l80 lab=ota_d}
C {lab_pin.sym} 1480 1190 0 1 {name=l81 lab=ota_o}
C {lab_pin.sym} 1480 1160 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1160 0 0 {name=M11 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Equal to the bias diode, about 1.5 uA at tt} 1920 1205 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 1130 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 1860 1160 0 0 {name=l84 lab=nb}
C {lab_pin.sym} 1900 1190 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1900 1160 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1420 0 0 {name=M15 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Long PMOS with its gate on vss sets the bias, 1.0 to 2.1 uA from ss and cold to ff, where a diode stack gave 40 nA at ss and cold} 240 1465 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1390 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 180 1420 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 220 1450 0 1 {name=l89 lab=nb}
C {lab_pin.sym} 220 1420 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1420 0 0 {name=M16 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1390 0 1 {name=l91 lab=nb}
C {lab_pin.sym} 600 1420 0 0 {name=l92 lab=nb}
C {lab_pin.sym} 640 1450 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 640 1420 0 1 {name=l94 lab=vss}
T {Integrator output, hold and reset} 160 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1680 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1650 0 1 {name=l95 lab=ota_o}
C {lab_pin.sym} 180 1680 0 0 {name=l96 lab=run}
C {lab_pin.sym} 220 1710 0 1 {name=l97 lab=trim}
C {lab_pin.sym} 220 1680 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1680 0 0 {name=M18 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1650 0 1 {name=l99 lab=trim}
C {lab_pin.sym} 600 1680 0 0 {name=l100 lab=runb}
C {lab_pin.sym} 640 1710 0 1 {name=l101 lab=ota_o}
C {lab_pin.sym} 640 1680 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1680 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Parks the output on the diode node while held} 1080 1725 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 1650 0 1 {name=l103 lab=ota_o}
C {lab_pin.sym} 1020 1680 0 0 {name=l104 lab=runb}
C {lab_pin.sym} 1060 1710 0 1 {name=l105 lab=ota_d}
C {lab_pin.sym} 1060 1680 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1680 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1650 0 1 {name=l107 lab=ota_d}
C {lab_pin.sym} 1440 1680 0 0 {name=l108 lab=run}
C {lab_pin.sym} 1480 1710 0 1 {name=l109 lab=ota_o}
C {lab_pin.sym} 1480 1680 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1940 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Trim and the three capacitors to the tap in reset} 240 1985 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1910 0 1 {name=l113 lab=trim}
C {lab_pin.sym} 180 1940 0 0 {name=l114 lab=rst}
C {lab_pin.sym} 220 1970 0 1 {name=l115 lab=rtap}
C {lab_pin.sym} 220 1940 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1940 0 0 {name=M14 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1910 0 1 {name=l117 lab=rtap}
C {lab_pin.sym} 600 1940 0 0 {name=l118 lab=rstb}
C {lab_pin.sym} 640 1970 0 1 {name=l119 lab=trim}
C {lab_pin.sym} 640 1940 0 1 {name=l120 lab=vdd}
T {Integrating capacitors, one a mode, each joined to trim while its mode latch is set or in reset} 160 2090 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 2200 0 0 {name=C3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {About 0.4 pF, divide by 3 settles in about 1 us at the slowest corner; one for each mode, so a mode restarts from its own rest} 1920 2245 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 2170 0 0 {name=l121 lab=h1}
C {lab_pin.sym} 1880 2230 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=M31 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Joins the capacitor to trim; 2 um charge 1.2 pF to half within about 2 ns in reset, and leak about 5 pA at 125 C, about 12 mV a millisecond on 0.4 pF} 240 2245 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 2170 0 1 {name=l123 lab=trim}
C {lab_pin.sym} 180 2200 0 0 {name=l124 lab=sel1}
C {lab_pin.sym} 220 2230 0 1 {name=l125 lab=h1}
C {lab_pin.sym} 220 2200 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 2200 0 0 {name=M32 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2170 0 1 {name=l127 lab=h1}
C {lab_pin.sym} 600 2200 0 0 {name=l128 lab=sel1b}
C {lab_pin.sym} 640 2230 0 1 {name=l129 lab=trim}
C {lab_pin.sym} 640 2200 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2200 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {sel b = NOR(mode latch, rst): static, switches once a mode change} 1080 2245 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 2170 0 1 {name=l131 lab=sel1_p}
C {lab_pin.sym} 1020 2200 0 0 {name=l132 lab=rst}
C {lab_pin.sym} 1060 2230 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1060 2200 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2200 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2170 0 1 {name=l135 lab=sel1b}
C {lab_pin.sym} 1440 2200 0 0 {name=l136 lab=s1}
C {lab_pin.sym} 1480 2230 0 1 {name=l137 lab=sel1_p}
C {lab_pin.sym} 1480 2200 0 1 {name=l138 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2460 0 0 {name=M35 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2430 0 1 {name=l139 lab=sel1b}
C {lab_pin.sym} 180 2460 0 0 {name=l140 lab=s1}
C {lab_pin.sym} 220 2490 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 220 2460 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 2460 0 0 {name=M36 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2430 0 1 {name=l143 lab=sel1b}
C {lab_pin.sym} 600 2460 0 0 {name=l144 lab=rst}
C {lab_pin.sym} 640 2490 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 640 2460 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2460 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2430 0 1 {name=l147 lab=sel1}
C {lab_pin.sym} 1020 2460 0 0 {name=l148 lab=sel1b}
C {lab_pin.sym} 1060 2490 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1060 2460 0 1 {name=l150 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2460 0 0 {name=M38 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2430 0 1 {name=l151 lab=sel1}
C {lab_pin.sym} 1440 2460 0 0 {name=l152 lab=sel1b}
C {lab_pin.sym} 1480 2490 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1480 2460 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 2720 0 0 {name=C5 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {Divide by 2's capacitor, equal to C3} 1920 2765 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 2690 0 0 {name=l155 lab=h2}
C {lab_pin.sym} 1880 2750 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2720 0 0 {name=M39 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2690 0 1 {name=l157 lab=trim}
C {lab_pin.sym} 180 2720 0 0 {name=l158 lab=sel2}
C {lab_pin.sym} 220 2750 0 1 {name=l159 lab=h2}
C {lab_pin.sym} 220 2720 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 2720 0 0 {name=M40 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2690 0 1 {name=l161 lab=h2}
C {lab_pin.sym} 600 2720 0 0 {name=l162 lab=sel2b}
C {lab_pin.sym} 640 2750 0 1 {name=l163 lab=trim}
C {lab_pin.sym} 640 2720 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2720 0 0 {name=M41 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2690 0 1 {name=l165 lab=sel2_p}
C {lab_pin.sym} 1020 2720 0 0 {name=l166 lab=rst}
C {lab_pin.sym} 1060 2750 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1060 2720 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2720 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2690 0 1 {name=l169 lab=sel2b}
C {lab_pin.sym} 1440 2720 0 0 {name=l170 lab=s2}
C {lab_pin.sym} 1480 2750 0 1 {name=l171 lab=sel2_p}
C {lab_pin.sym} 1480 2720 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2980 0 0 {name=M43 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2950 0 1 {name=l173 lab=sel2b}
C {lab_pin.sym} 180 2980 0 0 {name=l174 lab=s2}
C {lab_pin.sym} 220 3010 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 220 2980 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 2980 0 0 {name=M44 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2950 0 1 {name=l177 lab=sel2b}
C {lab_pin.sym} 600 2980 0 0 {name=l178 lab=rst}
C {lab_pin.sym} 640 3010 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 640 2980 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2980 0 0 {name=M45 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2950 0 1 {name=l181 lab=sel2}
C {lab_pin.sym} 1020 2980 0 0 {name=l182 lab=sel2b}
C {lab_pin.sym} 1060 3010 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1060 2980 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2980 0 0 {name=M46 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2950 0 1 {name=l185 lab=sel2}
C {lab_pin.sym} 1440 2980 0 0 {name=l186 lab=sel2b}
C {lab_pin.sym} 1480 3010 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1480 2980 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 3240 0 0 {name=C6 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {Divide by 3's capacitor, equal to C3} 1920 3285 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 3210 0 0 {name=l189 lab=h3}
C {lab_pin.sym} 1880 3270 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 3240 0 0 {name=M47 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3210 0 1 {name=l191 lab=trim}
C {lab_pin.sym} 180 3240 0 0 {name=l192 lab=sel3}
C {lab_pin.sym} 220 3270 0 1 {name=l193 lab=h3}
C {lab_pin.sym} 220 3240 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 3240 0 0 {name=M48 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3210 0 1 {name=l195 lab=h3}
C {lab_pin.sym} 600 3240 0 0 {name=l196 lab=sel3b}
C {lab_pin.sym} 640 3270 0 1 {name=l197 lab=trim}
C {lab_pin.sym} 640 3240 0 1 {name=l198 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3240 0 0 {name=M49 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3210 0 1 {name=l199 lab=sel3_p}
C {lab_pin.sym} 1020 3240 0 0 {name=l200 lab=rst}
C {lab_pin.sym} 1060 3270 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1060 3240 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3240 0 0 {name=M50 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3210 0 1 {name=l203 lab=sel3b}
C {lab_pin.sym} 1440 3240 0 0 {name=l204 lab=s3}
C {lab_pin.sym} 1480 3270 0 1 {name=l205 lab=sel3_p}
C {lab_pin.sym} 1480 3240 0 1 {name=l206 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 3500 0 0 {name=M51 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3470 0 1 {name=l207 lab=sel3b}
C {lab_pin.sym} 180 3500 0 0 {name=l208 lab=s3}
C {lab_pin.sym} 220 3530 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 220 3500 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 3500 0 0 {name=M52 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3470 0 1 {name=l211 lab=sel3b}
C {lab_pin.sym} 600 3500 0 0 {name=l212 lab=rst}
C {lab_pin.sym} 640 3530 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 640 3500 0 1 {name=l214 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3500 0 0 {name=M53 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3470 0 1 {name=l215 lab=sel3}
C {lab_pin.sym} 1020 3500 0 0 {name=l216 lab=sel3b}
C {lab_pin.sym} 1060 3530 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1060 3500 0 1 {name=l218 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3500 0 0 {name=M54 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3470 0 1 {name=l219 lab=sel3}
C {lab_pin.sym} 1440 3500 0 0 {name=l220 lab=sel3b}
C {lab_pin.sym} 1480 3530 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 1480 3500 0 1 {name=l222 lab=vss}
C {iopin.sym} -900 -1300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -1270 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -1240 0 0 {name=p3 lab=rstb}
C {ipin.sym} -900 -1210 0 0 {name=p4 lab=active}
C {ipin.sym} -900 -1180 0 0 {name=p5 lab=y}
C {opin.sym} -900 -1150 0 0 {name=p6 lab=trim}
C {ipin.sym} -900 -1120 0 0 {name=p7 lab=s1}
C {ipin.sym} -900 -1090 0 0 {name=p8 lab=s2}
C {ipin.sym} -900 -1060 0 0 {name=p9 lab=s3}
