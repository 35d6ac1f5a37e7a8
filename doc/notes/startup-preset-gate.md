# Preset gate in the pump limits the settling slow and cold

## What failed

With the buffered `vmid` (note "Bias: vmid buffered so the preset settles within the start step"), `vctrl` settles to within 10 mV of `vmid` in 405 to 934 ns after `en` at tt, ss and ff, and at three of the four crossings. Slow and cold (ss transistors, passives high, 1.71 V, −40 °C) it takes 1935 ns, and `vctrl` is still 37 mV low 1.0 µs after `en`. These figures come from the scratch preset deck described in that note, on the schematic.

## Cause

Once `vmid` is stiff, the resistance left between it and C1 is the loop filter's R and the pump's preset transmission gate. The gate (MT1 nfet 4/0.15, MT2 pfet 8/0.15, regular threshold) passes a mid-supply level. At 1.71 V and −40 °C both devices have little more than their threshold across them, so the gate's resistance comes near that of R, and the charging current drops `vctrl` below `vmid` by tens of millivolts.

## Fix

The gate now has low-threshold devices (commit 3f8e322): MT1 `nfet_01v8_lvt` 8/0.15 in two fingers and MT2 `pfet_01v8_lvt` 16/0.35 in two fingers. Before it was taken, a scratch copy of the pump with this gate and the buffered `vmid` gave these settling times from `en`, in the same scratch deck:

| tt | ss | ff | slow and cold | fast and hot | slow, passives low | fast, passives high |
|---|---|---|---|---|---|---|
| 312 ns | 359 ns | 257 ns | 544 ns | 202 ns | 263 ns | 395 ns |

With the old divider and the low-threshold gate alone, slow and cold still took 2630 ns, so both changes are needed.

The start-up bench (`startup.preset_time_ns`, schematic) now gives these times with the committed gate. Slow and cold, the preset leaves 460 ns of the start step.

| tt | ss | ff | slow and cold | fast and hot | slow, passives low | fast, passives high |
|---|---|---|---|---|---|---|
| 310 ns | 360 ns | 260 ns | 540 ns | 200 ns | 260 ns | 150 ns |

The runs were:

```
signoff sim signoff/pll.toml startup --corner tt --out build/xA/startup_tt
signoff sim signoff/pll.toml startup --corner ss --samples 0 -j 1 --out build/xA/startup_ss
signoff sim signoff/pll.toml startup --corner ff --samples 0 -j 1 --out build/xA/startup_ff
signoff sim signoff/pll.toml startup --corner ss --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/xA/startup_slow_cold
signoff sim signoff/pll.toml startup --corner ff --at vdd=1.71 --at temp=125 --samples 0 -j 1 --out build/xA/startup_fast_hot
```

and, for the two crossings of transistors against passives, `python3 benches/startup.py` on the headers of `tools/crossing_headers.py` into `build/xA/startup_slow_passives_low` and `build/xA/startup_fast_passives_high`, as the crossings record describes. The bench agrees with the scratch deck within 5 ns everywhere except with fast transistors and high passives, where it reads 150 ns against 395 ns. The scratch deck's waveform for that crossing was not kept, so the difference was not traced.

Off, the gate sits between `vctrl` and `vmid` with both devices off (the NMOS gate at 0 V and the PMOS gate at the supply). The pump bench at ss (`signoff sim signoff/pll.toml pfdcp --corner ss --samples 0 --out build/xA/pfdcp_ss`) gave the nulls of the detector page's nominal run within 0.1 ps and its spurs within 0.1 dB, and its slope ratio of 1.066. The charge slope at the null at `vdd`/2 read 0.6% higher, which moves `gain_error_pct` at ss from 6.6 to 7.3. That run was made on cells older than 3f8e322, so the difference can't be put on the gate alone.
