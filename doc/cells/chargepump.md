# chargepump

The charge pump is a current-steering design with cascoded sources of 200 µA. `ib_cp` (20 µA from `bias`) is drawn out of a self-biased PMOS cascode (MR1, MR2 with RP), in which the drop across RP sets the cascode gate 0.27 V below the mirror gate. The source MS1, MS2 copies that stack ten times. A one-to-one copy (MR3, MR4) feeds the NMOS reference MR5, MR6 with RN, and the sink MS3, MS4 copies it ten times. Because `ib_cp` is `vmid`/R in the loop filter's resistor type, Icp·R stays near 5·`vmid` at every corner.

`up` high (with `upb` low) steers the source into `out`, otherwise into the dummy node. `dn` high (with `dnb` low) steers the sink from `out`, otherwise from the dummy. The dummy is held at `out` by two five-transistor amplifiers in unity gain with their outputs tied, A with an NMOS input for the upper part of the range and B with a PMOS input for the lower part, so the source and sink drains never collapse and share no charge onto `out` on each pulse. The detector drives each switch pair so that it makes before it breaks, which keeps the steering nodes `sd` and `kd` still at every crossing.

These choices keep the charge per pulse proportional to the pulse width, so that the charge slope against phase error stays at Icp (doc/notes/pfd-charge-slope.md). The steering switches are 10 µm, small enough for the detector to drive quickly. The cascodes MS2 and MS3 are half the width of the first cut, with their reference units halved to keep the ratio, so `sd` and `kd` carry little capacitance and settle within a pulse. The dummy capacitor is 4 pF, because the dummy droops by Icp·lag/C while one pulse leads the other. Both amplifiers have 1 µm channels, which keeps the dummy close to `out` at both ends of the range (doc/notes/pump-dummy-offset.md). Note that the amplifiers can supply about ±200 µA only near mid-rail, so while one switch stays on for many cycles (during pull-in) the dummy drifts from `out`. It returns within a few cycles of lock.

`preset` high ties `out` to `vmid` through a transmission gate and pulls both output cascode gates to their rails, so `up` and `dn` can not move `out`. `bias` drives `vmid` through a buffer while `en` is high, so the gate and the filter's series resistor are what remain between `vmid` and C1. The gate's devices (MT1, MT2) are low-threshold, because at 1.71 V and −40 °C a regular-threshold gate passes mid-supply with little more than its threshold across it, and its resistance then came near the filter's. From an empty filter, the start-up bench brings `vctrl` within 10 mV of `vmid` 260 to 360 ns after `en` at tt, ss and ff, and 150 to 540 ns at the crossings (note "Preset gate in the pump limits the settling slow and cold"). With `preset` low both devices are off, and the pump bench's nulls at ss and at the crossings stayed within 0.1 ps of their values with the regular-threshold gate.

The regular `pfet_01v8` has a threshold near 1 V at these lengths, so the current sources, cascodes and amplifier PMOS are `pfet_01v8_lvt`. The steering switches are regular devices at 0.15 µm.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | inout | supply, ground |
| up, upb | in | source steering, `upb` low into `out`, `up` low into the dummy |
| dn, dnb | in | sink steering, `dn` high from `out`, `dnb` high from the dummy |
| ib_cp | inout | reference current, sunk by `bias` |
| preset | in | high ties `out` to `vmid` and stops the pump |
| vmid | inout | preset level |
| out | inout | pump output, `vctrl` |

## Sizes

| Device | Size | Reason |
|---|---|---|
| MS1 / MR1 | pfet lvt 400/0.5 / 40/0.5 | 10:1, moderate inversion for headroom |
| MS2 / MR2 | pfet lvt 300/0.7 / 30/0.7 | cascode, light on `sd` |
| RP | res_high_po 1 × 40 | 0.27 V on the source device, best flatness at the top |
| MS4 / MR6 | nfet 80/0.5 / 8/0.5 | 10:1 |
| MS3 / MR5 | nfet 60/0.7 / 6/0.7 | cascode, light on `kd` |
| RN | res_high_po 1 × 22 | 0.15 V on the sink device |
| MW1 to MW4 | 10/0.15 each | light gate load for the detector |
| MA1, MA2 / MA3, MA4 | nfet lvt 30/1 / pfet lvt 40/1 | amplifier A, small systematic offset at the top |
| MB1, MB2 / MB3, MB4 | pfet lvt 60/1 / nfet 80/1 | amplifier B, small systematic offset at the bottom |
| MA5, MB5 | tails of 100 µA each | dummy buffer drive |
| CD | cap_mim_m3_1 44 × 44 µm, about 4 pF | holds the dummy while one pulse leads the other |
| MT1 / MT2 | nfet lvt 8/0.15, pfet lvt 16/0.35, two fingers each | preset gate, passes `vmid` slow and cold |

## Results

Schematic, DC operating points with `up` or `dn` held on, `out` held and `ib_cp` from `bias` at the same corner. Compliance is 0.35 V to `vdd` − 0.41 V. Mismatch is (source − sink) over their mean. These scratch decks are not part of CI.

| Corner, top | Source at 0.35 V, vmid, top (µA) | Sink at 0.35 V, vmid, top (µA) | Mismatch at 0.35 V, vmid, top |
|---|---|---|---|
| tt, 1.39 V | 206.5, 205.8, 199.4 | 206.8, 208.9, 209.1 | −0.1%, −1.5%, −4.8% |
| ss, 1.30 V | 168.0, 167.4, 161.4 | 168.1, 170.8, 170.9 | −0.1%, −2.0%, −5.7% |
| ff, 1.48 V | 259.7, 258.7, 250.6 | 258.5, 260.4, 260.6 | +0.5%, −0.7%, −3.9% |

Every current stays within 3.6% of its value at `vmid`. The half-width source cascode lets the source fall 1 to 2 points more at the top than in the first cut. At the top the source and sink differ by up to 5.7%, which over a pulse of 220 to 280 ps moves the null there by 11 to 16 ps. The same decks, with both switches on the dummy side, held the dummy 7.8, −2.4 and −16.3 mV from `out` at 0.35 V, `vmid` and the top at tt, within 10 mV at 0.35 V and within 18.2 mV at the top at every corner.

The detector and pump bench, with its charge slopes, nulls and spurs at each corner and crossing, is described on the detector's page.

Not simulated here: noise, the pull-in transient of the dummy buffer, and the pump with a layout.
