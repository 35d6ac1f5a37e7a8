* Output stage wiring estimate

* Every schematic run of outdiv and outbuf carries this file until the stage's extracted netlist
* replaces it. Each figure is its net's length on the floorplans of doc/cells/outdiv.md and
* doc/cells/outbuf.md at 0.09 fF/um, rounded up to 0.1 fF, with the class after the semicolon: group (a net
* inside one group, at most 1.5 fF), between (neighbouring groups, at most 4 fF) or trunk (a clock
* trunk, at most 20 fF). The bench fills in the instance paths, the port nets and the scale, 1 for
* the estimate itself and 1.5 for the margin that the cells are sized for.

* ports of outdiv: the clock pair into the clock column and the output into outbuf
cw_ck ${ck} ${vss} {${scale}*0.9f} ; group, 10 um
cw_ckb ${ckb} ${vss} {${scale}*0.9f} ; group, 10 um
cw_o ${o} ${vss} {${scale}*1.8f} ; between, 20 um

* outdiv clock column: trunk drivers and gated clocks
cw_ck2 ${div}ck2 ${vss} {${scale}*2.7f} ; between, 30 um
cw_ck2_b ${div}ck2_b ${vss} {${scale}*1.5f} ; group, 16 um
cw_ck3 ${div}ck3 ${vss} {${scale}*3.2f} ; between, 35 um
cw_ck3_b ${div}ck3_b ${vss} {${scale}*1.5f} ; group, 16 um
cw_ckbs ${div}ckbs ${vss} {${scale}*8.1f} ; trunk, 90 um
cw_cks ${div}cks ${vss} {${scale}*8.1f} ; trunk, 90 um
cw_kr2 ${div}kr2 ${vss} {${scale}*2.3f} ; between, 25 um
cw_kr2_b ${div}kr2_b ${vss} {${scale}*1.5f} ; group, 16 um
cw_kr3 ${div}kr3 ${vss} {${scale}*2.7f} ; between, 30 um
cw_kr3_b ${div}kr3_b ${vss} {${scale}*1.5f} ; group, 16 um
cw_krb2 ${div}krb2 ${vss} {${scale}*2.3f} ; between, 25 um
cw_krb2_b ${div}krb2_b ${vss} {${scale}*1.5f} ; group, 16 um
cw_krb3 ${div}krb3 ${vss} {${scale}*2.7f} ; between, 30 um
cw_krb3_b ${div}krb3_b ${vss} {${scale}*1.5f} ; group, 16 um
cw_krbl_b ${div}krbl_b ${vss} {${scale}*1.5f} ; group, 16 um
cw_krl_b ${div}krl_b ${vss} {${scale}*1.5f} ; group, 16 um

* outdiv control group: reset, load retimer, mode latches, enables
cw_e1m ${div}e1m ${vss} {${scale}*1.5f} ; group, 16 um
cw_e1q ${div}e1q ${vss} {${scale}*2.7f} ; between, 30 um
cw_e1 ${div}e1 ${vss} {${scale}*2.7f} ; between, 30 um
cw_en2 ${div}en2 ${vss} {${scale}*3.6f} ; between, 40 um
cw_en3 ${div}en3 ${vss} {${scale}*2.7f} ; between, 30 um
cw_g2 ${div}g2 ${vss} {${scale}*3.6f} ; between, 40 um
cw_g2b ${div}g2b ${vss} {${scale}*3.6f} ; between, 40 um
cw_g3 ${div}g3 ${vss} {${scale}*2.7f} ; between, 30 um
cw_g3b ${div}g3b ${vss} {${scale}*2.7f} ; between, 30 um
cw_hold ${div}hold ${vss} {${scale}*1.5f} ; group, 16 um
cw_idle ${div}idle ${vss} {${scale}*1.5f} ; group, 16 um
cw_krbl ${div}krbl ${vss} {${scale}*1.4f} ; between, 15 um
cw_krl ${div}krl ${vss} {${scale}*1.4f} ; between, 15 um
cw_late ${div}late ${vss} {${scale}*1.5f} ; group, 16 um
cw_lateb ${div}lateb ${vss} {${scale}*1.5f} ; group, 16 um
cw_rst ${div}rst ${vss} {${scale}*1.5f} ; group, 16 um
cw_run ${div}run ${vss} {${scale}*1.5f} ; group, 16 um
cw_runq ${div}runq ${vss} {${scale}*1.5f} ; group, 16 um
cw_sa ${div}sa ${vss} {${scale}*1.5f} ; group, 16 um
cw_sb ${div}sb ${vss} {${scale}*1.5f} ; group, 16 um
cw_stop ${div}stop ${vss} {${scale}*1.5f} ; group, 16 um
cw_stopb ${div}stopb ${vss} {${scale}*1.8f} ; between, 20 um
cw_x1b ${div}x1b ${vss} {${scale}*1.5f} ; group, 16 um
cw_x1f ${div}x1f ${vss} {${scale}*1.5f} ; group, 16 um
cw_x2b ${div}x2b ${vss} {${scale}*1.5f} ; group, 16 um
cw_x2f ${div}x2f ${vss} {${scale}*1.5f} ; group, 16 um
cw_x3b ${div}x3b ${vss} {${scale}*1.5f} ; group, 16 um
cw_x3f ${div}x3f ${vss} {${scale}*1.5f} ; group, 16 um

* outdiv divide-by-2 group: counter and retimer
cw_div2 ${div}div2 ${vss} {${scale}*1.5f} ; group, 16 um
cw_div2_b ${div}div2_b ${vss} {${scale}*1.5f} ; group, 16 um
cw_div2_x ${div}div2_x ${vss} {${scale}*1.5f} ; group, 16 um
cw_div2_y ${div}div2_y ${vss} {${scale}*1.5f} ; group, 16 um
cw_r2_m ${div}r2_m ${vss} {${scale}*1.5f} ; group, 16 um
cw_r2_mb ${div}r2_mb ${vss} {${scale}*1.5f} ; group, 16 um
cw_r2_s ${div}r2_s ${vss} {${scale}*1.5f} ; group, 16 um
cw_r2n ${div}r2n ${vss} {${scale}*1.4f} ; between, 15 um

* outdiv divide-by-3 group: counter, retimer and copy
cw_c3_i ${div}c3_i ${vss} {${scale}*1.5f} ; group, 16 um
cw_c3_m ${div}c3_m ${vss} {${scale}*1.5f} ; group, 16 um
cw_c3_mb ${div}c3_mb ${vss} {${scale}*1.5f} ; group, 16 um
cw_div3 ${div}div3 ${vss} {${scale}*3.6f} ; between, 40 um
cw_div3a ${div}div3a ${vss} {${scale}*1.5f} ; group, 16 um
cw_div3a_b ${div}div3a_b ${vss} {${scale}*1.5f} ; group, 16 um
cw_div3a_x ${div}div3a_x ${vss} {${scale}*1.5f} ; group, 16 um
cw_div3a_y ${div}div3a_y ${vss} {${scale}*1.5f} ; group, 16 um
cw_div3b ${div}div3b ${vss} {${scale}*1.5f} ; group, 16 um
cw_div3b_b ${div}div3b_b ${vss} {${scale}*1.5f} ; group, 16 um
cw_div3b_x ${div}div3b_x ${vss} {${scale}*1.5f} ; group, 16 um
cw_div3b_y ${div}div3b_y ${vss} {${scale}*1.5f} ; group, 16 um
cw_r3_m ${div}r3_m ${vss} {${scale}*1.5f} ; group, 16 um
cw_r3_mb ${div}r3_mb ${vss} {${scale}*1.5f} ; group, 16 um
cw_r3_s ${div}r3_s ${vss} {${scale}*1.5f} ; group, 16 um
cw_r3c_s ${div}r3c_s ${vss} {${scale}*1.5f} ; group, 16 um

* outdiv output group: merge, divide-by-1 leg and output gate
cw_div1_b ${div}div1_b ${vss} {${scale}*1.5f} ; group, 16 um
cw_merge ${div}merge ${vss} {${scale}*1.5f} ; group, 16 um

* outbuf stage outputs, each into the next stage's fingers
cw_b1 ${buf}b1 ${vss} {${scale}*0.9f} ; between, 10 um
cw_b2 ${buf}b2 ${vss} {${scale}*1.4f} ; between, 15 um
cw_b3 ${buf}b3 ${vss} {${scale}*1.8f} ; between, 20 um
