# vco

The oscillator is an NMOS cross-coupled pair (M1, M2) with grounded sources on the tank nodes `tp` and `tn`. A PMOS current source (M4) feeds the coil's centre tap `ct` with 60 times the `ib_vco` sink current, about 2.8 mA in the testbench, and a MIM capacitor (C1) holds `ct` quiet at the second harmonic. The tank therefore sits about one pair Vgs above ground. The pair is wide, so that Vgs and with it the tank common mode stay near 0.55 V at every corner, which brings the varactor's C-V step close to `vmid` at tt and ff.

Fine tuning uses nine `cap_var_lvt` devices a side, gate (c0) on `vctrl` and n-well (c1) on `tp` or `tn`. A rising `vctrl` adds capacitance, so the gain is negative. The devices are short (L = 0.3 µm), because the model's well resistance peaks inside the C-V step, and at 4 GHz a long device hides its step behind that resistance. Coarse tuning uses four binary-weighted `cap_mim_m3_1` pairs, each switched across by an `nfet_01v8` (`b0` least significant). An on switch holds its plates at 0 V through two small pull-downs. An off switch node floats at `vmid` through `res_high_po` and a PMOS that is off while the bit is high, so `vmid` carries no current. A fixed differential MIM pair (C13, C14) brings 4.0 GHz near code 0111 at tt. When `en` is low, M5 opens and M6 pulls the mirror gate to `vdd`, which stops the oscillator.

The coil is the pi model `coil` in models/coil.spice (2.0 nH differential, Q = 11 at 4.0 GHz with its substrate loss), placed outside the cell.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| en | in | high runs the oscillator |
| vctrl | in | control voltage, 0.35 V to vdd - 0.41 V |
| vmid | in | about vdd/2, bias for off bank nodes |
| b0 to b3 | in | bank code, high adds capacitance |
| ib_vco | in | 50 µA sink from bias |
| tp, tn | inout | tank nodes, to the coil and both clkbuf inputs |
| ct | inout | coil centre tap |

## Sizes that matter

| Device | Size | Reason |
|---|---|---|
| M1, M2 | W=144 L=0.15 nf=48 | low Vgs, which sets the tank common mode under the varactor step, and start-up gain |
| M3 / M4 | pfet_01v8_lvt W=4 / W=240, L=0.5 | 1:60 mirror with headroom at ss |
| C30 to C47 | cap_var_lvt W=5 L=0.3, nine a side | low well resistance in the C-V step |
| bank plates | 4.2 x 4 µm times the weight | at most 44 MHz a step at every corner |
| bank switches | W=10 µm times the weight | low on resistance against the plate |
| R1 to R8 | res_high_po 0.35 x 60 | light loading of the tank by the off bias |
| C13, C14 | 10 x 10 µm, across tp and tn | fixed capacitance |

## Running the testbench

`signoff sim signoff/pll.toml vco --corner tt` runs `benches/vco.py` with the bias cell, two `clkbuf` cells and the wiring estimates of the loop. The feedback `clkbuf` drives 10 fF of divider input on `ck`, the output `clkbuf` drives 30 fF on `ck` and `ckb`, and every clock net carries 10 fF of wiring. The bank bits come through 1 kOhm with 20 fF of wiring. Each code runs in its own ngspice process over a control staircase (0.35 V, vdd - 0.41 V, vmid, then for codes 0000, 1000 and 1111 a 20 mV step and twelve levels across the window), and the bench prints each code's frequencies as it goes. Where the bias or `clkbuf` cell is missing from the netlist, the bench says so and uses an ideal 50 µA sink with vdd/2 through 10 kOhm, or 30 fF a side.

The locking point follows the band search. The code whose frequency at vmid lies nearest 4.0 GHz is run over the whole staircase, and `lock_vctrl_v` is where that curve crosses 4.0 GHz. `lock_gain_mhz_per_v` is minus the slope there, so the falling curve of a healthy oscillator gives a positive figure. The bench exits non-zero if that code does not reach 4.0 GHz inside the control window.

## Simulated here

Figures from the schematic, `signoff sim signoff/pll.toml vco --corner X`, with the bias and `clkbuf` cells.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz | 3.698 | 3.533 | 3.871 |
| fmax_ghz | 4.347 | 4.159 | 4.528 |
| overlap_mhz | 54.4 | 26.9 | 75.8 |
| largest bank step at vmid, MHz (codes 0000 to 0001) | 44.3 | 45.6 | 41.7 |
| lock_code | 7 | 3 | 12 |
| lock_vctrl_v | 0.940 | 0.852 | 0.911 |
| lock_gain_mhz_per_v | 125.1 | 88.1 | 129.7 |
| kvco_vmid_mhz_per_v, codes 0000 / 1000 / 1111 | 136.8 / 123.9 / 113.1 | 87.7 / 85.2 / 81.4 | 163.1 / 137.6 / 119.5 |
| kvco_peak_from_vmid_v, codes 0000 / 1000 / 1111 | 0.11 / 0.02 / -0.06 | 0.43 / 0.21 / 0.19 | -0.07 / -0.20 / -0.21 |
| ctrl_cap_pf | 0.179 | 0.105 | 0.316 |
| swing_diff_vpk_code1000 | 0.98 | 0.93 | 1.08 |
| common_mode_v_code1000 | 0.548 | 0.559 | 0.551 |
| supply_ma_code1000 | 2.76 | 2.82 | 2.87 |
| pair_vds_max_v, code 0000 | 1.22 | 1.20 | 1.26 |
| switch_vgd_max_v, code 0000 / 1111 | 1.38 / 1.82 | 1.33 / 1.75 | 1.43 / 1.92 |
| switch_vds_max_v, code 0000 | 1.38 | 1.34 | 1.44 |
| ngspice CPU, s | 100 | 93 | 88 |

The largest bank step at ss is 45.6 MHz, just over the 45 MHz of the plan, and the headroom below 3.90 GHz at ff is 29 MHz, under the 50 MHz of the plan. Both are open.

The stress figures cover the pair and the bank switches over the settled part of codes 0000 and 1111. An on switch at code 1111 has its gate at vdd and its plates a little below 0 V, so its gate sees slightly more than the supply. That is the supply itself across a gate oxide rated for it, not the tank's swing.

Start-up loop gain at ss with the bank fully on is an estimate from one AC run at the operating point (a scratch deck, not part of the testbench): the differential admittance Y at the frequency where its imaginary part is zero gives the loss as Y + gm/2, and the loop gain is (gm/2)/(Y + gm/2), with gm of one pair device from the same operating point. At ss, code 1111 and vctrl = vmid, gm of one pair device is 20.0 mS and the real part of Y at 3.53 GHz is -6.65 mS, which gives a loss of 3.33 mS and a loop gain of 3.0. This is the non-oscillating operating point, with the tank common mode at 0.76 V.

At ss the varactor step still sits 0.2 to 0.4 V above vmid, so the gain there is lowest below vmid. A code that locks well below vmid at ss would see less than 80 MHz/V.
