# Oscillator and clkbuf at the crossings after the swing fix

The oscillator bench was run once at each crossing of the specification's ranges on the schematic netlists with the new clkbuf, the hvt varactors and the 1:65 core mirror, nominal and without mismatch. Slow and cold and fast and hot come from `signoff sim signoff/pll.toml vco --samples 0` with `--corner ss --at vdd=1.71 --at temp=-40` and `--corner ff --at vdd=1.71 --at temp=125`. The two crossings of transistors against passives used the headers that `tools/crossing_headers.py` writes and the environment that `signoff sim` gives a bench, as runs/crossings.md describes. These runs are not part of CI.

| Figure | slow and cold | fast and hot | slow, passives low | fast, passives high |
|---|---|---|---|---|
| fmin_ghz | 3.587 | 3.764 | 3.828 | 3.539 |
| fmax_ghz | 4.251 | 4.334 | 4.379 | 4.215 |
| overlap_mhz | 48.8 | 66.8 | 43.6 | 64.0 |
| largest bank step at vmid, MHz | **46.0** | 35.9 | 36.5 | **46.2** |
| lock_code, lock_vctrl_v | 0101, 0.721 | 1000, 0.883 | 1010, 0.898 | 0011, 0.884 |
| lock_gain_mhz_per_v | 118.7 | 113.7 | 89.0 | 148.1 |
| ctrl_cap_pf (rising, falling edge) | 0.210 (0.2096, 0.2097) | 0.279 (0.2779, 0.2806) | 0.162 (0.1615, 0.1619) | 0.342 (0.3433, 0.3412) |
| supply_ma_code1000 | 2.42 | 5.29 | 5.37 | 2.55 |
| tank_least_swing_v | 0.391 | 0.648 | 0.692 | 0.404 |
| clkbuf_least_swing_v | 0.111 | 0.02 (floor) | 0.052 | 0.02 (floor) |
| swing_margin | 3.54 | 32.4 | 13.4 | 20.2 |
| pair_vds_max_v, code 0000 | 1.14 | 1.44 | 1.53 | 1.13 |
| switch_vgd_max_v, code 0000 | 1.15 | 1.48 | 1.50 | 1.34 |

Against the first cut, the slow and cold crossing now has a clock with 3.5 times the swing that the buffer needs, and the locking gain holds 80 to 150 MHz/V at both crossings of transistors against passives, where it read 77.6 and 64.9 MHz/V. The capacitance on `vctrl` now reads 0.16 to 0.34 pF at every crossing, with the pulse's two edges within 1.3% of each other.

## What still misses

The largest bank step is 46.0 MHz slow and cold and 46.2 MHz with fast transistors and high passives, over the 45 MHz that the band search allows. The high MIM corner makes the bank a larger share of the tank at both, and the step is largest at code 0000, where the tank is smallest. At the sign-off corners it is 41.6, 44.4 and 38.3 MHz (tt, ss, ff). Half a step plus one count of the band search's last window is then 38.6 and 38.7 MHz. At the least gain at `vmid` over the profile codes of those crossings (113.6 and 104.8 MHz/V) that lies 0.34 and 0.37 V from `vmid`, within the 0.37 V that the step budget protects, so the pump still reaches it. This is listed, not mended.

The locking gain with fast transistors and high passives, 148.1 MHz/V, is 1.3% under the 150 MHz/V of the project's row. The code chosen there (0011) locks 0.06 V below `vmid`, close to the varactor's steepest point, which sits 0.22 to 0.25 V below `vmid` at that crossing.

## The loop slow and cold

`signoff sim signoff/pll.toml loop --corner ss --at vdd=1.71 --at temp=-40 --samples 0` chose code 0101 with `vctrl` preset to 0.749 V, and its open-loop probe found the first feedback edge at 4.30 ns, where the first cut found none in 30 ns. Its 500 ns closed-loop run did not finish inside the bench's 90 minutes of wall time on this machine, so the same deck (`loop.sp` from that run, reference 200 ps early, divide-by-1 into 150 fF) was run again directly with ngspice, without a time limit. It took 3981 s of analysis. The offset of the feedback edge from the reference went from 174.8 ps in the first cycle to -40.6 ps, and over the last 16 reference cycles the lock error was 40.7 ps, the frequency error 31.7 ppm, the mean offset moved 8.2 ps from the 16 cycles before, and the supply drew 13.7 mW. The loop therefore starts and locks slow and cold on the schematic, though it has not quite settled by 500 ns.

A 150 ns run of the tt deck from the same bench (code 0111, `vctrl` preset to 0.825 V) pulled the offset from 178.6 to 12.8 ps and drew 21.2 mW over its last 16 cycles, against the 17.1 mW that the first cut drew in lock. The loop was not run to 500 ns at tt.

The time is not this change's. A 20 ns piece of the tt deck took 245 s of analysis with these cells and 246 s with the first cut's oscillator, bias and clkbuf put back, run side by side.

## Not run

The pump and output stage benches were not run at these crossings for this change, the loop was not run at the other three crossings, and no mismatch sample was run at any of them.
