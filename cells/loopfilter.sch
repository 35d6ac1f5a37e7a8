v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second-order passive loop filter. The pump current into vctrl charges C1 through R (22 kOhm res_high_po) and C2 directly.} -900 -1000 0 0 0.3 0.3 {}
T {C1 is 15 pF in four MIM units. C2 is the MIM remainder (about 0.2 pF) of the 0.5 pF on vctrl, since the oscillator's varactors add about 0.25 pF and wiring the rest.} -900 -840 0 0 0.3 0.3 {}
T {The resistor unit (W 1, L 66.5) is the same one that sets the pump current in bias, so Icp times R stays flat.} -900 -680 0 0 0.3 0.3 {}
C {iopin.sym} -900 -200 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -900 -160 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=66.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=zero}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {22 kOhm at tt, same unit as the bias reference} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C1 model=cap_mim_m3_1 W=43.2 L=43.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l4 lab=zero}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=vss}
T {C1 unit 3.75 pF} 300 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C2 model=cap_mim_m3_1 W=43.2 L=43.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l6 lab=zero}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
T {C1 unit 3.75 pF} 560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C3 model=cap_mim_m3_1 W=43.2 L=43.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l8 lab=zero}
C {lab_pin.sym} 780 30 0 0 {name=l9 lab=vss}
T {C1 unit 3.75 pF} 820 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C4 model=cap_mim_m3_1 W=43.2 L=43.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l10 lab=zero}
C {lab_pin.sym} 1040 30 0 0 {name=l11 lab=vss}
T {C1 unit 3.75 pF} 1080 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l12 lab=vctrl}
C {lab_pin.sym} 1300 30 0 0 {name=l13 lab=vss}
T {C2 MIM remainder, about 0.2 pF} 1340 45 0 0 0.15 0.15 {}
