# Preset time constant fitted to the fast part of vctrl

The preset's time constant was first fitted as one exponential to `vctrl`, from both filter nodes at 0.35 V, in a transient of the bias cell, the pump in preset, the loop filter and the varactors' capacitance. With the bias cell of the time, the model bench gave 0.557, 0.736 and 0.419 µs at tt, ss and ff, with 2.8 to 3.8% rms error. On a copy of the work tree with the planted C1 fault and the bias cell's vmid amplifier (model bench at tt, schematic netlists), the same fit gave 0.36 ns with 6.3% error.

## Cause

`vctrl` moves in two parts. The preset gate charges C2 at once from `vmid`, and C1 then follows through R. Once `vmid` is held by an amplifier, almost all of the step on `vctrl` is the fast part, so the best single exponential for `vctrl` is the fast one. C1's node, which sets when the filter has settled, moves with the slow part alone. The model moves both nodes with one time constant, so with 0.36 ns it would put C1 at `vmid` at once.

## Fix

The time constant is now fitted to C1's node (`xlf.zero`), and the bench fails where either node still moves by more than 1 mV over the last microsecond of the run. On the netlists of the work tree at tt, the fit gave 0.316 µs with 0.76% rms error (`sawyer.fit.preset_fit` run alone). `vctrl` in the model now reaches `vmid` later than in the circuit, which only lengthens the model's preset.
