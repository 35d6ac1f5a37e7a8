# Logic

The logic starts the loop, chooses the oscillator's bank code, watches the lock and holds the registers through which you control the PLL. It is synthesisable SystemVerilog in `rtl/`, one block a file, with `sawyer_logic` at the top. It runs on its own clock, the reference divided by two (62.5 MHz from a 125 MHz reference), and brings that clock out on `clock` so that your register port can run on it. It drives `en`, `band[3:0]`, `preset`, `m1` to `m3`, `load`, `rstb` and `stage_rstb` of the `pll` and reads its `f16` output and the reference.

| File | Block |
|---|---|
| `rtl/sawyer_logic.sv` | top: logic clock, reset synchronisers, counters, bank code register |
| `rtl/sequencer.sv` | start-up sequencer |
| `rtl/band_search.sv` | band search |
| `rtl/lock_detector.sv` | lock and loss-of-lock detection |
| `rtl/registers.sv` | register block, mode and `load` to the output stage |
| `rtl/gray_counter.sv` | free-running Gray counter |
| `rtl/gray_sync.sv` | two-flop synchroniser of a Gray count, and its conversion to binary |
| `rtl/reset_sync.sv` | reset synchroniser, asserted at once and released on the second clock edge |

## Counts

Two 16-bit counters run freely, one on `f16` (250 MHz in lock) in its own clock domain and one on the reference in the reference's domain. Each keeps its value in Gray code in a register, so exactly one bit moves on each edge. The logic clock reads both through two flip-flops and converts them back to binary. Every window of the band search and of the lock detector is the difference of two readings of these counts, so windows follow each other with no count lost and no counter is ever cleared after reset. On target, `f16` counts four times a logic cycle, so a window of 64 logic cycles counts 256 and one of 128 cycles counts 512. One count of a 128-cycle window is the target over 512, 7.8 MHz of oscillator frequency at a 125 MHz reference.

## Start-up

Writing `enable` starts the sequence below. The times are for a 125 MHz reference and scale with its period.

| State | `state` | What happens | Logic cycles | Time |
|---|---|---|---|---|
| off | 0 | `en` low, `preset` high, `rstb` and `stage_rstb` low | | |
| start | 1 | `en` high, `preset` holds `vctrl` at `vmid`, code 1000, `stage_rstb` low. `rstb` rises after 16 cycles. `f16` must count at least 32 in cycles 32 to 63 | 64 | 1.02 µs |
| search | 2 | band search, with `preset` on and `stage_rstb` low | 498 | 7.97 µs |
| acquire | 3 | `preset` released and `stage_rstb` raised in the same cycle, the loop pulls in, the lock detector waits | 256 | 4.10 µs |
| track | 4 | lock detector armed, `locked` after four lock windows held | 4096 | 65.5 µs |
| error | 5 | `cal_error` set, code held at the end code, `preset` kept on and `stage_rstb` kept low | | |

`rstb` holds the feedback divider in reset, so the sequencer can't watch `f16` before it releases `rstb`. It releases `rstb` 256 ns after `en`, over twice the oscillator's slowest start on transistors (107 ns at ss in the start-up bench), and then checks that `f16` counts. If it does not, `rstb` goes low again and the start step begins again.

`stage_rstb` holds the output stage (`outdiv` and `dcc`) in reset. It is low from `enable` until the search ends, again from every `recalibrate` until the search ends, and in the error state, and it rises in the cycle in which `preset` is released. It is therefore high exactly in the acquire and track states. `f16` keeps counting throughout, because `stage_rstb` does not reach `fbdiv`. `clk_out` starts near its final frequency about 9 µs after `enable` and never carries the oscillator's sweep through the bank codes. With the override set there is no search, and `stage_rstb` rises at the end of the start step. A loss of lock and a change of the override code in the acquire or track state leave `stage_rstb` high.

The output stage takes its mode as a level while `stage_rstb` is low, because `outdiv`'s mode latches are open in reset. The logic issues no `load` then, so a mode written at any time before the stage is released is the one that it starts in.

From `en` to the release of `preset` takes 564 logic cycles (9.02 µs). The oscillator's mean over 16 feedback periods then comes within 100 ppm of 32 times the reference and stays there. The logic testbench's cold starts give the lock time of each placement in the results below. `locked` asserts about 78.7 µs after `en`, which is set by the lock windows.

## Band search

The search counts `f16` with `preset` holding `vctrl` at `vmid`. A higher code tunes lower, so a count above the target keeps the bit under test.

1. Code 1000 is counted over 64 cycles. A count above 256 keeps bit 3, otherwise it is cleared, and bit 2 is set.
2. Bits 2 and 1 are decided in the same way.
3. Bit 0 is decided on a count over 128 cycles against 512. The crossing then lies between this code and the next higher code (count above 512) or the next lower code (count at or below 512).
4. That neighbour is counted over 128 cycles, and the search ends on whichever of the two codes counted nearer 512. A tie keeps the code of step 3.

Each window opens 10 cycles after the code changes. The bank output is registered and the counts arrive two cycles late, so the first counted edge comes at least 112 ns after `band` moves.

When bit 0 ends high on code 1111 there is no neighbour, and the search ends there without the fourth window. The end codes are otherwise counted like any other, since code 0000 is always counted as the neighbour of 0001 when the target lies above 0001.

## Calibration error

The search sets `cal_error` when it ends on code 1111 with a count more than 3 above 512, or on code 0000 with a count more than 3 below 512. The sequencer then keeps `preset` on and holds the code. Three counts (23.4 MHz at 125 MHz) is below the least pull of an end code from `vmid` to its compliance end in the model's fits (35.5 MHz from code 1111 at ss), so every reference that no code can reach is flagged. Because the pull of the end codes is larger at some corners (up to 88 MHz from code 0000 at ff), a reference that lies between three counts and that corner's pull is flagged although the loop could have reached it.

The counters are 16 bits wide, so no window wraps for references down to 1 MHz. This is worked out here and was not simulated. At 1 MHz a 64-cycle window lasts 128 µs and counts under 35000 at any code. A reference that slow drives the search to code 1111, which runs at 3.88 GHz or less at `vmid` in every corner's fit, so its 128-cycle window counts under 62100.

## Lock detection

The lock detector follows the difference between the `f16` count and twice the reference count, which stays constant while the loop holds lock. It samples this difference every logic cycle once the sequencer reaches its track state.

- `locked` asserts once the difference has stayed within one count of its value at the start for four lock windows of 1024 cycles (65.5 µs).
- A move of two counts or more sets the sticky `lock_lost`, drops `locked`, and the hold starts again from the new value.

One count is 4 ns of phase at 250 MHz. A loop slipping at 200 ppm moves by two counts in 40 µs, which is inside the four lock windows, so such a loop never reads `locked`. A slower slip of under about 120 ppm can read `locked` before `lock_lost` sets. Leaving `track` (on disable, recalibrate or a code change) clears `locked` and leaves `lock_lost` as it is.

## Registers

The register port is synchronous to `clock`. A write takes effect on the rising edge of `clock` on which `write_enable` is high. `read_data` is registered and gives the register at `address` one cycle after the address is presented.

| Address | Register | Access |
|---|---|---|
| 0 | control | read and write |
| 1 | bank | read and write |
| 2 | status | read, `lock_lost` write 1 to clear |
| 3 | code | read |

| Register | Bit | Field | Reset | Function |
|---|---|---|---|---|
| control | 0 | enable | 0 | starts the PLL, and clearing it stops the oscillator and resets the feedback divider and the output stage |
| control | 1 | recalibrate | 0 | writing 1 searches again from the start step with the feedback divider left running and the output stage in reset, and it reads 0 |
| control | 3:2 | mode | 01 | 01 divide by 1, 10 divide by 2, 11 divide by 3, 00 no output |
| control | 4 | override | 0 | drives the bank code from the bank register and skips the search |
| bank | 3:0 | override code | 1000 | code used while override is set |
| status | 0 | locked | 0 | the loop holds lock |
| status | 1 | lock_lost | 0 | sticky, set on a move of two counts in the track state |
| status | 2 | cal_done | 0 | the band search has ended |
| status | 3 | cal_error | 0 | no code can reach the reference |
| status | 6:4 | state | 000 | sequencer state, as in the start-up table |
| code | 3:0 | selected code | 1000 | the code on `band` |

A write that changes the mode drives `m1` to `m3` at once. While `stage_rstb` is high, `load` rises for one cycle, one cycle later. While `stage_rstb` is low, no `load` is issued and the stage takes the mode as a level. `stage_rstb` has no status bit, since it is high exactly in states 3 and 4 of the `state` field. A loss of lock in the same cycle as a write that clears `lock_lost` leaves it set. The override code is not used during a search or after a calibration error. A change of the code on `band` in the acquire or track state starts the acquire step again.

## Ports

| Port | Direction | Function |
|---|---|---|
| reference | in | reference clock |
| reset_n | in | asynchronous reset, active low, released in each clock domain by a reset synchroniser |
| f16 | in | oscillator divided by 16, from `fbdiv` |
| address[1:0] | in | register address |
| write_enable | in | register write |
| write_data[7:0] | in | register write data |
| read_data[7:0] | out | register read data, registered |
| clock | out | logic clock, the reference divided by two |
| en | out | enables the bias, the oscillator and the detector |
| preset | out | holds `vctrl` at `vmid` and stops the pump |
| band[3:0] | out | bank code |
| m1, m2, m3 | out | one-hot mode to the output stage |
| load | out | mode strobe to the output stage, one logic cycle |
| rstb | out | resets the feedback divider, active low |
| stage_rstb | out | resets the output stage (`outdiv` and `dcc`), active low, high while `preset` is released |

Every output is a flip-flop output. The logic does not use the `pll`'s `fb` output.

## Testbenches

`benches/logic.py` is the logic bench of `signoff/pll.toml`. It compiles the logic with the loop model (`model/pll_model.sv`) and the testbench `benches/logic/logic_tb.sv`, and runs each case as its own Icarus run on the model's committed parameter file of a corner (`model/params/CORNER.par`). The testbench checks each case itself and prints a line for every check. The bench counts every failed check and every error line of the model as a failure, and prints:

| Figure | Meaning | Row |
|---|---|---|
| failures | failed checks and model errors over every case and the reset test | `logic_bench`, at most 0 |
| cal_error_flagged | 1 when the case at tt with a reference too slow for every code raised `cal_error`, held code 1111 and kept `preset` on | `logic_calibration_failure`, at least 1 |
| unknown_outputs | output bits unknown at any time after reset in the reset test | `logic_reset`, at most 0 |

The testbench instances the model with a 1 ns tick in place of its own 0.1 ns, which takes about a third of the CPU time. In a cold start at tt with the committed fit the lock time was the same to the nanosecond with either tick (10.432 µs), and the feedback edges of a 20 µs run of the model's own testbench (a 200 ps step from the preset at code 0111) agreed within 25 fs. The coarser tick lets the pump's fall towards a rail lag by up to a tick, so `vctrl` overshoots the supply by some 50 mV while the pump drives it to the rail after a release of the preset.

A case reaches lock when the oscillator's mean over the last 16 feedback periods has stayed within 100 ppm of 32 times the model's reference for 1 µs. The lock time runs from `en` to the end of the last 16-period window outside that band. A case is placed by moving the reference, so that 32 times it falls where the case needs it in that corner's band table at `vmid`. A count in the table below is one count of a 128-cycle window, the target over 512.

| Case | Corners | Reference | Checks |
|---|---|---|---|
| step_0.1, step_0.5, step_0.9 | tt, ss, ff | 32 times it at 0.1, 0.5 and 0.9 of the step between the two codes around 4.0 GHz | nearer code (either at 0.5), lock within 15 µs, `preset` released, mode taken |
| boundary_above, boundary_below | tt, ss, ff | 5% of a step above and below the code nearest 4.0 GHz | that code, lock within 15 µs |
| slow_outside, fast_outside | tt, ss, ff | beyond code 1111 or 0000 by its pull plus half a count, and by at least 4.5 counts | `cal_error`, end code held and `preset` on for 128 cycles |
| slow_inside, fast_inside | tt | 2.5 counts beyond code 1111 or 0000 at `vmid` | no error, lock on the end code |
| reference_28mhz | tt | 28 MHz | `cal_error` on code 1111 |
| slip_200ppm, slip_4000ppm | tt | 125 MHz, the logic's reference 200 ppm fast or 4000 ppm slow from the start | `lock_lost` set, `locked` never high |
| lock | tt | 125 MHz | `locked`, a mode write in lock, a 4000 ppm slip, `lock_lost` sticky and cleared |
| recalibrate | tt | at 0.3 of the step, moved to 0.7 after lock | search again with `f16` counting and the output stage in reset, divide by 2 written during the search and taken with no `load`, the other code, lock again |
| override | tt | 125 MHz, override code nearer 4.0 GHz | no search, that code with `stage_rstb` high, lock, then the other code written while tracking, the acquire step again with `stage_rstb` kept high and lock |
| restart | tt | 125 MHz | one write of enable and divide by 3, `rstb` and `stage_rstb` low at the start, divide by 3 taken in reset with no `load`, disable and enable with divide by 3 kept |

Throughout every case the testbench also checks that no output is unknown, that `load` rises only with `stage_rstb` high and the oscillator running and at least one cycle after the mode last moved, and that the mode never moves while `load` is high. A stand-in for the output stage takes the mode as a level while `stage_rstb` is low and on `load` while its clock runs.

Every case also checks the output stage's reset, and the bench counts each of these checks that a case does not print as a failure:

| Check | What it checks |
|---|---|
| stage_sequence | in every logic cycle, `stage_rstb` is high exactly in the acquire and track states and is the inverse of `preset`, and at the end of the case no cycle broke this |
| stage_edges | the rises and falls of `stage_rstb` over the case: one rise for a cold start, the slips, the lock case and the override, none for a calibration error, two rises and one fall for the recalibration and the restart |
| f16_in_stage_reset | at every rise of `stage_rstb`, and at a calibration error, `f16` rose at least three times a logic cycle over the cycles with `stage_rstb` low and `rstb` high |

The slip and lock cases also check that `stage_rstb` stays high after `lock_lost` sets, and the calibration error cases that it stays low for the 128 cycles in which the end code is held.

The slips are made by giving the logic its own reference, apart from the one that the model's detector sees. The loop stays locked to the model's reference, which it follows, and the logic's reference runs 200 or 4000 ppm away from it, so from the logic's side the oscillator slips against its reference by that much and the loop does not follow.

The reset test (`benches/logic/reset_tb.sv`) runs the logic alone, with the register port unknown during reset and `f16` at exactly twice the reference while `en` and `rstb` are high. It checks the outputs' reset values (`stage_rstb` low with `rstb`), runs through a start and a search into the track state, resets the logic again away from any clock edge, and counts the output bits that were unknown at any time after the first reset.

`sawyer/coldstart.py` gives the model bench its lock time. `lock_times(parameter_file, folder)` runs the five cold-start placements above on one parameter file and returns each lock time in µs and the worst. A placement whose oscillator never stays within the band reads infinity.

### Tests

`python3 -m pytest tests/test_logic.py tests/test_logic_bench.py tests/test_logic_rtl.py tests/test_coldstart.py` checks the parameter reader against a written table and garbled ones, the placements and calibration references against figures worked by hand for a table of codes 40 MHz apart, the log reader on good and garbled logs, the bench script's sum of failures, its choice of the calibration case and its count of a case that prints no check of the output stage's reset, on made-up logs, the synthesis by yosys (`read_slang`, `synth`, no latch, and a latch that must fail the check), the reset test and a copy of the logic whose bank register has no reset (four unknown bits), the search's nearer code and lock time around the model on that table, and the harness's lock times, its worst of two in either order, a placement that never locks and a run that stops early.

### Planted fault

`tests/faults/logic_search_keeps_code_above.patch` makes the search end on the last code that counted above the target, without counting the neighbour, as in the design review's first finding. The whole logic bench on a patched copy of the work tree, with the committed fits (`python3 benches/logic.py --out build/logic/faultrun`), read `failures` = 17 in 13 cases, against 0 on the product: the cold starts at step_0.1, step_0.9 and above the boundary at every corner, below the boundary at ss and ff, and fast_inside and recalibrate at tt. Each ended a code away from the nearer one, except fast_inside, which ended on code 0000 but judged it on the count of code 0001 and flagged a calibration error, so it never released the output stage and failed `stage_edges` and printed no `f16_in_stage_reset`.

`tests/faults/logic_reset_band_unreset.patch` takes the reset off the bank code register. It is applied by the reset test's own test, and the whole bench on a patched copy read `unknown_outputs` = 4 (the four bits of `band`) and `failures` = 2 (both checks of the reset values).

## Results

The figures below come from the loop model with its committed fits at tt, ss and ff (`model/params`), in `signoff sim signoff/pll.toml logic --corner tt -j 1`, whose runs are in `build/signoff/pll.sim.logic`. Icarus took 79 CPU-seconds.

| Figure | Value | Row |
|---|---|---|
| failures | 0 | `logic_bench`, met |
| cal_error_flagged | 1 | `logic_calibration_failure`, met |
| unknown_outputs | 0 | `logic_reset`, met |

Lock time from `en`, µs, with the reference placed as in the cases above:

| Placement | tt | ss | ff |
|---|---|---|---|
| step_0.1 | 9.93 | 10.22 | 10.43 |
| step_0.5 | 10.14 | 10.85 | 9.84 |
| step_0.9 | 9.82 | 10.62 | 10.02 |
| boundary_above | 10.39 | 10.58 | 10.28 |
| boundary_below | 9.85 | 10.64 | 10.19 |

Every cold start ended on the nearer code, or on either code at step_0.5. The search flagged every outside case at every corner and the 28 MHz reference, and locked the inside cases at tt on the end codes (8.61 and 8.97 µs). Both slips set `lock_lost` with `locked` never high and the output stage left running, the lock case asserted `locked` (78.7 µs after `en` in an earlier run of that case on the same tt fit, with a probe of the logic's states), and the restart, override and recalibrate cases passed every check. In every case `f16` rose at least 3.8 times a logic cycle while `stage_rstb` was low (17 times at 28 MHz), and `stage_rstb` followed the sequence in every cycle.
