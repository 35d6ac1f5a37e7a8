# Pump source droop at the top of the range

The first pump's PMOS source (200/0.5 source under a 200/0.5 cascode, 0.15 V across the source device) fell by 4.3% between `vmid` and `vdd` − 0.41 V at tt, and the source and sink differed by 6.6% there (7.1% at ss).

The cascode had too little voltage and too little length to hold the source device's drain still as `out` rose.

The cascodes are now 0.7 µm long and the source device 400/0.5, and RP was raised from 7.5 to 13 kΩ, which puts 0.27 V on the source device. Lowering RP instead made the droop worse. The largest mismatch over the range is now 3.3% (ss, top).
