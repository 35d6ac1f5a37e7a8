# Logic left unknown after reset in simulation

The first run of the logic testbench reported every output unknown from 68 ns on, with `reset_n` low for the first eight reference cycles and high afterwards. Only the logic clock divider had a value.

## Cause

`reset_n` was declared with the value 0 in the testbench. A value given in a declaration produces no event at time zero, so no `negedge reset_n` occurred and no asynchronous reset ran. The logic clock divider was cleared only because its own clock, the reference, kept running while `reset_n` was low, and the divider held the logic clock low. Every other flip-flop is clocked by the logic clock or by `f16`, neither of which moved during reset, so they stayed unknown.

## Fix

Both testbenches now leave `reset_n` undeclared in value and drive it low at the start of the run, which is an edge from unknown to 0. On silicon the clear is a level and the fault does not arise. The reset testbench also applies a second reset while the logic runs, away from any clock edge, to check that the clear does not depend on a clock.
