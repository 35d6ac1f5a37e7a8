# Behavioural loop drifted from its preset

The first behavioural loop at tt ran away from its preset: the feedback edge moved from 195 ps late to 980 ps early over 150 ns and `vctrl` climbed to 1.6 V, although the oscillator search had found the exact control voltage for 4.0 GHz.

The behavioural bias raised `vmid` through 10 kΩ into 2 pF only after `en` rose at 100 ps, and the behavioural oscillator's frequency follows `vctrl - vmid`. `vmid` was still charging (20 ns time constant) in both the oscillator search and the loop, at different times, so the preset was wrong by tens of MHz. A second fault hid behind it: the detector's data input was an undriven node, because the `d_pullup` instance named its model where its output belongs, so neither flip-flop ever set.

The loop and oscillator decks now hold `en` high from the operating point, so every bias settles before time zero, and the pull-up drives the data node. The loop then locked to 4.5 ps and 26 ppm in 1000 ns.
