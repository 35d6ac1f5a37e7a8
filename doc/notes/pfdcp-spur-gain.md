# Pump bench: spur taken at a fixed oscillator gain

## What failed

The pump bench turned the 125 MHz ripple on `vctrl` into a sideband at a fixed 150 MHz/V at each of its three control levels. That is the upper limit of the project's row on the gain at lock, but the gain away from the locking point is not held by that row. The oscillator's gain near the varactor's steepest point reaches 161 MHz/V at one crossing (note "Oscillator at fast transistors with high passives: locking gain over 150 MHz/V"), so a fixed figure neither bounds the spur at every level nor gives the spur that the loop would see.

## Cause

Benches share no results, and the pump bench had no oscillator measurement of its own.

## Fix

The nominal run of the pump bench now runs the oscillator bench in its fit form, builds the tuning lines of the 16 codes as the model does, and at each control level takes the slope of the code whose line passes nearest 4.0 GHz there, which is the code the loop would lock on at that level. It prints these gains (`gain_mhz_per_v_low`, `_mid`, `_high`) and the spur at each. At tt the gains read 104.3, 117.0 and 101.9 MHz/V at 0.35 V, `vdd`/2 and `vdd` − 0.41 V, and the worst spur moved from −56.5 to −58.7 dBc (`signoff sim signoff/pll.toml pfdcp --corner tt --samples 0`, schematic). The oscillator bench adds about 160 CPU-seconds to each nominal run. Mismatch samples still run no spur run.
