# pfd

The detector is a tri-state phase-frequency detector of two dynamic flip-flops and one reset gate. A rising `ref` sets `up` and a rising `fb` sets `dn`. When both are set, the reset clears them, so in lock both pulse for about 150 ps and the detector has no dead zone. Note that the `pll` level swaps `ref` and `fb` at this cell because the oscillator gain is negative.

Each flip-flop has a precharge node `a`, high while the clock is low and the reset is off, and an evaluate node `b` that falls on the clock edge while `a` is high (`b` low means set). The reset pulls `a` low, which returns `b` high. The reset is a single OAI gate, `rst` = not((`ub` or `db`) and `en`), and its own delay with that of the flip-flops sets the reset pulse, so no inverter chain is needed. `en` low holds `rst` high, so `up` and `dn` stay low.

Each output pair drives one side of the pump's steering switches. `up` is taken from `b` through an always-on transmission gate and one inverter, `upb` through two inverters, so the pair crosses near mid-rail with about 9 ps of skew. `dn` and `dnb` are built the same way. The pump's four switches have equal gate area, so the four outputs see the same load.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | inout | supply, ground |
| ref | in | reference clock |
| fb | in | divided oscillator clock |
| en | in | enable, active high |
| up, upb | out | complementary, `up` high sources pump current into `out` |
| dn, dnb | out | complementary, `dn` high sinks pump current from `out` |

## Sizes

| Device | Size | Reason |
|---|---|---|
| MU4, MD4 | pfet 4/0.15 | fast return of `b` sets the pulse width |
| MU5, MU6 | nfet 2/0.15 | evaluate stack |
| MR1, MR2 | pfet 4/0.15 in series | reset pull-up, the slow edge of the OAI |
| MU11 to MU14 | pfet 4, nfet 2 | drivers into about 40 fF of switch gate |

## Results

Schematic at tt, `ref` and `fb` at 125 MHz through 1 kΩ with 50 ps edges, outputs loaded by the pump (with `bias` and `loopfilter`), `vctrl` started at 0.9 V. Widths are at `vdd`/2 in the eighth cycle. These first-cut decks are not part of CI.

| Corner | In lock: up, dn (ps) | ref 200 ps ahead: up, dn (ps) | up to dnb skew (ps) |
|---|---|---|---|
| tt | 153, 157 | 341, 134 | 16 |
| ss | 195, 205 | 377, 174 | 19 |
| ff | 109, 106 | 301, 85 | 6 |

With `en` low, neither output rose above 0.3 mV over 80 ns of clocks.

Not simulated here: mismatch, leakage of the dynamic nodes at 125 °C with a slow reference, and the crossings of the corners.
