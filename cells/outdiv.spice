* outdiv: divide-by-1/2/3 output stage

* Every device has L = 0.15 um and one finger unless its line says otherwise. Drain and source
* areas follow the kit's single-finger layout (0.29 um of diffusion beside the gate).

.subckt outdiv vdd vss ck ckb rstb load m1 m2 m3 o

* reset
XM1 rst rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM2 rst rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* run request, low during load or reset
XM3 runq_p load vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM4 runq rst runq_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM5 runq load vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM6 runq rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* retime the run request on the rising edge of ck (clocked-CMOS master and slave)
XM7 sa_p runq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM8 sa ck sa_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM9 sa ckb sa_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM10 sa_n runq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM11 sb_p sa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM12 sb ckb sb_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM13 sb ck sb_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM14 sb_n sa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* hold, also forced high by rstb so that the mode is taken as a level with no clock
XM15 hold sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM16 hold rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM17 hold sb hold_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM18 hold_n rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM19 run hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM20 run hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* divide-by-1 enable, a clocked NOR that moves only while ck is low, when leg 1 drives o low
* The three-high PMOS stack only has to finish within the next low phase.
XM21 e1_p1 hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM22 e1_p2 x1b e1_p1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM23 e1 ck e1_p2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM24 e1 ckb e1_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM25 e1_n hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM26 e1_n x1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
* holds the enable low while the clock is stopped in reset
XM27 e1 rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM28 e1b e1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM29 e1b e1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* mode latch 1, open while hold is high
XM30 x1 hold m1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM31 x1 run m1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM32 x1b x1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM33 x1b x1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM34 x1f x1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM35 x1f x1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM36 x1 run x1f vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM37 x1 hold x1f vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* mode latch 2
XM38 x2 hold m2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM39 x2 run m2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM40 x2b x2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM41 x2b x2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM42 x2f x2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM43 x2f x2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM44 x2 run x2f vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM45 x2 hold x2f vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* mode latch 3
XM46 x3 hold m3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM47 x3 run m3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM48 x3b x3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM49 x3b x3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM50 x3f x3b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM51 x3f x3b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM52 x3 run x3f vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM53 x3 hold x3f vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* divider enables, low in hold so that each divider parks with its output low
XM54 en2_b x2f vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM55 en2_b run vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM56 en2_b x2f en2_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM57 en2_n run vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM58 en3_p x3b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM59 en3 hold en3_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM60 en3 x3b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM61 en3 hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* divide by 2, a TSPC toggle whose first stage holds NOR(div2, en2_b)
XM62 div2_x ck div2_xc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM63 div2_xc div2 div2_xp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM64 div2_xp en2_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM65 div2_x div2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM66 div2_x en2_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM67 div2_y ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM68 div2_y div2_x div2_yn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.25 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM69 div2_yn ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.25 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM70 div2 div2_y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM71 div2 ck div2_qn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM72 div2_qn div2_y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM73 div2 rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* divide by 3, two TSPC flip-flops: div3a_next = NOR(div3a, div3b), div3b_next = div3a or not en3
XM74 div3a_x ck div3a_xc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM75 div3a_xc div3b div3a_xp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM76 div3a_xp div3a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM77 div3a_x div3b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM78 div3a_x div3a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM79 div3a_y ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM80 div3a_y div3a_x div3a_yn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.25 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM81 div3a_yn ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.25 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM82 div3a div3a_y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM83 div3a ck div3a_qn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM84 div3a_qn div3a_y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM85 div3a rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM86 div3a_b div3a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM87 div3a_b div3a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM88 div3b_xp div3a_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM89 div3b_xp en3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM90 div3b_x ck div3b_xp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM91 div3b_x div3a_b div3b_xn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM92 div3b_xn en3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM93 div3b_y ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM94 div3b_y div3b_x div3b_yn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.25 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM95 div3b_yn ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.25 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM96 div3b div3b_y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM97 div3b ck div3b_qn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM98 div3b_qn div3b_y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* retime divide by 2 on ck: master open while ck is low, slave while ck is high
XM99 div2_b div2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM100 div2_b div2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM101 r2_m ckb div2_b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM102 r2_m ck div2_b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM103 r2_mb r2_m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM104 r2_mb r2_m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM105 r2_s ck r2_mb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM106 r2_s ckb r2_mb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM107 r2_s rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM108 r2b r2_s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM109 r2b r2_s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* retime divide by 3 on ck, with a clocked inverter as master so that div3a sees only gates
XM110 r3_mp div3a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM111 r3_m ck r3_mp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM112 r3_m ckb r3_mn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM113 r3_mn div3a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM114 r3_mb r3_m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM115 r3_mb r3_m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM116 r3_s ck r3_mb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM117 r3_s ckb r3_mb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM118 r3_s rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM119 r3n r3_s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM120 r3n r3_s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM121 r3 r3n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM122 r3 r3n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* half-cycle copy of r3, open while ck is low, through the same gate and inverters as r3
XM123 r3c_s ckb r3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM124 r3c_s ck r3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM125 r3c_s rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM126 r3cn r3c_s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM127 r3cn r3c_s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM128 r3c r3cn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM129 r3c r3cn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* div3_b = NOR(r3, r3c), low for one and a half cycles in three
XM130 or3_p r3c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM131 div3_b r3 or3_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM132 div3_b r3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.15 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM133 div3_b r3c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.15 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* merge the dividers, whose outputs park high when not selected
XM134 nd r2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM135 nd div3_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM136 nd r2b nd_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM137 nd_n div3_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM138 ndb nd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM139 ndb nd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* divider leg enable, set in divide-by-2 or 3
XM140 ed x2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM141 ed x3b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM142 ed x2b ed_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM143 ed_n x3b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM144 edb_p x2f vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM145 edb x3f edb_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM146 edb x2f vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM147 edb x3f vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* output legs, tri-state inverters onto o with the enables at the rails and the data next to o
* Both legs are equal and have two devices in series on either side, so rise and fall track across corners.
XM148 l1_p e1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad='W/2*0.29' as='W*0.29' pd='W+0.58' ps='4*(W/2+0.29)'
XM149 o ckb l1_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad='W/2*0.29' as='W*0.29' pd='W+0.58' ps='4*(W/2+0.29)'
XM150 o ckb l1_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM151 l1_n e1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM152 ld_p edb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad='W/2*0.29' as='W*0.29' pd='W+0.58' ps='4*(W/2+0.29)'
XM153 o ndb ld_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad='W/2*0.29' as='W*0.29' pd='W+0.58' ps='4*(W/2+0.29)'
XM154 o ndb ld_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM155 ld_n ed vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* park o low while neither leg drives it
XM156 park_p e1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM157 park ed park_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM158 park e1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM159 park ed vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XM160 o park vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

.ends
