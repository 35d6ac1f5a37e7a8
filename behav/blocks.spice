* Behavioural stand-ins for the loop's blocks
* Each subcircuit has the name and ports of the product cell it stands in for, so a loop deck swaps a
* block by including this file's copy in place of the netlisted cell. None of these is product IP.

* Oscillator: quadrature integrator pair with amplitude control
.subckt vco vdd vss en vctrl vmid b0 b1 b2 b3 ib_vco tp tn ct
+ f0=4.0e9 fstep=30e6 kvco=-100e6 vcm=0.7 amp=0.6
bcode code 0 v = u(v(b0)-0.9) + 2*u(v(b1)-0.9) + 4*u(v(b2)-0.9) + 8*u(v(b3)-0.9)
bfreq freq 0 v = 1e-9*(f0 + (7.5 - v(code))*fstep + kvco*(v(vctrl) - v(vmid)))
* integrators scaled to 1 pF, the time constant in ns
bx 0 x i = 1e-12*(-6.283185307e9*v(freq)*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x) + (time < 20p ? 1e10 : 0))
by 0 y i = 1e-12*(6.283185307e9*v(freq)*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
cx x 0 1p
cy y 0 1p
btp tpi 0 v = vcm + amp*v(x)*u(v(en)-0.9)
btn tni 0 v = vcm - amp*v(x)*u(v(en)-0.9)
rtp tpi tp 50
rtn tni tn 50
cvar vctrl 0 0.25p
rct ct vdd 1k
rib vdd ib_vco 20k
.ends

* Clock buffer: limiting comparator
.subckt clkbuf vdd vss inp inn ck ckb
bck cki 0 v = v(vdd)/2*(1 + tanh(20*(v(inp) - v(inn))))
bckb ckbi 0 v = v(vdd)/2*(1 - tanh(20*(v(inp) - v(inn))))
rck cki ck 200
rckb ckbi ckb 200
cck ck 0 5f
cckb ckb 0 5f
cin inp 0 10f
cinn inn 0 10f
.ends

* Feedback divider: digital divide by 16 and 32
.subckt fbdiv vdd vss ck rstb fb f16
aadc [ck rstb] [ckd rstd] adcfb
adiv16 ckd f16d div16
adiv32 ckd fbd div32
adac [fbd f16d] [fb f16] dacfb
.model adcfb adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model div16 d_fdiv(div_factor=16 high_cycles=8 i_count=0)
.model div32 d_fdiv(div_factor=32 high_cycles=16 i_count=0)
.model dacfb dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends

* Detector: two reset flip-flops, AND and 150 ps reset delay
.subckt pfd vdd vss ref fb en up upb dn dnb
aadc [ref fb en] [refd fbd end] adcpfd
aone hi pullup
affu hi refd null rst upd upbd dffpfd
affd hi fbd null rst dnd dnbd dffpfd
aand [upd dnd] rsta andpfd
anen end enb invpfd
aor [rsta enb] rst orpfd
adac [upd upbd dnd dnbd] [up upb dn dnb] dacpfd
.model adcpfd adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model pullup d_pullup
.model dffpfd d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model andpfd d_and(rise_delay=150p fall_delay=150p)
.model invpfd d_inverter(rise_delay=1p fall_delay=1p)
.model orpfd d_or(rise_delay=1p fall_delay=1p)
.model dacpfd dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends

* Charge pump: switched currents, preset to vmid
.subckt chargepump vdd vss up upb dn dnb ib_cp preset vmid out icp=200u
bup 0 out i = icp*u(v(up) - 0.9) - icp*u(v(dn) - 0.9)
bpre 0 out i = u(v(preset) - 0.9)*(v(vmid) - v(out))/1k
rib vdd ib_cp 100k
.ends

* Loop filter: ideal elements of the plan's values
.subckt loopfilter vctrl vss
r1 vctrl zero 22k
c1 zero vss 15p
c2 vctrl vss 0.25p
.ends

* Bias: ideal references
.subckt bias vdd vss en ib_cp ib_vco vmid
bmid mid0 0 v = v(vdd)/2*u(v(en) - 0.9)
rmid mid0 vmid 10k
cmid vmid vss 2p
icp ib_cp vss 20u
ivco ib_vco vss 50u
.ends

* Output divider: divide-by-1 path only
.subckt outdiv vdd vss ck ckb rstb load m1 m2 m3 o
bo oi 0 v = v(ck)
ro oi o 100
co o 0 5f
.ends

* Output buffer
.subckt outbuf vdd vss a y
by yi 0 v = v(vdd)/2*(1 + tanh(10*(v(a) - v(vdd)/2)))
ry yi y 50
.ends
