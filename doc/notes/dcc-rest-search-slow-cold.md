# Corrector: rest search lost in divide by 1 slow and cold

With the corrector's bias as a long PMOS, the `outdiv` bench gave no divide-by-1 duty slow and cold (ss transistors, 1.71 V, -40 °C). Its six rest runs drifted by -1824, -1728, +1924, +1812, -1984 and -1933 mV/µs at trim 0.855, 0.805, 0.100, 0.471, 1.610 and 1.015 V, and the last run held the output high (`signoff sim` of the `outdiv` bench on the schematic, commit 37164f8).

Cause: slow and cold the trim legs move the divide-by-1 duty steeply, so the OTA sits at its current limit a few millivolts away from the rest, and the drift is nearly the same at every trim on one side. A secant through two such drifts lands anywhere between the rails, and the search kept jumping across the rest without closing on it.

Fix: while two drifts differ by under a fifth, the search doubles its step in the drift's direction. Once it holds runs of both signs it takes the secant between the closest run on each side, and halves that bracket instead where the secant lands within a tenth of its width of either end. The search may take up to ten runs. Slow and cold divide by 1 then rested at trim 0.627 V after eight runs, with 51.22% duty and 7 mV/µs of drift left, and divide by 2 and 3 read 50.36% and 49.99% (`signoff sim` of the `outdiv` bench on the schematic). A test drives the search against a stand-in drift that saturates 20 mV either side of its rest.
