# Bias: vmid buffered so the preset settles within the start step

## What failed

With `vmid` taken straight from a 61 kΩ divider, the preset gate charged the loop filter's 15 pF C1 through about 30 kΩ of divider and 22 kΩ of filter resistor. From an empty filter, `vctrl` came within 10 mV of `vmid` only 2.7 to 4.6 µs after the supply (note "Preset takes 3.5 µs after the supply to bring vctrl to vmid"), against the 1.0 µs of the start step in the architecture's section Logic.

## Cause

The divider is the preset's source impedance. It can't be made stiff enough by lowering its resistors, because about 2 kΩ of Thevenin resistance would draw some 220 µA at all times. The bias cell does not see `preset`, so the drive can only follow `en`.

## Fix

The divider now sets an internal `vref`, and a two-stage buffer enabled by `en` drives `vmid` (doc/cells/bias.md). The old divider stays on `vmid` as a keeper while `en` is low. Every attempt below was run on a scratch deck of the `pll` top level without its output stage, with a 100 ns supply ramp, `en` rising at its top, code 1000 and `preset` high, in gear with a 10 ns step cap, which keeps the tank still. The time is from `en` to the last moment `vctrl` is 10 mV from its final value.

| Attempt | tt | ss | ff | What went wrong |
|---|---|---|---|---|
| NMOS-input stage into a PMOS output, 1 pF Miller, keeper as a resistor from `vref` to `vmid`, MB7 gate on `nbias` | 771 ns | 987 ns | 510 ns | `vmid` dipped from 0.62 V to 0.23 V when `en` rose, and the keeper pulled `vref` down by 130 mV with it |
| Separate `vref` divider, keeper divider left on `vmid` | 745 ns | 967 ns | 440 ns | still a dip of 0.2 V at ss, since MB7 turned on before MB6 and CB coupled the fall of `bout` into `vmid` |
| Amplifier into an NMOS follower instead of the PMOS stage | 752 ns | 1027 ns | 447 ns | `vmid` 7 to 14 mV below `vref`, because at 1.71 V the follower's gate needs `vmid` plus 0.6 V and pushes the load PMOS out of saturation |
| Weaker start-leg detector (MS2 at 1/2 instead of 2/0.5), to keep the core's kick on longer | | 935 ns | | `start` stayed at 1.23 V (ff) and 1.49 V (ff, −40 °C, passives high) in steady state, so the kick would never turn off. Dropped |
| PMOS output, MB7 gate delayed through 68 kΩ and 0.45 pF, 0.5 pF Miller with 6.6 kΩ in series | 745 ns | 978 ns | 438 ns | the filter charged from `nbias` and starved the core, so in the start-up bench the oscillator current at tt was still rising at 200 ns (41 µA of 51) |
| The same with MB7's gate on `nbias` (as built) | 702 ns | 934 ns | 405 ns | nothing at these corners. With 1 pF straight on `vmid`, a current step undershot by 20 to 40% of its first peak without RZ and by 9 to 20% with it |

The start-up bench gives the built cell's figure (`startup.preset_time_ns`) at each corner.

The buffer holds `vmid` within 0.7 mV of `vref` at every corner and crossing, so the pump's Icp·R tracking is unchanged. It adds 30 µA while `en` is high, and the `vref` divider 7 µA at all times.

What was left was the preset gate itself, which is in the pump. It has low-threshold devices since commit 3f8e322 (note "Preset gate in the pump limits the settling slow and cold").
