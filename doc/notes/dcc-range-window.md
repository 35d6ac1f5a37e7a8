# Trim range: divide by 3 read no count

The first `make dcc-range CORNER=tt` on the corrector gave no divide-by-3 duty at any held trim, while divide by 1 and 2 read 38.1 to 69.5% and 46.1 to 55.2% (schematic, commit 7780811).

Cause: each case ran 12 ns and read from 4 ns. After the two skipped rises, the first counted edge came at 6.24 ns, which left seven whole divide-by-3 cycles of 750 ps before the end, where the duty reader asks for eight. The same waveform read 49.75% when six cycles were allowed.

Fix: the cases run for 15 ns, which holds ten whole divide-by-3 cycles after the skipped rises at tt. Divide by 3 then read 47.5 to 53.5% at tt, 47.4 to 52.0% at ff and 48.0 to 55.8% at ss (runs/dcc_range.md).
