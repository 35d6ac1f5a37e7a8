# Duty benches: schematic runs stop at the wiring estimate's scale

A `signoff sim` run of the outdiv bench at ss with seven mismatch samples, on commit 53b5cd3, stopped in every run before its first rest run with `TypeError: estimate_lines() got an unexpected keyword argument 'scale'`, so no row was measured.

Cause: the duty deck asks `sawyer/wiring.py` for its estimate at a scale, and the outstage bench reads the largest wiring of each class of the floorplan's estimate (`largest_wiring` returning the classes `group`, `between` and `trunk`). That is the interface that `sawyer/wiring.py` takes on with the floorplan's estimate, and the copy in this work tree still has the earlier one, with `node` and `clock` values.

Fix: none in the benches, which keep the new interface. Every schematic run of the duty benches, the outstage bench's wiring figures and the wiring sweep wait for `sawyer/wiring.py` to take it on. The runs recorded after commit 546c495 ran in scratch copies whose `estimate_lines` took the scale as a factor on the present estimate.
