* Output stage wiring estimate

* Every schematic run of outdiv and outbuf carries this file until the stage's extracted netlist
* replaces it. The bench fills in the instance paths, the clock and output nets, and the values
* (5 fF a node and 50 fF on each clock, unless a wiring sweep sets them).

* clock ports and the stage's own spine
cw_ck ${ck} ${vss} ${clock}f
cw_ckb ${ckb} ${vss} ${clock}f
cw_cks ${div}cks ${vss} ${clock}f
cw_ckbs ${div}ckbs ${vss} ${clock}f

* outdiv inner dynamic, latch and control nodes, every net that drives a gate or joins PMOS to NMOS
cw_ck_1 ${div}ck_1 ${vss} ${node}f
cw_ck_2 ${div}ck_2 ${vss} ${node}f
cw_ck_3 ${div}ck_3 ${vss} ${node}f
cw_ckb_1 ${div}ckb_1 ${vss} ${node}f
cw_ckb_2 ${div}ckb_2 ${vss} ${node}f
cw_ckb_3 ${div}ckb_3 ${vss} ${node}f
cw_rst ${div}rst ${vss} ${node}f
cw_runq ${div}runq ${vss} ${node}f
cw_sa ${div}sa ${vss} ${node}f
cw_kr ${div}kr ${vss} ${node}f
cw_krb ${div}krb ${vss} ${node}f
cw_sb ${div}sb ${vss} ${node}f
cw_hold ${div}hold ${vss} ${node}f
cw_run ${div}run ${vss} ${node}f
cw_idle ${div}idle ${vss} ${node}f
cw_x1 ${div}x1 ${vss} ${node}f
cw_x1b ${div}x1b ${vss} ${node}f
cw_x1f ${div}x1f ${vss} ${node}f
cw_x2 ${div}x2 ${vss} ${node}f
cw_x2b ${div}x2b ${vss} ${node}f
cw_x2f ${div}x2f ${vss} ${node}f
cw_x3 ${div}x3 ${vss} ${node}f
cw_x3b ${div}x3b ${vss} ${node}f
cw_x3f ${div}x3f ${vss} ${node}f
cw_e1n ${div}e1n ${vss} ${node}f
cw_e1a ${div}e1a ${vss} ${node}f
cw_e1b ${div}e1b ${vss} ${node}f
cw_e1 ${div}e1 ${vss} ${node}f
cw_en2 ${div}en2 ${vss} ${node}f
cw_en3 ${div}en3 ${vss} ${node}f
cw_ck2 ${div}ck2 ${vss} ${node}f
cw_ck3 ${div}ck3 ${vss} ${node}f
cw_div2 ${div}div2 ${vss} ${node}f
cw_div2_x ${div}div2_x ${vss} ${node}f
cw_div2_y ${div}div2_y ${vss} ${node}f
cw_div3a ${div}div3a ${vss} ${node}f
cw_div3b ${div}div3b ${vss} ${node}f
cw_div3a_x ${div}div3a_x ${vss} ${node}f
cw_div3a_y ${div}div3a_y ${vss} ${node}f
cw_div3a_b ${div}div3a_b ${vss} ${node}f
cw_div3b_x ${div}div3b_x ${vss} ${node}f
cw_div3b_y ${div}div3b_y ${vss} ${node}f
cw_div2_b ${div}div2_b ${vss} ${node}f
cw_r2_m ${div}r2_m ${vss} ${node}f
cw_r2_mb ${div}r2_mb ${vss} ${node}f
cw_r2_s ${div}r2_s ${vss} ${node}f
cw_r2n ${div}r2n ${vss} ${node}f
cw_div3b_b ${div}div3b_b ${vss} ${node}f
cw_r3_m ${div}r3_m ${vss} ${node}f
cw_r3_mb ${div}r3_mb ${vss} ${node}f
cw_r3_s ${div}r3_s ${vss} ${node}f
cw_c3_i ${div}c3_i ${vss} ${node}f
cw_c3_m ${div}c3_m ${vss} ${node}f
cw_c3_mb ${div}c3_mb ${vss} ${node}f
cw_r3c_s ${div}r3c_s ${vss} ${node}f
cw_div3 ${div}div3 ${vss} ${node}f
cw_merge ${div}merge ${vss} ${node}f
cw_div1_b ${div}div1_b ${vss} ${node}f
cw_dummy0 ${div}dummy0 ${vss} ${node}f
cw_dummy3 ${div}dummy3 ${vss} ${node}f

* the net from outdiv into outbuf
cw_o ${o} ${vss} ${node}f

* outbuf stage outputs
cw_b1 ${buf}b1 ${vss} ${node}f
cw_b2 ${buf}b2 ${vss} ${node}f
cw_b3 ${buf}b3 ${vss} ${node}f
