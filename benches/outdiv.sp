* Output stage at ${corner}, ${vdd} V: the tank's least swing at ${gigahertz} GHz through its source impedance into clkbuf, outdiv, outbuf with dcc and 150 fF

* includes
.include ${header}
.include ${netlist}

* options
.options method=trap

* parameters: swing and second harmonic at the source, common mode, and the half tank of each side
.param f0=${hertz}
.param cm=${common_mode} amp=${amplitude} second=${second} phase2=${second_phase}
.param lside=${lside} rside=${rside} csub=${csub} rsub=${rsub} ctank=${ctank}

* supplies, one a block for the power figures
Vclk vdd_clk 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vout vdd_out 0 {vdd}
Vdcc vdd_dcc 0 {vdd}
Vss vss 0 0

* tank sines, each side through half the tank
* Both sides start at their common mode. A start at the peak leaves clkbuf's AC coupling
* charged to the wrong level, and its clock then runs off duty for about 4 ns.
Vtp tp_sine 0 SIN({cm} {amp} {f0} 0 0 0)
Vtp2 tp_src tp_sine SIN(0 {second} {2*f0} 0 0 {phase2})
Ltp tp_src tp_l {lside}
Rtp tp_l tp {rside}
Ctp tp_src tp {ctank}
Ctps tp_src tp_s {csub}
Rtps tp_s tp {rsub}
Vtn tn_sine 0 SIN({cm} {amp} {f0} 0 0 180)
Vtn2 tn_src tn_sine SIN(0 {second} {2*f0} 0 0 {phase2})
Ltn tn_src tn_l {lside}
Rtn tn_l tn {rside}
Ctn tn_src tn {ctank}
Ctns tn_src tn_s {csub}
Rtns tn_s tn {rsub}

* control through 1 kohm with 50 ps edges
Vrstb rstb_src 0 PWL(${rstb})
Vload load_src 0 PWL(${load})
Vm1 m1_src 0 PWL(${m1})
Vm2 m2_src 0 PWL(${m2})
Vm3 m3_src 0 PWL(${m3})
Vdccrstb dcc_rstb_src 0 PWL(${dcc_rstb})
Rrstb rstb_src rstb 1k
Rload load_src load 1k
Rm1 m1_src m1 1k
Rm2 m2_src m2 1k
Rm3 m3_src m3 1k
Rdccrstb dcc_rstb_src dcc_rstb 1k

* device under test, with the pll's wiring on the clock nets and at the load
* outdiv's o port lies against outbuf's input, and its wire is in outdiv's own drawn netlist.
Xbuf vdd_clk vss tp tn ck ckb clkbuf
Cck ck 0 10f
Cckb ckb 0 10f
Xdiv vdd_div vss ck ckb rstb load m1 m2 m3 o active s1 s2 s3 outdiv
Xout vdd_out vss o trim y outbuf
${corrector}
Ctrim trim 0 5f
Cactive active 0 5f
Cwire y 0 10f
Cload y 0 150f

* estimated wiring of a schematic stage, empty for an extracted one
${wiring}

* corrector's starting trim, empty where it starts in reset
${initial}

* control
.control
set num_threads=1
save v(y) v(tp) v(tn) v(trim) v(xdiv.r3_s) v(xdiv.r3c_s) ${probes} i(Vclk) i(Vdiv) i(Vout) i(Vdcc)
tran ${step} ${stop}

* supply power of each block
let clkbuf_power = -1e3 * ${vdd} * i(Vclk)
let outdiv_power = -1e3 * ${vdd} * i(Vdiv)
let outbuf_power = -1e3 * ${vdd} * i(Vout)
let dcc_power = -1e3 * ${vdd} * i(Vdcc)
meas tran clkbuf_power_mw avg clkbuf_power from=${power_from} to=${power_to}
meas tran outdiv_power_mw avg outdiv_power from=${power_from} to=${power_to}
meas tran outbuf_power_mw avg outbuf_power from=${power_from} to=${power_to}
meas tran dcc_power_mw avg dcc_power from=${power_from} to=${power_to}

* waveforms
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ${waveform} v(y) v(tp) v(tn) v(trim) v(xdiv.r3_s) v(xdiv.r3c_s) ${probes}
quit
.endc
.end
