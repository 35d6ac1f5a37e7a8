* Settling-run oscillator and divider by 16
* Behavioural stand-in for the vco with its coil, both clkbuf, etspc_div2 and the first three
* tspc_div2 of fbdiv, in the loop bench's settling run only. It is not product IP.

.subckt settling_oscillator vdd vss vctrl f16 ctrl_cap=0.2p

* oscillator phase divided by 16, from the deck's own fitted_oscillator table of f/16 against vctrl
aphase vctrl f16_state fitted_oscillator

* edges of the pump bench's f16 drive: 50 ps ramps at the supply's level through 1 kOhm
abridge [f16_state] [f16_unit] settling_bridge
.model settling_bridge dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
bf16 f16_drive vss v = v(vdd, vss)*v(f16_unit)
rf16 f16_drive f16 1k

* varactors' capacitance on vctrl while the tank runs
cvaractor vctrl vss {ctrl_cap}

.ends
