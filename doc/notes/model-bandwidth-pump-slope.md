# Loop bandwidth above 6 MHz at ff

The model bench (`signoff sim signoff/pll.toml model --corner X`, schematic netlists of the work tree, model figures) gave 8.56 MHz at ff against the 2 to 6 MHz of the specification, with 58.6° of margin. tt and ss met both rows (5.44 MHz and 65.5°, 3.89 MHz and 68.2°). An earlier run, before the oscillator's latest changes, also missed at tt (8.48 MHz, with 128.8 MHz/V at lock against 87.5 MHz/V now).

## Cause

The detector and pump bench prints no charge slope yet, so the model bench takes the slope at the null from the bench's held runs near the null at `vmid`. That slope was 412.8 µA at tt, 313.4 µA at ss and 548.9 µA at ff, about twice the pump's own current (206, 168 and 260 µA at `vmid` in the pump's page). This is the design review's finding 12. The loop bandwidth grows about as fast as that slope. The filter is close to the plan's (R 18.42 kΩ, C1 13.32 pF and C2 0.497 pF at ff), and the oscillator's gain at lock at ff is 116.0 MHz/V.

With the pump's own current in place of the slope, the sampled linear form of the same fits gives 3.85 MHz and 64.1° at ff, 2.67 MHz at tt and 2.08 MHz at ss. The slow corner would then sit just above the 2 MHz floor, because its gain at lock (71.1 MHz/V) is below the plan's 80 MHz/V.

## Fix

The fix lies in the detector and pump, whose steering is being made so that the slope stays within ±15% of the pump current from -60 to +60 ps. The model bench reads the new `slope_null_ua`, `slope_minus60_ua` and `slope_plus60_ua` figures as soon as the pump bench prints them. The model and its bench are unchanged by this miss, and the row stays listed as unmet until a run of the model bench meets it at every corner.

## Status

The pump bench now prints the three slope figures, and the model bench reads them instead of the fallback. In the model bench runs after the detector and pump were mended (`signoff sim signoff/pll.toml model --corner X --out build/model/X_final`, schematic netlists, model figures), the slope at the null read 220.1, 180.2 and 274.7 µA at tt, ss and ff, and the bandwidth 4.35, 3.54 and 4.54 MHz, with 63.0°, 65.3° and 61.1° of margin. Both rows are met at every corner.
