# Detector and pump: charge slope twice Icp near the null

## What failed

The first detector and pump delivered about twice the pump current per picosecond of phase error near the null. Run through the present detector and pump bench (`benches/pfdcp.py`, inputs driven as in `pll`, `vctrl` held, schematic, tt), the first cut gave a slope of 411 µA at the null at `vdd`/2, 310 µA at -60 ps and 223 µA at +60 ps, against an Icp of 207 µA, so `gain_error_pct` read 113%. With the measured oscillator gains that doubles the loop bandwidth.

## Cause

Scratch decks of the detector and pump (`vctrl` held by a source, both inputs through 1 kΩ with 50 ps edges, tt) separated three effects.

1. The reset came from the flip-flops' evaluate nodes through one OAI gate, about 150 ps after the later input, while the output drivers took about 100 ps to bring the switch gates to the rail. The later pulse was cut before its gates had settled. The OAI's own delay also depends on the input spacing (about 140 ps after the later edge with 40 ps between the inputs, about 150 ps when they coincide), so the end of the later pulse moved with the lag. For 20 ps more lag the up pulse narrowed by 8 ps and the down pulse widened by 17 ps.
2. Both steering pairs crossed at mid-rail. At 0.9 V both NMOS switches of the sink (sources on `kd`, near 0.85 V) and both PMOS switches of the source (sources on `sd`, 1.1 to 1.2 V) are nearly off, so at every crossing the sink drew `kd` down by up to 0.25 V and the source pushed `sd` up by 80 to 150 mV. These nodes recover through the switch that is on, with a time constant of 100 to 200 ps at `sd` (about 300 fF from the 600 µm cascode's drain and gate overlap against about 1.5 mS of switch). The share that returns through `out` grows with the pulse, so short pulses gain charge faster than Icp.
3. The pump alone, driven by 40 ps gate pulses from sources that cross at mid-rail, took 212 µA per unit of pulse width for the sink and 233 µA for the source between 120 and 150 ps, against 209 and 213 µA for long pulses. The remaining excess came from the detector's timing.

## Attempts

Scratch netlists of each variant, the same decks, slope over 8 to 10 ps at the null and at -60 and +60 ps:

| Variant | Slope at tt | Out switch on, in lock | Why it was left |
|---|---|---|---|
| Each switch gate from a NAND or NOR of the set signal and a copy two inverters later, reset from the chain | 0.208 to 0.229 fC/ps | about 350 ps | on-time more than twice the plan's 150 ps, null near -20 ps |
| Cross-coupled NAND and NOR pairs, each gate waiting for its partner, reset when both pairs have switched | 0.202 to 0.213 fC/ps | about 470 ps | far too slow in this process |
| The same pairs, reset from the evaluate nodes | flat within 0.15 fC from -10 to +20 ps | | dead zone, the pairs never switch on short pulses |
| Skewed output drivers, reset from the evaluate nodes | 1.2 to 1.6 Icp at tt, up to 2.4 Icp at ff | about 150 ps | the slowed edges never finish inside the pulse |
| Reset from the switch gates, balanced drivers | 0.207 to 0.228 fC/ps | about 245 ps | 10% high near the null, `sd` still bumps |

## Fix

The reset now waits for the pump. Its OAI takes `upb` and `dn` (through a small inverter) instead of the evaluate nodes, so both out switches are on before the flip-flops clear, and each pulse ends at a fixed delay after the reset whatever the lag. The output inverters are skewed so that each pair crosses nearer the level at which its switches conduct: the PMOS gates fall fast and rise slowly, so that pair crosses low, and the NMOS gates rise fast and fall slowly, so that pair crosses high. In the pump the steering switches went from 20 to 10 µm, which halves the load on the drivers, and both cascodes to half their width (with their reference units), which cuts the capacitance on `sd` and `kd` and with it their recovery time. The crossings still move `kd` by up to 155 mV and `sd` by up to 95 mV at tt, but both nodes now settle well inside the pulse, so every pulse exchanges the same charge with them. The dummy capacitor went from 1 to 4 pF, because the dummy droops by Icp·lag/C while one pulse leads the other. In a scratch variant with 20 µm switches, 1 pF gave a slope at -60 ps 12% below Icp at the low level at ff, and 4 pF gave 0.997 Icp there.

The detector and pump bench on the schematic (`signoff sim signoff/pll.toml pfdcp --corner X --samples 0`) then gave:

| Corner | Icp (µA) | Worst slope over Icp | `gain_error_pct` |
|---|---|---|---|
| tt | 207.4 | 1.062 (null, mid) | 6.2 |
| ss | 169.1 | 1.078 (null, mid) | 7.8 |
| ff | 259.5 | 1.080 (null, mid) | 8.0 |

The cost is a longer pulse. In lock at tt the source is on for 226 ps and the sink for 218 ps, against 153 and 157 ps in the first cut. The detector's page gives every corner.
