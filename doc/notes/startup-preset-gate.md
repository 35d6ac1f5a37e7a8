# Preset gate in the pump limits the settling slow and cold

## What failed

With the buffered `vmid` (note "Bias: vmid buffered so the preset settles within the start step"), `vctrl` settles to within 10 mV of `vmid` in 405 to 934 ns after `en` at tt, ss and ff, and at three of the four crossings. Slow and cold (ss transistors, passives high, 1.71 V, −40 °C) it takes 1935 ns, and `vctrl` is still 37 mV low 1.0 µs after `en`. These figures come from the scratch preset deck described in that note, on the schematic.

## Cause

Once `vmid` is stiff, the resistance left between it and C1 is the loop filter's R and the pump's preset transmission gate. The gate (MT1 nfet 4/0.15, MT2 pfet 8/0.15, regular threshold) passes a mid-supply level. At 1.71 V and −40 °C both devices have little more than their threshold across them, so the gate's resistance comes near that of R, and the charging current drops `vctrl` below `vmid` by tens of millivolts.

## Fix

The gate belongs to the charge pump, which is not part of this work. A scratch copy of the pump with a low-threshold gate (MT1 `nfet_01v8_lvt` 8/0.15 in two fingers, MT2 `pfet_01v8_lvt` 16/0.35 in two fingers) and the buffered `vmid` gave these settling times from `en`, in the same deck:

| tt | ss | ff | slow and cold | fast and hot | slow, passives low | fast, passives high |
|---|---|---|---|---|---|---|
| 312 ns | 359 ns | 257 ns | 544 ns | 202 ns | 263 ns | 395 ns |

With the old divider and the low-threshold gate alone, slow and cold still took 2630 ns, so both changes are needed. Until the pump's gate is changed, the slow and cold case misses the start step, and the start-up bench's CI corners (tt, ss, ff) do not show it.
