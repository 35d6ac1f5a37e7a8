# Oscillator at fast transistors with high passives: locking gain low

## What failed

With ff transistors and res and cap high (1.89 V, -40 °C) the oscillator bench (`benches/vco.py`, schematic, with the bias and clkbuf cells) gave a locking gain of 64.9 MHz/V at code 0010 and 1.133 V, below the 80 MHz/V of the project's own row in `signoff/pll.toml` (the plan's tuning budget). The specification's rows held: 3.513 to 4.204 GHz over the codes, with at least 56.1 MHz of overlap.

## What was seen

| Figure | ff corner | ff, passives high |
|---|---|---|
| `ib_vco`, bias alone, outputs held | 43.1 µA | 28.7 µA |
| supply at code 1000 | 2.87 mA | 1.97 mA |
| differential swing at code 1000 | 1.08 V | 0.67 V |
| steepest point above `vmid`, codes 0000, 1000, 1111 | -0.07, -0.20, -0.21 V | -0.17, -0.17, -0.16 V |
| gain at `vmid`, codes 0000, 1000, 1111 | 163.0, 137.6, 119.5 MHz/V | 152.5, 131.8, 116.3 MHz/V |
| locking code, `vctrl`, gain | 1100, 0.911 V, 129.7 MHz/V | 0010, 1.133 V, 64.9 MHz/V |

The bias figures come from an extra transient run of the bias cell alone, with `ib_vco` held at `vdd` - 0.7 V as in the bias cell page. The rest are the bench's own figures, the ff column from the sign-off run that was in progress beside these runs.

Code 0010 runs at about 4.020 GHz at `vmid` (0.945 V). Its profile falls 13.5 MHz from 0.872 V to 0.959 V, 10.5 MHz from 0.959 V to 1.045 V, 7.0 MHz from 1.045 V to 1.132 V and only 1.6 MHz from 1.306 V to 1.393 V.

## Likely cause

The gain at `vmid` is within the row. The code nearest 4.0 GHz at `vmid` lies about half a bank step above it, so the loop must raise `vctrl` 0.19 V above `vmid` to reach 4.0 GHz. At ff and -40 °C the varactor's step sits 0.17 V below `vmid`, so that part of the curve is already its flat upper side. The high resistor corner lowers the bias current by a third and the swing with it, which keeps the step narrow, so the slope falls off quickly away from it.

## Not done

The cell was not changed. No run separated the resistor corner from the capacitor corner. The loop bench was not run at this crossing, so whether the loop's bandwidth and margin hold with this gain is not known.
