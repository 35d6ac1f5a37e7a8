# Clock load and speed at ss

At ss (1.71 V, 125 °C) the output stage does not divide at 4.0 GHz. With the real clkbuf, ck swings only from 0.15 to 1.52 V, because outdiv puts about 37 µm of gate on ck (the three TSPC flip-flops, the pass NAND and the retiming gates) against clkbuf's 4/8 µm output stage, which was sized for 30 fF. The low TSPC output then stops near 0.6 V, and the retiming flip-flop never toggles. The same load lowers ck's duty to 47.4% at tt, while ckb, with 13 µm of gate, stays near 51%.

A local clock driver (each local clock the inverse of the opposite input, N 3.5 and P 10 µm) was tried in a scratch copy. It restored a full swing at ss, but the TSPC toggle then divided by 3 and the counter by 5, and it doubled outdiv's current. It is not in the schematic. The fix is a two-stage taper at clkbuf's outputs (4/8 µm, then 8/16 µm on `ck` and 4/8 µm on `ckb`), which gives a full swing at ss without touching clkbuf's input side. With it the ÷1 and ÷2 paths divided at ss, and two further faults showed, each with its own note: the ÷3 retiming missed its setup time at ss (outstage-div3-setup), and with the sharper clock both TSPC dividers miscounted at ff (outstage-tspc-charge-sharing). The miscount of the local-driver trial was probably the same charge-sharing fault. The taper raises the feedback path's clkbuf current from 0.82 to 1.28 mA at tt.
