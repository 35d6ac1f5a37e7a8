# vco

The oscillator is an NMOS cross-coupled pair (M1, M2) with grounded sources on the tank nodes `tp` and `tn`. A PMOS current source (M4) feeds the coil's centre tap `ct` with 65 times the `ib_vco` sink current, about 3.4 mA at tt, where the bias cell's six 10 µA units give about 51 µA, and a MIM capacitor (C1) holds `ct` quiet at the second harmonic. The tank therefore sits about one pair Vgs above ground. The pair is wide (W=192), which keeps that Vgs, and with it the tank's common mode, near 0.56 to 0.59 V at every corner and gives the start-up gain at ss for the current that the varactors allow.

Fine tuning uses twelve `cap_var_hvt` devices a side, gate (c0) on `vctrl` and n-well (c1) on `tp` or `tn`. A rising `vctrl` adds capacitance, so the gain is negative. The devices are short (L = 0.3 µm), because the model's well resistance peaks inside the C-V step, and at 4 GHz a long device hides its step behind that resistance. The hvt device is used because its step, as seen in `vctrl`, moves less between ss and ff than the lvt device's, and the tank's swing pushes the step up at ss (doc/notes/vco-core-current.md). Coarse tuning uses four binary-weighted `cap_mim_m3_1` pairs, each switched across by an `nfet_01v8` (`b0` least significant). An on switch holds its plates at 0 V through two small pull-downs. An off switch node floats at `vmid` through `res_high_po` and a PMOS that is off while the bit is high, so `vmid` carries no current. The least significant plate is sized so that no step between neighbouring codes exceeds the 45 MHz that the band search allows, at every corner and crossing. A fixed differential MIM pair (C13, C14) centres the span so that 3.90 to 4.10 GHz lies inside it with more than 50 MHz to spare at ss and ff. When `en` is low, M5 opens and M6 pulls the mirror gate to `vdd`, which stops the oscillator.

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
| bank plates | 3.91 x 4 µm times the weight | at most 45 MHz a step at every corner and crossing (doc/notes/vco-bank-step.md) |
| bank switches | W=10 µm times the weight | low on resistance against the plate |
| R1 to R8 | res_high_po 0.35 x 60 | light loading of the tank by the off bias |
| C13, C14 | 8.86 x 8.86 µm, across tp and tn | fixed capacitance that centres the span |

## Running the testbench

`signoff sim signoff/pll.toml vco --corner tt` runs `benches/vco.py` with the bias cell, two `clkbuf` cells, `etspc_div2`, `tspc_div2`, `pfd`, the feedback divider `fbdiv` (spice/fbdiv.spice) and the wiring estimates of the loop. The feedback `clkbuf` drives 10 fF of divider input on `ck`, the output `clkbuf` drives 30 fF on `ck` and `ckb`, and every clock net carries 10 fF of wiring. The bank bits come through 1 kOhm with 20 fF of wiring, and `vctrl` comes through 200 Ω with 0.3 pF. Each code runs in its own ngspice process over a control staircase, and the bench prints each code's frequencies as it goes. The short codes run the window's two ends and `vmid`. Codes 0000, 1000 and 1111 go on to a second level at `vmid`, a 20 mV pulse up and back down, and twelve levels across the window.

The bench stops with an error before it simulates anything when a cell it needs is missing from the netlist or has other ports, or when spice/fbdiv.spice is missing. No ideal part takes the place of a missing cell (doc/notes/vco-bench-stand-ins.md).

The model and loop benches run the bench with `--fit-only`. It then runs every code's staircase and the locking code's as usual, but no tank AC run, clkbuf swing search or 5.0 GHz divider run, whose figures no fit reads, so it does not print `startup_gain_code1111`, `tank_q_code1111`, `clock_margin`, `clkbuf_least_swing_v` or the divider ratios.

The locking point follows the band search. The code whose frequency at vmid lies nearest 4.0 GHz is run over the whole staircase, and `lock_vctrl_v` is where that curve crosses 4.0 GHz. `lock_gain_mhz_per_v` is minus the slope there, so the falling curve of a healthy oscillator gives a positive figure. `bank_step_max_mhz` is the largest change of frequency at `vmid` between neighbouring codes, and `spare_above_mhz` and `spare_below_mhz` are how far the span reaches beyond 4.10 and below 3.90 GHz.

`ctrl_cap_pf` is the charge that the pulse moves through `vctrl` at code 1000, divided by its height. The charge and the voltage are read once a cycle, as plain means over the last 1 ns of the level before the pulse, the pulse and the level after it, two levels after the large move to `vmid`, so the tank's swing has settled. The up and down edges are measured apart and the figure is their mean, which cancels a drift that is linear in time. The bench stops when either edge is not positive or the two disagree by more than 25% of their mean, which is what a drift that is not linear causes (doc/notes/vco-control-capacitance.md). The bench prints both edges, and at every corner and crossing below they agree within 2.5%, with figures from 0.16 to 0.34 pF.

`startup_gain_code1111` and `tank_q_code1111` come from an AC run at the non-oscillating operating point with the bank fully on, `vctrl` at that corner's `vmid`, and the bias cell, both buffers and the wiring in place. A differential AC current into `tp` and `tn` gives the admittance Y. The loss is its real part plus gm/2 of one pair device, the start-up loop gain is gm/2 over that loss and the loaded Q is (w/2)(dB/dw) over it, all where the imaginary part B crosses zero.

The stress figures cover the pair, the bank switches and the varactors over the settled part of codes 0000 and 1111. `stress_max_v_code0000` is the worst of them at code 0000. An on switch at code 1111 has its gate at vdd and its plates a little below 0 V, so its gate sees slightly more than the supply (1.93 V at ff). That is the supply itself across a gate oxide rated for it, not the tank's swing.

## Clock margin

`clock_margin` compares the tank's swing with what the feedback `clkbuf` needs to clock the divider at 5.0 GHz, the speed that the plan asks of the feedback path at ss. `tank_least_swing_v` is the least swing a side over every code and every level of its staircase, taken as the fundamental of half the difference of `tp` and `tn` over the last 1.5 ns of each level, with both buffers loading the tank. At every corner it falls at code 1111, the lowest frequency.

The bench then drives the feedback `clkbuf` alone with sines on that level's common mode and second harmonic (relative size and phase taken from the tank) through 75 Ω and 20 fF a side, at 5.0 GHz, into `etspc_div2` followed by `tspc_div2`, and searches the swing by bisection in ratio between 5 mV and 1.0 V, eight steps. A swing passes when, over the last 20 of 32 input cycles, `ck` rises once every input cycle and q1 and q2 once every two and four, each period within 0.1 input cycles, and all three reach within 10% of both rails. The check on `ck` keeps a divider that runs on its own from passing on a weak clock. `clkbuf_least_swing_v` is the swing at the buffer's pins for the least passing drive, read the same way as the tank's swing, so the source resistance shapes the drive but does not scale the figure. `clock_margin` is the tank's least swing over it, and is 0 when even 1.0 V fails. Where the floor of 5 mV passes, the bench says so and the margin reads low.

The buffer is a chain of AC-coupled inverters, each biased at its own threshold, with a small-signal gain of about 50 at 5.0 GHz at tt. That is why it clocks the divider from under 20 mV a side at tt and ff, and why the margin is 30 to 50 there. Scratch runs of the search's deck confirmed it (doc/notes/vco-clock-margin.md): at 20 mV `ck` swings from 0.08 to 1.66 V and the divider counts exactly, while at 5 mV `ck` stops at 0.59 and 1.13 V and the divider runs irregularly, which fails. Slow and cold the inverters carry the least current, and the margin is 3.7 there.

`fbdiv_ratio_5ghz` shows the whole feedback path at speed. The feedback `clkbuf` is driven as in the search, but with the least tank swing itself, and it drives the whole `fbdiv` with the detector's input on `fb`, for 176 input cycles at 5.0 GHz. The figure is the `fb` period furthest from 32 input cycles, from 48 cycles on, since the first period after reset is short by the stages' delay. It is 0 when `fb` stays short of either rail or rises fewer than four times. `f16_ratio_5ghz` is the same for the ÷16 output.

## Simulated here

Figures from the schematic, `signoff sim signoff/pll.toml vco --corner X --samples 0 -j 1`. Slow and cold is `--corner ss --at vdd=1.71 --at temp=-40`, which keeps the high res and cap corner.

| Figure | tt | ss | ff | slow and cold |
|---|---|---|---|---|
| fmin_ghz | 3.704 | 3.566 | 3.833 | 3.596 |
| fmax_ghz | 4.307 | 4.166 | 4.429 | 4.238 |
| spare_below_mhz, spare_above_mhz | 196, 207 | 334, 65.8 | 66.9, 329 | 304, 138 |
| overlap_mhz | 63.5 | 40.1 | 84.9 | 50.2 |
| bank_step_max_mhz (codes 0000 to 0001) | 39.5 | 42.1 | 36.1 | 43.8 |
| lock_code | 7 | 3 | 10 | 4 |
| lock_vctrl_v | 0.788 | 0.870 | 1.051 | 1.005 |
| lock_gain_mhz_per_v | 118.5 | 102.3 | 117.7 | 123.6 |
| kvco_vmid_mhz_per_v, codes 0000 / 1000 / 1111 | 134.1 / 116.1 / 104.1 | 107.9 / 96.1 / 88.0 | 151.4 / 128.8 / 114.2 | 133.6 / 122.4 / 113.9 |
| kvco_peak_from_vmid_v, codes 0000 / 1000 / 1111 | 0.00 / -0.08 / -0.10 | 0.41 / 0.04 / 0.04 | -0.22 / -0.27 / -0.28 | 0.06 / 0.09 / 0.04 |
| ctrl_cap_pf | 0.263 | 0.196 | 0.324 | 0.211 |
| swing_diff_vpk_code1000 | 1.18 | 1.12 | 1.25 | 0.91 |
| common_mode_v_code1000 | 0.577 | 0.575 | 0.589 | 0.544 |
| supply_ma_code1000 | 3.52 | 3.61 | 3.65 | 2.42 |
| startup_gain_code1111 | 3.68 | 3.10 | 4.27 | 3.13 |
| tank_q_code1111 | 6.33 | 6.50 | 5.90 | 6.84 |
| stress_max_v_code0000 | 1.45 | 1.41 | 1.51 | 1.25 |
| tank_least_swing_v | 0.547 | 0.507 | 0.595 | 0.394 |
| clkbuf_least_swing_v | 0.0177 | 0.0500 | 0.0122 | 0.107 |
| clock_margin | 30.9 | 10.1 | 48.7 | 3.67 |
| fbdiv_ratio_5ghz | 32.000 | 32.000 | 32.000 | 32.000 |

The bench printed 266, 372, 284 and 383 s of ngspice CPU at tt, ss, ff and slow and cold, on a machine whose load average stayed near 8 with other runs. The tt run took 242 s before this change. The new sub-runs add about 30 s: the AC run under 1 s, the swing search about 10 s and the whole divider about 15 s.

The bias cell gained a buffer on `vmid` while these runs were made. The runs at ss, slow and cold and fast and hot include it, and the others do not. Reruns of tt and ff with it moved no figure of a row or budget by more than 0.3%, except `stress_max_v_code0000`, which rose by 0.01 V to 1.46 and 1.52 V.

The same bench was run once at the three other crossings of the specification's ranges, outside CI. Fast and hot is `--corner ff --at vdd=1.71 --at temp=125`. The two crossings of transistors against passives used the headers that `tools/crossing_headers.py` writes and the environment that `signoff sim` gives a bench.

| Figure | fast and hot at 1.71 V | ss, passives low | ff, passives high |
|---|---|---|---|
| fmin_ghz, fmax_ghz | 3.772, 4.322 | 3.836, 4.367 | 3.548, 4.202 |
| overlap_mhz | 67.9 | 44.7 | 65.5 |
| bank_step_max_mhz | 34.3 | 34.7 | 43.9 |
| lock_code, lock_vctrl_v | 1000, 0.888 | 1010, 0.932 | 0011, 0.840 |
| lock_gain_mhz_per_v | 113.3 | 88.9 | **153.9** |
| kvco_vmid_mhz_per_v, codes 0000 / 1000 / 1111 | 127.3 / 113.3 / 104.0 | 102.3 / 90.9 / 80.8 | 146.4 / 123.4 / 104.9 |
| ctrl_cap_pf | 0.279 | 0.164 | 0.343 |
| supply_ma_code1000 | 5.29 | 5.37 | 2.55 |
| startup_gain_code1111 | 3.98 | 4.31 | 3.16 |
| tank_q_code1111 | 5.69 | 6.18 | 6.31 |
| stress_max_v_code0000 | 1.51 | 1.53 | 1.45 |
| tank_least_swing_v | 0.650 | 0.694 | 0.401 |
| clkbuf_least_swing_v | 0.0344 | 0.0521 | 0.0099 |
| clock_margin | 18.9 | 13.3 | 40.4 |
| fbdiv_ratio_5ghz | 32.000 | 32.000 | 32.000 |

With ff transistors and high passives the locking gain of 153.9 MHz/V is over the 150 MHz/V of the project's row, because 4.0 GHz falls on code 0011 close to the varactor's steepest point (doc/notes/vco-gain-fast-passives-high.md). Apart from the tank Q, which misses its budget everywhere, every other figure holds its row or budget at the crossings. The bench printed 284, 301 and 525 s of ngspice CPU at these three.

## Budgets of the plan

| Budget | Worst figure | Status |
|---|---|---|
| bank step at most 45 MHz at every corner and crossing | 43.9 MHz | met |
| 3.90 to 4.10 GHz inside the span with 50 MHz to spare at ss and ff | 65.8 MHz (ss, above) | met |
| start-up loop gain at least 3 at ss with the bank fully on | 3.10 | met, with little room |
| loaded tank Q with the bank on at least 9 | 5.90 (ff), 6.33 (tt), 6.50 (ss) | not met |
| no device above 1.8 V at ff with code 0000 | 1.52 V | met |
| least tank swing at least 1.5 times what clkbuf needs, every corner and slow and cold | 3.67 (slow and cold) | met |
| feedback path at 5.0 GHz at ss | 32.000 | met |

The loaded Q stays under 9 because the coil model alone has Q = 10.2 at the bottom of the band and the pair's output conductance takes more than what is left. The attempts are in doc/notes/vco-tank-q.md and doc/notes/vco-tank-q-switches.md.

At ss the varactor step of code 0000 still sits near the top of the control window (0.41 V above `vmid`), so that code pulls 42 MHz below `vmid` and 48 MHz above it.
