# etspc_div2

etspc_div2 is the 4.0 GHz first stage of the feedback divider. It is the same positive-edge TSPC toggle as tspc_div2, with wider devices: on the rising edge of `ck` the state node `z` inverts, `q` is its buffered inverse, and `rstb` low pulls the first stage and `z` high so that `q` is low and `qb` high after one `ck` edge. The specification asks for an extended-TSPC stage here. A ratioed extended-TSPC toggle was tried and failed at 4 to 5 GHz, so the first cut is a plain TSPC topology and the extended form is still open.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ck | in | clock from clkbuf, rising edge |
| rstb | in | reset, active low |
| q | out | half frequency, low in reset |
| qb | out | complement of q |

Stack devices are 0.84 µm N and 1.26 µm P at 0.15 µm, the reset pull-ups 0.42 µm, and the output inverters 1 µm N and 1.5 µm P.

## Simulated here

Scratch runs driven through 50 Ω and a 10/15 µm inverter, loaded by a tspc_div2, 40 input cycles counted:

| Corner | Divides by 2 | First failure tried |
|---|---|---|
| tt | 5.0 to 7.0 GHz tried, all pass | 8.0 GHz |
| ss | 1.0 to 5.25 GHz | 5.5 GHz |
| ff | 1.0 to 8.0 GHz tried, all pass | 9.0 GHz |

The lowest input tried was 1.0 GHz. Behind clkbuf in `fbdiv` the whole path at ss fails at 5.0 GHz (see the fbdiv page), so the 5.0 GHz requirement at ss is met by the cell alone but not by the path.
