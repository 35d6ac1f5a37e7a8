* Output stage duty and mode changes, tank sines at 4.0 GHz into clkbuf, outdiv, outbuf and 150 fF

* includes
.include ${header}
.include ${netlist}

* options
.options method=trap

* parameters
.param f0=4e9
.param cm=0.7 amp=0.7 second=0.04

* supplies, one a block for the current figures
Vclk vdd_clk 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vout vdd_out 0 {vdd}
Vss vss 0 0

* tank sines, each side through 75 ohm and 30 fF of wiring
* Start both sides at their common mode. A start at the peak leaves clkbuf's AC coupling
* charged to the wrong level, and its clock then runs off duty for about 4 ns.
Vtp tp_sine 0 SIN({cm} {amp} {f0} 0 0 0)
Vtp2 tp_src tp_sine SIN(0 {second} {2*f0} 0 0 270)
Rtp tp_src tp 75
Ctp tp 0 30f
Vtn tn_sine 0 SIN({cm} {amp} {f0} 0 0 180)
Vtn2 tn_src tn_sine SIN(0 {second} {2*f0} 0 0 270)
Rtn tn_src tn 75
Ctn tn 0 30f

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

* device under test, with wiring estimates on the clock and output nets
Xbuf vdd_clk vss tp tn ck ckb clkbuf
Cck ck 0 10f
Cckb ckb 0 10f
Xdiv vdd_div vss ck ckb rstb load m1 m2 m3 o outdiv
Co o 0 5f
Xout vdd_out vss o y outbuf
Cwire y 0 10f
Cload y 0 150f

* control
.control
set num_threads=1
save v(y) i(Vdiv) i(Vout) i(Vclk)
tran ${step} ${stop}
meas tran div_current_ua avg i(Vdiv) from=${power_from} to=${power_to}
meas tran out_current_ua avg i(Vout) from=${power_from} to=${power_to}
meas tran clk_current_ua avg i(Vclk) from=${power_from} to=${power_to}
print div_current_ua out_current_ua clk_current_ua
set wr_singlescale
wrdata ${waveform} v(y)
.endc
.end
