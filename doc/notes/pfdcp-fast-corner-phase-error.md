# Static phase error at the fast corner

The first pump characterisation gave 11.7 fC a cycle at `vmid` and ff with the clocks in phase, which it read as a 45 ps error. The detector and pump bench (`benches/pfdcp.py`, schematic, `vctrl` held by a source) finds the offset that nulls the charge instead. At ff the feedback lags by 22.2, 23.7 and 27.2 ps at 0.35 V, `vmid` and 1.48 V, within the 100 ps of the specification and the 65 ps of the plan's budget. The 45 ps came from a straight-line scale of the charge at zero offset, which does not hold near zero offset (see below).

## What was seen

The net charge is not a straight line in the offset near zero. At ff and `vmid` it is 21.1 fC a cycle at zero offset, 3.1 fC at 20 ps and -9.2 fC at 40 ps, a slope of about 0.9 fC/ps against the 0.26 fC/ps (260 µA) that the pump current gives beyond 45 ps. At tt the same region is about twice the pump current. Extrapolating from the straight part gives about 2 fC at zero offset, so about 19 fC is an excess that only appears with short pulses.

In that region each pump pulse is short and triangular. At ff near the null, `dn` peaks at 1.73 V and is above `vdd`/2 for about 100 ps. The sink drain node `kd` rests at 0.91 V, 40 mV below `vctrl`. It falls to 0.67 V as `dn` rises and to 0.54 V as `dn` falls, and then returns over about 100 ps from the dummy node, which moves by 15 mV. The source drain `sd` moves by less than 0.1 V.

## Cause

The steering pairs cross near mid-rail. The NMOS switches MW3 and MW4 have their sources on `kd`, near `vctrl`, so around each crossing of `dn` and `dnb` both are nearly off and the sink drains `kd` instead of `out` or the dummy. The charge drawn from `kd` while `dn` is high is made up after the pulse from the dummy, not from `out`, so `out` loses less than the sink current times the pulse width. The shorter the pulse, the larger the share, which is why the error is largest at ff, where the reset pulse is shortest (about 100 ps). The gate charge of the 20 µm switches coupled onto `out` may add to it, which these runs did not separate.

## Fix tried, not adopted

Skewing the detector's output drivers so that `dn` and `dnb` cross high and `up` and `upb` cross low (MD12 and MD14 at 0.7 µm, MU11 and MU13 at 1.5 µm) cut the dip on `kd` at zero offset from 0.49 V to 0.33 V. The charge at zero offset fell from 21.1 fC to 16.6 fC and the null at `vmid` moved from about 24 ps to 20 ps (ff, one run at each offset). That is a small gain, and the drivers would need checking at tt and ss and under mismatch, so the cells are unchanged. The remaining error is well inside the budget.

A fix at the root would hold `kd` and `sd` through the crossings, with make-before-break gate levels for each pair or a wider reset pulse at ff, and would be judged by the same bench at every corner.
