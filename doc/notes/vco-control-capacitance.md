# Oscillator bench: capacitance on vctrl read near zero at two crossings

## What failed

The oscillator bench printed `ctrl_cap_pf` as 0.0016 pF at the slow and cold crossing and -0.014 pF with fast transistors and high passives, against 0.10 to 0.32 pF at the three corners. The charge that a varactor gate takes can only grow with its voltage, so both figures were wrong.

## Cause

The bench stepped `vctrl` by 20 mV at code 1000 one level after the large move from `vdd` - 0.41 V down to `vmid`. It sampled the charge drawn through `vctrl` once a cycle, fitted a straight line to the samples of the 1.5 ns before the step and took the step's charge as the distance of the later samples from that line. A rerun of the slow and cold case at the first-cut design (schematic, code 1000) showed that the samples before the step were not on a line. The tank's swing was still settling from the large move (0.686 V differential peak 0.5 ns after the move and 0.710 V 2 ns after it), and the mean varactor charge followed it, rising by 2.3 fC in a decaying curve that was flat by the step. The fitted line kept rising, and its extrapolation over the 1 to 2.5 ns after the step took about 1.7 fC of the 1.76 fC that the step moved. At the three corners the swing settles faster and the error was smaller, but it was there as well.

## Fix

The staircase now holds `vmid` for a second level before the pulse, so the swing has settled for 2.5 ns more, and the small change is a pulse of 20 mV up and back down (levels 3, 4 and 5 of the profile codes). The charge and the voltage are still read once a cycle, but now as plain means over the last 1 ns of each of the three levels, with no extrapolation. The up edge and the down edge each give a capacitance. A drift that is linear in time adds to one what it takes from the other, so the bench prints their mean, and `sawyer.vco_measure.pulse_capacitance` refuses a figure when the two disagree by more than 25% of it or either is not positive, which is what a drift that is not linear would cause. The bench prints both edges.

Runs of the oscillator bench on the schematic with the present oscillator and clkbuf (`signoff sim signoff/pll.toml vco --samples 0`, the crossings as in doc/notes/vco-crossings.md):

| Corner or crossing | rising edge (pF) | falling edge (pF) | `ctrl_cap_pf` |
|---|---|---|---|
| tt | 0.2655 | 0.2619 | 0.264 |
| ss | 0.2006 | 0.1964 | 0.199 |
| ff | 0.3332 | 0.3236 | 0.328 |
| slow and cold | 0.2096 | 0.2097 | 0.210 |
| fast and hot at 1.71 V | 0.2779 | 0.2806 | 0.279 |
| slow, passives low | 0.1615 | 0.1619 | 0.162 |
| fast, passives high | 0.3433 | 0.3412 | 0.342 |

The two extra levels lengthen the profile codes' runs from 42.5 to 47.5 ns.
