# Start-up bench: tank noise run hangs with the divider out of reset

## What failed

Once the start runs released `rstb` with `en`, so that `fbdiv` divides during the start, the `.noise` run that sizes the tank noise was first given `rstb` high as well. At tt its operating point did not finish. The first two operating point options ended on the varactor overflow as before, and the third (`noopiter gminsteps=0`) ran for more than 13 CPU-minutes before the run was stopped by hand.

## Cause

With `rstb` high and no clock, the TSPC stages of `fbdiv` hold dynamic nodes that no DC path defines, so the operating point has no single answer and source stepping wanders. In reset every stage is pulled to a known level.

## Fix

The noise run holds `rstb` low. The divider's state does not reach the tank's noise, and the same deck with `rstb` low solved in 3 s. The start runs still begin from the operating point with `rstb` low and release it with `en`.
