# tspc_div2

tspc_div2 is a positive-edge TSPC toggle flip-flop. While `ck` is low the first stage writes the inverse of the state node `z` on `x` and the second stage precharges `y`. On the rising edge `y` evaluates and `z` takes the inverse of its old value, so `q` runs at half the `ck` frequency. `rstb` low opens the first stage's foot and pulls `x` and `z` high, so after one `ck` edge `q` is low and `qb` high. `x`, `y` and `z` are dynamic and hold for half an input period. Four instances run in `fbdiv` from 2.0 GHz down to 250 MHz.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ck | in | clock, rising edge |
| rstb | in | reset, active low |
| q | out | half frequency, low in reset |
| qb | out | complement of q |

Every stack device is 0.42 µm N and 0.84 µm P at 0.15 µm, the reset pull-ups are 0.42 µm, and the two output inverters are 0.7 µm N and 1.05 µm P.

## Simulated here

Scratch schematic-equivalent runs, driven through 50 Ω and an inverter pair with 25 ps edges and loaded by another stage, 40 input cycles counted. The cell divided by 2 at ss from 0.05 GHz (the lowest input tried) to 4.0 GHz (the highest input tried). The netlisted cell divides correctly inside `fbdiv` at every corner (see the fbdiv page). Leakage hold at inputs below 50 MHz was not simulated.
