# Loop swaps at tt

The loop was first closed on the behavioural blocks of `behav/blocks.spice`, and the blocks were then
swapped for their transistor cells one group at a time with `benches/loop.py` (environment variable
`LOOP_BEHAVIOURAL` names the blocks left behavioural). Each run starts from the band and preset
`vctrl` that the bench finds itself, with the reference 200 ps early, and runs 1000 ns. Figures are
over the last 16 reference cycles, from schematic netlists at tt (1.8 V, 27 °C). Power counts only
the transistor blocks, since the behavioural blocks draw no supply current.

| Run | Transistor blocks | Lock error (ps) | Frequency error (ppm) | Power (mW) | Accepted steps | CPU (s) |
|---|---|---|---|---|---|---|
| swap 0 | none | 4.5 | 25.5 | 0.1 | 545,834 | 32 |
| swap 1 | loopfilter | 5.4 | 25.8 | 0.1 | 545,558 | 27 |
| swap 4 | bias, pfd, chargepump, loopfilter | 23.2 | 5.7 | 1.2 | 542,999 | 188 |
| swap 5 | as swap 4, with both clkbuf and fbdiv | 17.6 | 6.5 | 4.7 | 282,839 | 181 |
| swap 6 | as swap 5, with outdiv and outbuf in divide-by-1 | 17.4 | 5.3 | 9.1 | 205,752 | 204 |
| swap 7 | every block (the whole transistor loop) | 12.9 | 1.5 | 14.8 | 205,760 | 465 |
