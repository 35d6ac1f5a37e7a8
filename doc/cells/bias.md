# bias

The bias cell gives the oscillator a constant-gm current, gives the charge pump a current set by `vmid` and a loop filter resistor, and drives `vmid` itself. Both current outputs are NMOS drains that sink current out of a diode-connected PMOS inside the receiving block.

A beta multiplier (MN1, MN2 with K = 4 and RS, PMOS mirror MP1, MP2) runs at 10 µA, and MN3 copies six times that into `ib_vco`. The oscillator mirrors it 65 times into its core, and six units rather than five give the core the current that its start-up gain at ss needs (doc/notes/vco-core-current.md). The pump reference does not come from the beta multiplier, because a constant-gm current makes Icp·R move with the resistor corner. Instead an amplifier (MA1 to MA5) drives the low-threshold follower MF so that `vmid` stands across two loop filter resistor units in series (44 kΩ). That current (20 µA at tt) is mirrored through MP3, MP4 and MN4 to the `ib_cp` sink, which gives Icp·R = 5·`vmid` in the pump. A 1 pF MIM on the follower gate sets the amplifier's dominant pole.

## vmid

`vmid` is half the supply, taken from a `res_high_po` divider (RV3, RV4, 122 kΩ a side) at the internal node `vref`. A buffer copies `vref` onto `vmid` while `en` is high. It is stiff enough that the pump's preset gate charges the loop filter's 15 pF C1 within the start step, from an empty filter at the moment `en` rises.

The buffer is a two-stage amplifier. MB1 to MB5 form an NMOS-input stage with a 10 µA tail from `nbias`, and its output `bout` drives the PMOS MB6, which can source as much current as the filter takes. MB7 sinks a constant 20 µA, so the buffer can also pull `vmid` down by up to 20 µA. CB (0.5 pF) in series with RZ (6.6 kΩ) compensates across the output stage, and RZ moves the right-half-plane zero of CB out of the loop's band. Closed-loop, the output resistance is about 110 Ω (a 5 µA step moved `vmid` by 0.56 mV at tt).

Note that nothing but gates may load `nbias`. A low-pass filter from `nbias` to MB7's gate (68 kΩ and 0.45 pF), tried so that MB7 would turn on after the amplifier, drew as much current as the core carries while it charged and held the core at a third of its current for 100 ns after `en`.

The caps on `vref` (CV1, CV2, 1.8 pF each) go one to each rail. `vref` then follows a fast supply ramp as a divider of it, rather than lagging behind by the divider's time constant. Nothing but the amplifier's gate loads `vref`.

While `en` is low, MB8 holds `bout` at `vdd`, the tail and MB7 carry no current, and the keeper divider RV1, RV2 (61 kΩ a side) holds `vmid` at half the supply. It charges the filter through the preset gate with a time constant near 0.9 µs. The keeper and the `vref` divider draw 22 µA together at tt with `en` low.

## Start-up and enable

The start-up leg (MS1 to MS4) injects current from `pbias` into `nbias` while the core carries no current and turns off once `nbias` rises. `en` low pulls `pbias` to `vdd` and `nbias` and the follower gate to ground, so neither current output sinks current.

Note that the regular `pfet_01v8` has a threshold near 1 V at these lengths, so every analog PMOS in this cell is `pfet_01v8_lvt`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | inout | supply |
| vss | inout | ground |
| en | in | enable, active high |
| ib_cp | inout | pump reference sink, `vmid`/(2R) |
| ib_vco | inout | oscillator current sink, six units (51 µA at tt) |
| vmid | out | `vdd`/2, driven while `en` is high, held through 30 kΩ while `en` is low |

## Sizes

| Device | Size | Reason |
|---|---|---|
| MN1, MN2 | nfet 4/2, 16/2 (K = 4) | long channel for matching |
| RS | res_high_po 1 × 30 | sets the 10 µA core current |
| MN3 | nfet 24/2, 6 fingers | six units into `ib_vco` |
| MF | nfet lvt 40/0.5 | keeps its gate below `vdd` − 0.3 V at ss |
| RC1, RC2 | res_high_po 1 × 66.5 each | loop filter unit, 44 kΩ |
| MP3, MP4, MN4, MN5 | 8/2 | 20 µA mirrors |
| RV1, RV2 | res_high_po 0.5 × 90 | `vmid` keeper while `en` is low |
| RV3, RV4 | res_high_po 0.5 × 180 | `vref` divider, 7 µA |
| CV1, CV2 | MIM 30 × 30 | `vref` filter, one to each rail |
| MB5 | nfet 4/2 | 10 µA tail, one core unit |
| MB1, MB2 | nfet 4/1 | input pair |
| MB3, MB4 | pfet lvt 4/1 | mirror load |
| MB6 | pfet lvt 16/1, 4 fingers | four load units, 20 µA at the load's Vsg, so the amplifier has no systematic offset |
| MB7 | nfet 8/2, 2 fingers | 20 µA sink, two core units |
| RZ, CB | res_high_po 1 × 20, MIM 16 × 16 | compensation, 6.6 kΩ and 0.5 pF |
| MB8 | pfet 1/0.15 | turns MB6 off while `en` is low |

## Results

Schematic figures from scratch decks that are not part of CI. The operating points hold `ib_cp` at `vdd` − 0.8 V and `ib_vco` at `vdd` − 0.7 V and solve one `op` with `en` high and one with it low. The supply current is the cell's own, without the two output currents.

| Corner | vmid (V) | vref − vmid (mV) | ib_cp (µA) | ib_vco (µA) | Supply, en high (µA) | Supply, en low (µA) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 °C | 0.8999 | 0.07 | 20.5 | 51.0 | 113 | 22.3 |
| ss, 1.71 V, 125 °C | 0.8548 | 0.21 | 16.3 | 52.9 | 101 | 17.9 |
| ff, 1.89 V, −40 °C | 0.9450 | 0.05 | 25.9 | 52.3 | 131 | 27.6 |
| ss, 1.71 V, −40 °C, passives high | 0.8549 | 0.11 | 15.1 | 35.3 | | |
| ff, 1.71 V, 125 °C, passives low | 0.8544 | 0.62 | 21.5 | 77.8 | | |

The buffer adds 30 µA with `en` high, and the `vref` divider 7 µA at all times. The old `vmid` divider's 15 µA is kept as the keeper.

The preset settling that the buffer serves is given on the start-up bench's page, with the figure `startup.preset_time_ns`. A step of 5 µA into `vmid` settled without ringing with the preset's load (2 kΩ to 0.5 pF, then 22 kΩ to 15 pF) at tt, ss and ff. With 1 pF straight on `vmid`, which no operating state gives, it undershot by 9 to 20% of its first peak.

Earlier first-cut runs, before the buffer, gave `ib_cp` reaching 90% of its value 200 ns after `en` at tt and 140 ns at ff, the time taken by the 10 µA tail to charge the 1 pF compensation capacitor. The amplifier's systematic offset puts the resistor 20 mV (tt) to 26 mV (ss) below `vmid`, which lowers Icp·R by 2 to 3%. Those runs were not repeated with the buffer.

Not simulated here: mismatch, supply steps and noise. The buffer's offset under mismatch moves `vmid` and so Icp·R, and is not yet known.
