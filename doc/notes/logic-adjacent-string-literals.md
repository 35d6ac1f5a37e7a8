# Testbench format string split over two lines

After `stage_rstb` was added to the logic testbench's report of unknown outputs, its format string grew past the line length and was written as two string literals side by side, as C allows. Icarus Verilog refused the testbench with "syntax error" and "Syntax error in task arguments" at that call, and no case ran.

## Cause

SystemVerilog has no concatenation of adjacent string literals, and Icarus Verilog 13 reads the second literal as a stray argument.

## Fix

The format string is one literal on its own line, with the arguments on the lines after it. A long message that can't fit that way must be built with a concatenation in braces.
