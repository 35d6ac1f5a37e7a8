# Oscillator at slow transistors with low passives: locking gain low

## What failed

With ss transistors and res and cap low (1.71 V, 125 °C) the oscillator bench (`benches/vco.py`, schematic, with the bias and clkbuf cells) gave a locking gain of 77.6 MHz/V at code 1100 and 0.917 V, below the 80 MHz/V of the project's own row in `signoff/pll.toml` (the plan's tuning budget). The specification's rows held: 3.883 to 4.467 GHz over the codes, with at least 28.5 MHz of overlap.

## What was seen

| Figure | ss corner | ss, passives low |
|---|---|---|
| `ib_vco`, bias alone, outputs held | 44.3 µA | 68.8 µA |
| supply at code 1000 | 2.82 mA | 4.21 mA |
| differential swing at code 1000 | 0.93 V | 1.31 V |
| tank common mode at code 1000 | 0.559 V | 0.648 V |
| steepest point above `vmid`, codes 0000, 1000, 1111 | 0.43, 0.21, 0.19 V | 0.42, 0.42, 0.41 V |
| gain at `vmid`, codes 0000, 1000, 1111 | 87.7, 85.2, 81.4 MHz/V | 89.4, 81.6, 74.4 MHz/V |
| locking code, `vctrl`, gain | 0011, 0.852 V, 88.1 MHz/V | 1100, 0.917 V, 77.6 MHz/V |

The bias figures come from an extra transient run of the bias cell alone, with `ib_vco` held at `vdd` - 0.7 V as in the bias cell page. The rest are the bench's own figures, the ss column from the sign-off run that was in progress beside these runs.

## Likely cause

The constant-gm bias scales its current with the inverse square of the resistor, so the low resistor corner raises `ib_vco` by half and the tank current with it. The larger swing spreads the varactor's C-V step over a wider range of `vctrl`, which lowers its peak slope, and the higher common mode raises the wells and moves the step further above `vmid`. The note "Oscillator: corner spread of range and gain" already found the ss gain sensitive to where the chosen code crosses 4.0 GHz. With the low MIM corner the band search picks a higher code, and the gain there is below the row.

## Not done

The cell was not changed. No run separated the resistor corner from the capacitor corner. The loop bench was not run at this crossing.
