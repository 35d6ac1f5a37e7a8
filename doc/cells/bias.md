# bias

The bias cell gives the oscillator a constant-gm current and the charge pump a current set by `vmid` and a loop filter resistor. Both outputs are NMOS drains that sink current out of a diode-connected PMOS inside the receiving block.

A beta multiplier (MN1, MN2 with K = 4 and RS, PMOS mirror MP1, MP2) runs at 10 µA, and MN3 copies six times that into `ib_vco`. The oscillator mirrors it 65 times into its core, and six units rather than five give the core the current that its start-up gain at ss needs (doc/notes/vco-core-current.md). The pump reference does not come from the beta multiplier, because a constant-gm current makes Icp·R move with the resistor corner. Instead an amplifier (MA1 to MA5) drives the low-threshold follower MF so that `vmid` stands across two loop filter resistor units in series (44 kΩ). That current (20 µA at tt) is mirrored through MP3, MP4 and MN4 to the `ib_cp` sink, which gives Icp·R = 5·`vmid` in the pump. A 1 pF MIM on the follower gate sets the amplifier's dominant pole.

`vmid` is a `res_high_po` divider of `vdd` (61 kΩ a side) decoupled by 3.6 pF of MIM. It stays on when `en` is low. Note that the divider sets a Thevenin resistance of about 30 kΩ, so a load that draws charge from `vmid` (the pump's preset gate into the 15 pF filter) settles with a time constant near 0.2 µs.

The start-up leg (MS1 to MS4) injects current from `pbias` into `nbias` while the core carries no current and turns off once `nbias` rises. `en` low pulls `pbias` to `vdd` and `nbias` and the follower gate to ground, so neither output sinks current.

Note that the regular `pfet_01v8` has a threshold near 1 V at these lengths, so every analog PMOS in this cell is `pfet_01v8_lvt`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | inout | supply |
| vss | inout | ground |
| en | in | enable, active high |
| ib_cp | inout | pump reference sink, `vmid`/(2R) |
| ib_vco | inout | oscillator current sink, six units (51 µA at tt) |
| vmid | out | `vdd`/2 reference, high impedance |

## Sizes

| Device | Size | Reason |
|---|---|---|
| MN1, MN2 | nfet 4/2, 16/2 (K = 4) | long channel for matching |
| RS | res_high_po 1 × 30 | sets the 10 µA core current |
| MN3 | nfet 24/2, 6 fingers | six units into `ib_vco` |
| MF | nfet lvt 40/0.5 | keeps its gate below `vdd` − 0.3 V at ss |
| RC1, RC2 | res_high_po 1 × 66.5 each | loop filter unit, 44 kΩ |
| MP3, MP4, MN4, MN5 | 8/2 | 20 µA mirrors |
| RV1, RV2 | res_high_po 0.5 × 90 | `vmid` divider |

## Results

Schematic, transient runs with `en` rising at 100 ns and the outputs held at `vdd` − 0.8 V (`ib_cp`) and `vdd` − 0.7 V (`ib_vco`), values at 400 ns. These first-cut decks are not part of CI, and they ran without the `.spiceinit` that signoff gives every bench (it sets `ngbehavior=hsa`). A later run with that file, loaded by the oscillator's own mirror, read `ib_vco` as 44.3 µA at ss, so the ss column below may read high.

| Corner | vmid (V) | ib_cp (µA) | ib_vco, five units then (µA) | ib_cp·R (V) | Off current |
|---|---|---|---|---|---|
| tt, 1.80 V, 27 °C | 0.900 | 20.3 | 49.1 | 0.445 | under 0.1 nA |
| ss, 1.71 V, 125 °C | 0.855 | 16.0 | 49.2 | 0.419 | under 4 nA |
| ff, 1.89 V, −40 °C | 0.945 | 25.8 | 51.5 | 0.476 | under 0.1 nA |

With six units in MN3 and the same holding voltages, a later transient run with that `.spiceinit` (scratch deck, `en` high from the start, values at 400 ns) read `ib_vco` as 51.0 µA at tt, 52.9 µA at ss, 52.3 µA at ff and 35.3 µA slow and cold (ss, res high, 1.71 V, -40 °C). The `ib_cp` column above is for the same cell, since MN3 does not touch the pump's branch.

The core started from `en` rising at all three corners. `ib_cp` reaches 90% of its value 200 ns after `en` at tt and 140 ns at ff, the time taken by the 10 µA tail to charge the 1 pF compensation capacitor. The amplifier's systematic offset puts the resistor 20 mV (tt) to 26 mV (ss) below `vmid`, which lowers Icp·R by 2 to 3%.

Not simulated here: mismatch, the crossings of the corners, supply steps, noise, and the start-up under a slow `vdd` ramp.
