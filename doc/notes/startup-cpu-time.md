# Start-up bench: first runs far over their CPU time

## What failed

The first start-up deck ramped the supply over 100 ns, raised `en` at 200 ns and ran the whole `pll` top level to 700 ns, with the tank noise as a seeded piecewise-linear current across `tp` and `tn`, one sample every 5 ps from `en` on. At tt it had not finished after 10 minutes. A shortened copy that stopped at 300 ns took 850 CPU seconds for 89,604 accepted steps, 896 steps a nanosecond from `en` on, already before the oscillator started.

A second deck gave the noise as 48 sine tones and held the time step to 10 ps for the whole run. It took 463 CPU seconds for 300 ns, and 71 of them went to the first 60 ns, in which only the supply ramp moved.

## Cause

Every corner of a piecewise-linear source is a breakpoint. ngspice shortens the step after each breakpoint and lets it grow again over several steps, so a corner every 5 ps gave four or five steps in each 5 ps. The largest step is one number for the whole run, so the quiet supply ramp before `en` was taken at the 10 ps that the start of the oscillator needs. The output divider, held in reset, still cost a full model evaluation of its 158 devices at every Newton iteration. A scratch run to 40 ns after `en` at tt took 108 s with the output stage and 54 s without it, with the same steps.

In a later tree, whose oscillator cell has 24 varactors, those varactors took about 40% of each evaluation (21.7 s against 13.4 s for the same 20 ns with its varactors replaced by fixed capacitors).

## Fix

- The tank noise is a set of 48 seeded sine tones with the density of the `.noise` run. Sine sources set no breakpoints.
- The supply ramp runs on its own with `en` low and a loose step (the power-up run), and the start run begins from the operating point at full supply. The power-up run shows that `vctrl` needs 3.5 µs after the supply to reach `vmid` at tt, which no run at oscillator time steps can cover within its budget.
- The output stage is left out of the start run and its clock inputs are replaced by the charge that they draw in reset, measured at each corner.
- The step is capped at 20 ps rather than 10 ps. Over the first 60 ns after `en` at tt, caps of 10, 20 and 40 ps gave the same swing envelope to within 1% once the tank had passed 0.7 V, and the same clock start to within 0.2 ns. Once the tank swings, the truncation error sets about 74 steps a nanosecond with either of the larger caps.

With these, the bench at tt took 292 CPU seconds with a 150 ns start run (267 of them in the start run, 10,609 steps). A 150 ns start run left the bias current at ss still moving by 0.22% over its last 20 ns, against the 0.2% that the bench allows, so the start run is now 200 ns. The last runs then took 396 to 870 CPU seconds a corner (11,000 to 17,000 steps, 4.3 to 5.6 Newton iterations a step).

These times were measured on a machine shared with other design runs. A fixed 20 ns deck took 21.7 s, 33.5 s and 39.7 s of CPU at three times in the same session, so the figures are inflated by the load, by a factor that is not known. The budget of about 3 CPU-minutes a corner is not shown to hold, and the bench has not been timed on an idle machine.
