# vco

The oscillator is an NMOS cross-coupled pair (M1, M2) with grounded sources on the tank nodes `tp` and `tn`. A PMOS current source (M4) feeds the coil's centre tap `ct` with 60 times the `ib_vco` sink current, about 3 mA, and a MIM capacitor (C1) holds `ct` quiet at the second harmonic. The tank therefore sits about one pair Vgs above ground (0.69 V at tt), so no pair device sees more than about 1.5 V.

Fine tuning uses ten `cap_var_lvt` devices a side, gate (c0) on `vctrl` and n-well (c1) on `tp` or `tn`. A rising `vctrl` adds capacitance, so the gain is negative. Coarse tuning uses four binary-weighted `cap_mim_m3_1` pairs, each switched across by an `nfet_01v8` (`b0` least significant). An on switch holds its plates at 0 V through two small pull-downs. An off switch node floats at `vmid` through `res_high_po` and a PMOS that is off while the bit is high, so `vmid` carries no current. A fixed differential MIM pair (C13, C14) brings 4.0 GHz near code 0111 at tt. When `en` is low, M5 opens and M6 pulls the mirror gate to `vdd`, which stops the oscillator.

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
| M1, M2 | W=48 L=0.15 nf=16 | start-up gain, and a Vgs that places the tank common mode |
| M3 / M4 | pfet_01v8_lvt W=4 / W=240, L=0.5 | 1:60 mirror with headroom at ss |
| C30 to C49 | cap_var_lvt W=3 L=0.5, ten a side | low series resistance of the kit's varactor |
| bank plates | 4 x 4 µm times the weight | about 35 MHz a step at 4.0 GHz (tt) |
| bank switches | W=10 µm times the weight | low on resistance against the plate |
| R1 to R8 | res_high_po 0.35 x 60 | light loading of the tank by the off bias |
| C13, C14 | 11.2 x 11.2 µm, across tp and tn | fixed capacitance |

## Simulated here

Figures from the schematic, bench `python3 benches/vco.py`, with an ideal 50 µA sink and vmid at vdd/2 through 10 kOhm in place of the bias cell, and 30 fF a side standing in for the two clkbuf inputs plus 10 fF of wiring a side.

| Figure | tt | ss |
|---|---|---|
| fmin_ghz | 3.704 | 3.538 |
| fmax_ghz | 4.346 | 4.125 |
| overlap_mhz | 61.6 | 13.3 |
| kvco_vmid_mhz_per_v_code1000 | 104.8 | 44.4 |
| kvco_peak_from_vmid_v_code1000 | 0.035 | 0.413 |
| ctrl_cap_pf | 0.112 | 0.080 |
| swing_diff_vpk_code1000 | 1.08 | 1.11 |
| common_mode_v_code1000 | 0.69 | 0.75 |
| supply_ma_code1000 | 3.34 | 3.82 |
| pair_vds_max_v | 1.41 | 1.47 |
| switch_vgd_max_v_code0000 | 1.43 | 1.41 |
| lock_code, lock_vctrl_v | 7, 1.06 | 2, 1.11 |

The ff corner has not been completed. Its run was stopped after four codes because each code took about 3.5 minutes of CPU. Code 0000 at ff ran from 4.40 to 4.57 GHz. The Kvco at ss is below the 80 MHz/V the loop is designed for, and its peak sits 0.41 V above vmid. Start-up loop gain and tank Q with the bank on have not been measured, and the bias and clkbuf cells have not been run with the oscillator.
