# Clock buffers at slow and cold: no clock from the tank

## What failed

At the slow and cold crossing (ss transistors, res and cap high, 1.71 V, -40 °C) the loop bench (`benches/loop.py`, schematic, no mismatch) stopped before closing the loop. The band search chose code 0100 and preset `vctrl` to 0.777 V for 3.9999 GHz, but the open-loop probe saw no rising edge on `fb` within 30 ns, and the bench exited with `measure tfirst ... out of interval`. No lock error, frequency error or power was measured, so the lock rows of the specification are not met at this crossing.

The oscillator bench (`benches/vco.py`) passed at this crossing because it measures the tank and not the clock buffers that load it.

## What was seen

The probe deck of that run was repeated with the clock and divider nodes saved (30 ns).

| Node, 5 to 30 ns | Level |
|---|---|
| `tp`, `tn` | 0.17 to 0.96 V, 4.0 GHz |
| `ckfb`, `ckout` | held at 0 V |
| `ckfbb` | held at 1.71 V |
| fbdiv outputs, `fb`, `odiv` | held at 0 V |

The tank runs with 0.39 V a side, and both clkbuf instances hold their outputs. A second extra run drove clkbuf alone with tank-like sines (common mode 0.57 V, 50 Ω source, 30 fF on each output, 20 ns) and looked for `ck` to toggle.

| Peak a side | ss corner (125 °C) | slow and cold | fast, passives high |
|---|---|---|---|
| 0.30 V | no | no | toggles |
| 0.40 V | no | no | toggles |
| 0.45 V | no | no | not run |
| 0.50 V | toggles | no | toggles |
| 0.60 V | toggles | no | not run |
| 0.70 V | not run | toggles | not run |

## Likely cause

Two effects meet at this crossing. The beta multiplier's current falls with a high resistor corner and low temperature (an extra bias run with the outputs held as in the bias cell page gave 30.7 µA on `ib_vco`, against 44.3 µA at the ss corner), so the tank current falls to 1.86 mA and the swing to about 0.36 to 0.39 V a side. At the same time the clkbuf input stage needs more swing when cold. Its self-biased input inverters must overcome the two cross-coupled pairs that tie the sides together, and at ss and -40 °C that takes 0.6 to 0.7 V a side, against the 0.5 V design point of the clkbuf page. The cross-coupled pairs then hold the last state, so neither the feedback divider nor the output stage gets a clock.

The margin is small at the ss corner too, where clkbuf needs 0.45 to 0.5 V a side and the oscillator bench reports 0.46 V a side (0.93 V differential peak) at code 1000. The loop still locks there.

## Not done

The cells were not changed. The loop was not rerun with a larger tank current or weaker cross-coupled pairs. Mismatch was not run.
