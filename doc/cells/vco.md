# vco

The oscillator is an NMOS cross-coupled pair (M1, M2) with grounded sources on the tank nodes `tp` and `tn`. A PMOS current source (M4) feeds the coil's centre tap `ct` with 65 times the `ib_vco` sink current, about 3.4 mA at tt, where the bias cell's six 10 µA units give about 51 µA, and a MIM capacitor (C1) holds `ct` quiet at the second harmonic. The tank therefore sits about one pair Vgs above ground. The pair is wide (W=192), which keeps that Vgs, and with it the tank's common mode, near 0.56 to 0.59 V at every corner and gives the start-up gain at ss for the current that the varactors allow.

Fine tuning uses twelve `cap_var_hvt` devices a side, gate (c0) on `vctrl` and n-well (c1) on `tp` or `tn`. A rising `vctrl` adds capacitance, so the gain is negative. The devices are short (L = 0.3 µm), because the model's well resistance peaks inside the C-V step, and at 4 GHz a long device hides its step behind that resistance. The hvt device is used because its step, as seen in `vctrl`, moves less between ss and ff than the lvt device's, and the tank's swing pushes the step up at ss (doc/notes/vco-core-current.md). Coarse tuning uses four binary-weighted `cap_mim_m3_1` pairs, each switched across by an `nfet_01v8` (`b0` least significant). An on switch holds its plates at 0 V through two small pull-downs. An off switch node floats at `vmid` through `res_high_po` and a PMOS that is off while the bit is high, so `vmid` carries no current. A fixed differential MIM pair (C13, C14) centres the span so that 3.90 to 4.10 GHz lies inside it with more than 50 MHz to spare at ss and ff. When `en` is low, M5 opens and M6 pulls the mirror gate to `vdd`, which stops the oscillator.

The coil is the pi model `coil` in models/coil.spice (2.0 nH differential, Q = 11 at 4.0 GHz with its substrate loss), placed outside the cell.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| en | in | high runs the oscillator |
| vctrl | in | control voltage, 0.35 V to vdd - 0.41 V |
| vmid | in | about vdd/2, bias for off bank nodes |
| b0 to b3 | in | bank code, high adds capacitance |
| ib_vco | in | sink from bias, six units (51 µA at tt) |
| tp, tn | inout | tank nodes, to the coil and both clkbuf inputs |
| ct | inout | coil centre tap |

## Sizes that matter

| Device | Size | Reason |
|---|---|---|
| M1, M2 | W=192 L=0.15 nf=64 | low Vgs, which sets the tank common mode under the varactor step, and start-up gain at ss |
| M3 / M4 | pfet_01v8_lvt W=4 / W=260, L=0.5 | 1:65 mirror with headroom at ss |
| C30 to C53 | cap_var_hvt W=5 L=0.3, twelve a side | low well resistance in the C-V step, gain of 80 to 150 MHz/V at the locking point |
| bank plates | 4.06 x 4 µm times the weight | at most 45 MHz a step at every corner |
| bank switches | W=10 µm times the weight | low on resistance against the plate |
| R1 to R8 | res_high_po 0.35 x 60 | light loading of the tank by the off bias |
| C13, C14 | 8.8 x 8.8 µm, across tp and tn | fixed capacitance that centres the span |

## Running the testbench

`signoff sim signoff/pll.toml vco --corner tt` runs `benches/vco.py` with the bias cell, two `clkbuf` cells, `etspc_div2`, `tspc_div2` and the wiring estimates of the loop. The feedback `clkbuf` drives 10 fF of divider input on `ck`, the output `clkbuf` drives 30 fF on `ck` and `ckb`, and every clock net carries 10 fF of wiring. The bank bits come through 1 kOhm with 20 fF of wiring. Each code runs in its own ngspice process over a control staircase and the bench prints each code's frequencies as it goes. The short codes run the window's two ends and `vmid`. Codes 0000, 1000 and 1111 go on to a second level at `vmid`, a 20 mV pulse up and back down, and twelve levels across the window. Where the bias cell is missing from the netlist, the bench says so and uses an ideal 60 µA sink with vdd/2 through 10 kOhm. Without `clkbuf`, `etspc_div2` or `tspc_div2` it stops, because the swing search needs them.

The locking point follows the band search. The code whose frequency at vmid lies nearest 4.0 GHz is run over the whole staircase, and `lock_vctrl_v` is where that curve crosses 4.0 GHz. `lock_gain_mhz_per_v` is minus the slope there, so the falling curve of a healthy oscillator gives a positive figure.

`ctrl_cap_pf` is the charge that the pulse moves through `vctrl` at code 1000, divided by its height, read once a cycle at the settled end of each level. The up and down edges are measured apart and the figure is their mean, which cancels a drift that is linear in time. The bench stops when the two edges disagree by more than 25% (doc/notes/vco-control-capacitance.md).

The swing margin compares the tank with the buffer. `tank_least_swing_v` is the least swing a side over every code and the three short levels, taken as the fundamental of half the difference of `tp` and `tn` over the last 1.5 ns of each level. The bench then drives the feedback `clkbuf` with sines of that level's common mode and second harmonic (relative size and phase taken from the tank) through 75 Ω and 20 fF a side, at 5.0 GHz, into `etspc_div2` followed by `tspc_div2`, and searches the swing by bisection in ratio between 0.02 and 1.0 V, seven steps. A swing passes when both divider outputs reach within 10% of each rail over the last 20 of 32 input cycles, with every period within 0.1 input cycles of 2 and of 4. `clkbuf_least_swing_v` is the least passing swing, 0.02 V where the search's floor passes, so the margin then reads low. `swing_margin` is the tank's least swing over it, and is 0 when even 1.0 V fails. Close to its threshold the divider does not pass or fail strictly in order of swing (at ss one run passed at 0.051 V and failed at 0.053 and 0.057 V), so the figure can land anywhere in a band about 15% wide.

## Simulated here

Figures from the schematic, `signoff sim signoff/pll.toml vco --corner X --samples 0`, with the bias, `clkbuf`, `etspc_div2` and `tspc_div2` cells. Slow and cold is `--corner ss --at vdd=1.71 --at temp=-40`, which keeps the high res and cap corner.

| Figure | tt | ss | ff | slow and cold |
|---|---|---|---|---|
| fmin_ghz | 3.695 | 3.557 | 3.825 | 3.587 |
| fmax_ghz | 4.320 | 4.179 | 4.441 | 4.251 |
| spare above 4.10 and below 3.90 GHz, MHz | 220, 205 | 79, 343 | 341, 75 | 151, 314 |
| overlap_mhz | 62.4 | 38.9 | 83.4 | 48.8 |
| largest bank step at vmid, MHz (codes 0000 to 0001) | 41.6 | 44.4 | 38.3 | 46.0 |
| lock_code | 7 | 3 | 10 | 5 |
| lock_vctrl_v | 0.790 | 0.935 | 1.021 | 0.721 |
| lock_gain_mhz_per_v | 118.9 | 103.5 | 120.0 | 118.7 |
| kvco_vmid_mhz_per_v, codes 0000 / 1000 / 1111 | 134.8 / 116.5 / 105.5 | 108.5 / 96.4 / 88.0 | 152.9 / 129.0 / 115.5 | 134.6 / 123.5 / 113.6 |
| kvco_peak_from_vmid_v, codes 0000 / 1000 / 1111 | 0.01 / -0.07 / -0.04 | 0.42 / 0.06 / 0.04 | -0.23 / -0.27 / -0.20 | 0.05 / -0.01 / 0.04 |
| ctrl_cap_pf | 0.264 | 0.199 | 0.328 | 0.210 |
| swing_diff_vpk_code1000 | 1.17 | 1.11 | 1.25 | 0.91 |
| common_mode_v_code1000 | 0.577 | 0.575 | 0.589 | 0.545 |
| supply_ma_code1000 | 3.52 | 3.61 | 3.65 | 2.42 |
| tank_least_swing_v | 0.547 | 0.506 | 0.595 | 0.391 |
| clkbuf_least_swing_v | 0.02 (floor) | 0.058 | 0.02 (floor) | 0.111 |
| swing_margin | 27.4 | 8.67 | 29.7 | 3.54 |
| pair_vds_max_v, code 0000 | 1.31 | 1.29 | 1.35 | 1.14 |
| switch_vgd_max_v, code 0000 / 1111 | 1.45 / 1.84 | 1.40 / 1.75 | 1.50 / 1.93 | 1.15 / 1.73 |
| switch_vds_max_v, code 0000 | 1.46 | 1.41 | 1.51 | 1.16 |

The bench printed 470 to 550 s of ngspice CPU a corner on this machine while other runs shared it. Decks of the first cut rerun beside these took as long (code 0000 52 s against 53 s now, code 0001 14 s against 10 s), and the swing search adds nine runs of about 2 s.

The stress figures cover the pair and the bank switches over the settled part of codes 0000 and 1111. No device sees more than 1.8 V at ff with code 0000. An on switch at code 1111 has its gate at vdd and its plates a little below 0 V, so its gate sees slightly more than the supply. That is the supply itself across a gate oxide rated for it, not the tank's swing.

The largest bank step slow and cold is 46.0 MHz, over the 45 MHz that the band search allows. That crossing is not a sign-off corner, and the first cut gave 48.2 MHz there.

Start-up loop gain and tank Q come from an AC run at the non-oscillating operating point with `vctrl` at `vmid` (a scratch deck, not part of the testbench). The differential admittance Y gives the loss as its real part plus gm/2 of one pair device at the frequency where its imaginary part is zero, the loop gain is (gm/2) over that loss, and Q is (w/2)(dB/dw) over it.

| Code 1111 | tt | ss | slow and cold |
|---|---|---|---|
| gm of one pair device | 24.2 mS | 20.5 mS | 19.7 mS |
| loss | 3.31 mS | 3.35 mS | 3.18 mS |
| start-up loop gain | 3.65 | 3.07 | 3.10 |
| loaded tank Q | 6.30 | 6.45 | 6.81 |

The loaded Q at ss is 7.28 with the bank off. It stays under the 9 of the plan, and the reasons and the attempts are in doc/notes/vco-tank-q.md.

At ss the varactor step of code 0000 still sits at the top of the control window (0.42 V above `vmid`), so that code pulls 40 MHz below `vmid` and 50 MHz above it.
