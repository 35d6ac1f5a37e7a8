# Start-up bench: feedback divider runs before its clock

## What was seen

With `rstb` released together with `en`, `f16` rises for the first time about 1 ns after `rstb` and then toggles at about 240 MHz, while `ckfb` has not yet crossed half the supply once. At tt and fast and hot `ckfb` rests at 0.86 to 0.88 V before the tank swings, and its first full edge comes about 25 ns after `en`. Fast and hot at code 1111, `f16` then divided `ckfb` by 15 and 17 in turn until 51 ns after `en` before it divided by exactly 16. These come from the start runs of the start-up bench on the schematic (`signoff sim signoff/pll.toml startup --corner tt`, and `--corner ff --at vdd=1.71 --at temp=125`).

## Cause

Not found. The output of the feedback `clkbuf` sits near its switching point while the tank is still, and the first divider stage may run on its own with its clock at that level. Neither cell belongs to this work, and their internal nodes were not probed.

## What the bench does

The bench first judges `f16` against `ckfb` edge by edge and takes `divider_time_ns` from the first period after which every period holds exactly 16 edges of `ckfb`. A count of `f16` is therefore valid only from then, which lies well inside the start step at every corner run. The band search must not count before its first window, which follows the 1.0 µs start step.
