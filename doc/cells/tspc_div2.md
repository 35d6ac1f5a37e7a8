# tspc_div2

tspc_div2 is a positive-edge TSPC toggle flip-flop. While `ck` is low the first stage writes the inverse of the state node `z` on `x` and the second stage precharges `y`. On the rising edge `y` evaluates and `z` takes the inverse of its old value, so `q` runs at half the `ck` frequency. `rstb` low opens the first stage's foot and pulls `x` and `z` high, so after one `ck` edge `q` is low and `qb` high. `x`, `y` and `z` are dynamic and hold for half an input period. Four instances run in `fbdiv` from 2.0 GHz down to 250 MHz.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ck | in | clock, rising edge |
| rstb | in | reset, active low |
| q | out | half frequency, low in reset |
| qb | out | complement of q |

Every stack device is 0.42 µm N and 0.84 µm P at 0.15 µm, the reset pull-ups are 0.42 µm, and the two output inverters are 0.7 µm N and 1.05 µm P.

## Simulated here

Scratch schematic-equivalent runs, driven through 50 Ω and an inverter pair with 25 ps edges and loaded by another stage, 40 input cycles counted. The cell divided by 2 at ss from 0.05 GHz (the lowest input tried) to 4.0 GHz (the highest input tried). The netlisted cell divides correctly inside `fbdiv` at every corner (see the fbdiv page).

## Hold of the dynamic nodes

The last instance of `fbdiv` runs from 250 MHz to 125 MHz, so each dynamic node floats for 2 ns, far longer than in the earlier stages. While `ck` is high and `z` has just gone low, `x` floats low and only the off PMOS devices M2 and M5 (1.26 µm together) leak it up against the off 0.42 µm M3. Once `x` rises past the NMOS threshold, M7 discharges `y` and `z` flips early. `y` floats in the same half-cycle, low or high, and `z` floats through the whole low half of `ck`.

This was checked with a scratch deck of the third and fourth stages of `fbdiv` (clocked at 500 MHz through 1 kΩ with 50 ps edges, 3 fF on `f16`, and the detector's `ref` input with 5 fF on `fb`), on the netlisted schematic with its junction areas, 12 output cycles a run. The drift is the largest change of a node over a float window, taken from 0.3 ns after the edge that starts it.

| Condition | Float time | Runs | Output | Clock to `fb` (ps) | Drift of `x` low | Drift of `y` | Drift of `z` |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V, 125 °C | 2 ns | nominal and 10 mismatch seeds | 12 of 12 edges in every run | 235 to 273 | +4 to +8 mV | 16 mV | 20 mV |
| ss, 1.71 V, 125 °C | 10, 20, 40 ns | nominal | correct | 250 to 253 | +39, +79, +155 mV | up to 88 mV | up to 42 mV |
| ff, 1.71 V, 125 °C | 2 ns | nominal and 10 mismatch seeds | 12 of 12 edges in every run | 155 to 177 | +118 to +162 mV | up to 81 mV | up to 43 mV |
| ff, 1.71 V, 125 °C | 10 ns | nominal | correct | 164 to 166 | +594 mV | 309 mV | 157 mV |
| ff, 1.71 V, 125 °C | 20 ns | nominal | extra edges, fails | | | | |

The drift of `z` at ss is mostly clock coupling through M11, and is about as large at 27 °C. In normal operation the stage holds with a wide margin at ss and 125 °C. The fast and hot case (ff transistors at 1.71 V and 125 °C, a crossing that the sign-off corners do not cover) leaks about twenty times faster, and the stage there fails between five and ten times the real float time. Note that this margin assumes the oscillator runs, since `fbdiv` is never clocked below 3.5 GHz at its input. The cell is unchanged.
