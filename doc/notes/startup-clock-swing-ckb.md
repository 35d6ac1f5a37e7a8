# Start-up at ss: ckoutb short of full swing with the re-styled output stage

The first clean-clone CI run with the re-styled output stage stopped in the start-up bench at ss. At code 1000 `ckoutb`, clkbuf's complementary output into the output stage, swung between 0.105 and 1.529 V at the end of the 900 ns run, 10 mV short of the 90% of the 1.71 V supply that the bench needs, so the start never counted as settled. `ckout` swung 0.03 to 1.608 V.

Cause: clkbuf's `ckb` driver (17/7 µm) was sized for the earlier stage, which put about 38 µm of gate on `ck` and 14 µm on `ckb`. The re-styled stage loads both alike, with its first spine inverter and 50 fF of estimated wiring each (about 67 fF, which the start-up bench measures from the charge that the stage draws in reset), so the `ckb` side had the weaker driver on the same load.

Fix: the `ckb` driver equals the `ck` driver, 25/10 µm. In `signoff sim` runs of the schematic at ss the start-up bench then settled in 115 ns, the oscillator rows read as before (clock margin 10.14, 3.67 slow and cold), and the divide-by-1 duty fast and hot fell from 55.03% to 53.42%, since both spine phases now leave clkbuf with the same edges.
