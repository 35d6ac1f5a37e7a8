* Drawn output stage at ${corner}, ${vdd} V: complementary 4.0 GHz clocks with 35 ps edges into outdiv, outbuf and 150 fF

* includes
.include ${header}
.include ${netlist}

* options
.options method=trap

* parameters
.param period=250p edge=35p

* supplies
Vdiv vdd_div 0 {vdd}
Vout vdd_out 0 {vdd}
Vss vss 0 0

* clocks, high for half a period at mid-rail, each through about the on-resistance of clkbuf's driver
Vck ck_src 0 PULSE(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Vckb ckb_src 0 PULSE({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
Rck ck_src ck ${source_ohms}
Rckb ckb_src ckb ${source_ohms}

* control through 1 kohm with 50 ps edges
Vrstb rstb_src 0 PWL(${rstb})
Vload load_src 0 PWL(${load})
Vm1 m1_src 0 PWL(${m1})
Vm2 m2_src 0 PWL(${m2})
Vm3 m3_src 0 PWL(${m3})
Rrstb rstb_src rstb 1k
Rload load_src load 1k
Rm1 m1_src m1 1k
Rm2 m2_src m2 1k
Rm3 m3_src m3 1k

* device under test, with the pll's wiring on the clock nets and at the load
* outdiv's o port lies against outbuf's input, and its wire is in outdiv's own drawn netlist.
Cck ck 0 10f
Cckb ckb 0 10f
Xdiv vdd_div vss ck ckb rstb load m1 m2 m3 o outdiv
Xout vdd_out vss o y outbuf
Cwire y 0 10f
Cload y 0 150f

* control
.control
set num_threads=1
save v(y)
tran ${step} ${stop}
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ${waveform} v(y)
quit
.endc
.end
