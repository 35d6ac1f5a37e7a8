# Icarus Verilog traps met by the loop model

These cost time while the model was written for Icarus Verilog 13 with `-g2012`.

- `table` and `ref` are keywords, so neither can name a variable or a port. The model's reference input is `reference`.
- A `case` on a `string` compiles, but `vvp` stops with "%cmp/u operand width mismatch" and the branches read the wrong values. The parameter reader uses an `if` chain of string comparisons instead.
- `$error` from a failed immediate assertion prints "ERROR:" and leaves the exit status at 0. The runner therefore fails on any error, warning or assertion line in the log, and `$fatal` is kept for what must stop the run.
- An automatic variable that a `fork ... join_none` block reads after its task returns is shared between calls. In a short trial of two scheduled calls, the first one read the second one's generation and fired although it had been withdrawn. Each scheduled divider edge now travels as the value of its own nonblocking assignment with a delay, and only the newest value fires.
- A real delay such as `#(0.0123456)` with a 1 ns/1 fs timescale is rounded to the femtosecond, which is what the divider's edge placement relies on.
- A value given to a variable in its declaration at time zero raises no event, so an `always @(band)` block never sees it. The first check for unknown inputs therefore missed a `band` that a testbench declared as 8 and later drove to x. The model now also marks each input as known on its tick.
- A task or function argument can't be an unpacked array ("sorry: Subroutine ports with unpacked dimensions are not yet supported"). The pump's source and sink shares are one two-row array, indexed by side.
