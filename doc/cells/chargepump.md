# chargepump

The charge pump is a current-steering design with cascoded sources of 200 µA. `ib_cp` (20 µA from `bias`) is drawn out of a self-biased PMOS cascode (MR1, MR2 with RP), in which the drop across RP sets the cascode gate 0.27 V below the mirror gate. The source MS1, MS2 copies that stack ten times. A one-to-one copy (MR3, MR4) feeds the NMOS reference MR5, MR6 with RN, and the sink MS3, MS4 copies it ten times. Because `ib_cp` is `vmid`/R in the loop filter's resistor type, Icp·R stays near 5·`vmid` at every corner.

`up` high steers the source into `out`, otherwise into the dummy node. `dn` high steers the sink from `out`, otherwise from the dummy. The dummy is held at `out` by two five-transistor amplifiers in unity gain with their outputs tied, A with an NMOS input for the upper part of the range and B with a PMOS input for the lower part, so the source and sink drains never collapse and share no charge onto `out` on each pulse. A 1 pF MIM on the dummy absorbs the charge of each edge. Note that the amplifiers can supply about ±200 µA only near mid-rail, so while one switch stays on for many cycles (during pull-in) the dummy drifts from `out` by up to 0.2 V. It returns within a few cycles of lock.

`preset` high ties `out` to `vmid` through a transmission gate and pulls both output cascode gates to their rails, so `up` and `dn` can not move `out`. The filter then settles towards `vmid` with a time constant near 0.2 µs, set by the `vmid` divider in `bias`.

The regular `pfet_01v8` has a threshold near 1 V at these lengths, so the current sources, cascodes and amplifier PMOS are `pfet_01v8_lvt`. The steering switches are regular devices at 0.15 µm.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | inout | supply, ground |
| up, upb | in | source steering, `up` high into `out` |
| dn, dnb | in | sink steering, `dn` high from `out` |
| ib_cp | inout | reference current, sunk by `bias` |
| preset | in | high ties `out` to `vmid` and stops the pump |
| vmid | inout | preset level |
| out | inout | pump output, `vctrl` |

## Sizes

| Device | Size | Reason |
|---|---|---|
| MS1 / MR1 | pfet lvt 400/0.5 / 40/0.5 | 10:1, moderate inversion for headroom |
| MS2 / MR2 | pfet lvt 600/0.7 / 60/0.7 | cascode, longer channel for output resistance |
| RP | res_high_po 1 × 40 | 0.27 V on the source device, best flatness at the top |
| MS4 / MR6 | nfet 80/0.5 / 8/0.5 | 10:1 |
| MS3 / MR5 | nfet 120/0.7 / 12/0.7 | cascode |
| RN | res_high_po 1 × 22 | 0.15 V on the sink device |
| MW1 to MW4 | 20/0.15 each | equal gate area, about 45 mV on |
| MA5, MB5 | tails of 100 µA each | dummy buffer drive |

## Results

Schematic, DC sweep of `out` with `up` or `dn` held on and `ib_cp` from `bias` at the same corner. Compliance is 0.35 V to `vdd` − 0.41 V. Mismatch is (source − sink) over their mean. These first-cut decks are not part of CI.

| Corner | Source at 0.35 V, vmid, top (µA) | Sink at 0.35 V, vmid, top (µA) | Mismatch at 0.35 V, vmid, top |
|---|---|---|---|
| tt, top 1.39 V | 207.0, 206.4, 202.8 | 207.3, 208.2, 208.3 | −0.2%, −0.8%, −2.7% |
| ss, top 1.30 V | 167.9, 167.5, 164.3 | 168.6, 169.7, 169.8 | −0.4%, −1.3%, −3.3% |
| ff, top 1.48 V | 260.2, 259.4, 254.8 | 258.8, 259.8, 259.9 | +0.5%, −0.1%, −2.0% |

Every current stays within 2% of its value at `vmid`. The pump with its bias draws about 0.44 mA at tt.

With the detector at tt and `ref` and `fb` in phase at 125 MHz, the net charge into `vctrl` over cycles 6 to 10 after start was 0.19 fC a cycle at `vctrl` = 0.35 V, 2.2 fC at 0.9 V and 3.8 fC at 1.39 V, which a phase offset of 1, 10 and 18 ps respectively nulls. At `vmid` the same run gave 1.7 fC a cycle at ss (10 ps) and 11.7 fC at ff (45 ps, measured over cycles 16 to 20), so the fast corner uses most of the 65 ps that the plan allows the static phase error, and its cause has not been found yet. The ripple on `vctrl` at 0.9 V was 23 mV peak to peak, with 2.6 mV at 125 MHz, with only the 0.2 pF MIM of C2 and no varactors.

Not simulated here: mismatch, the crossings of the corners, noise, and the pull-in transient of the dummy buffer.
