# Loop: clk_out stopped for 30 ns slow and cold with trim at half the supply

After outbuf's NMOS trim legs grew from 2.5 to 3.5 µm, the loop bench's transistor run at ss, 1.71 V and -40 °C counted 0 0 0 22 32 32 32 32 full-swing `clk_out` rises in the feedback periods of its power window and gave no power (`signoff sim` of the `loop` bench at ss and -40 °C on commit fc4f889, schematic). The run started `trim` at half the supply, where `rstb` leaves it.

Cause: slow and cold, divide by 1 rests near 0.6 V of trim, and half the supply is far enough above it that the output's low phase no longer reaches the rail through outbuf. With the wider legs the duty at half the supply moved further from half, and the corrector needed about 30 ns to bring `clk_out` back to full swing. With 2.5 µm legs the same start gave 62% duty, which still swung fully. At ss and 125 °C, the held-trim runs of `make dcc-range` with the 3.5 µm legs showed divide by 1 stopping outright 0.3 V either side of 0.8 V (commit fc4f889; runs/dcc_range.md now holds the 2.5 µm legs). The corrector still turns the right way while the output is stopped, since a stopped `y` sits at the rail that its trim points to.

Fix: the legs went back to 2.5 µm (note "Corrector: divide-by-1 trim range short upward at ff"). The same run on those legs, with the count's bounds moved off the feedback edges, counted 32 in every period from half the supply. The bench also changed, because the transistor run starts in lock, long after the logic released the output stage, so it now starts `trim` at the corrector's divide-by-1 rest, as the duty benches do. The loop bench finds that rest with the `outdiv` bench's own rest search on the run's cells and prints it as `trim_start_v`. The start from half the supply is what the make targets `settling` and `stage-start` record.
