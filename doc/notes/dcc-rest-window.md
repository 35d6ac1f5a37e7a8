# Corrector: low-pass still recovering in the rest window at ss

With the first sizes of the corrector (a 0.1 pF low-pass capacitor and a 37 kΩ delay resistor on `active`), the duty benches found the rest at ss 1.5 points high in every mode: 51.5%, 51.5% and 51.5% in divide by 1, 2 and 3 at nominal ss, and 50.8 to 52.6% over ten mismatch samples (`signoff sim` of the `outdiv` bench, schematic), where tt read 50.3 to 51.2%.

Cause: the low-pass follows `y` at all times, so it droops towards 0 V while the stage is held in reset. At ss its time constant is about 3.7 ns, and in the rest runs it was still 35 mV below the mean of `y` 9 ns after the stage started, when the OTA had already joined `trim`. The drift that the secant search drove to zero therefore held a part that came from the filter's recovery, not from the duty, and the search settled on a trim that put the duty high by about that part.

Fix: the low-pass capacitor is 5 by 5 µm (about 50 fF), which brings its time constant to about 1.3 ns at tt, and the delay resistor is 55 kΩ, so `run` rises 6.5, 9.2 and 13.5 ns after `active` at ff, tt and ss, four or more time constants of the filter. The rest runs last 26 ns and read the drift and the duty from 18.5 ns, after `run` has risen at every corner. At nominal ss the rest then read 50.0%, 49.8% and 49.7% with a 22 ns run and a window from 13 ns, and the longer window keeps the filter's recovery out at ss, where `run` rises at 17.75 ns.
