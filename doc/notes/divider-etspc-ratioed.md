# etspc_div2: ratioed extended-TSPC toggle

The cell is a three-stage extended-TSPC toggle: a ratioed first stage (M1 on z against M2 on ck), a ratioed second stage (M5 on ck against M6 on s1) and a clocked third stage. Four sizings were tried. The first three failed, and the fourth is the cell.

| Try | Sizes (W in µm, first stage P/N, second stage P/N, third stage, output P/N) | Failing case | Cause |
|---|---|---|---|
| 1 | 0.6/2 over a 3 µm reset foot, 1/2, 2, 1.5/1 (the defaults of its scratch deck) | 5.0 GHz at ss with sharp clock edges, and division by 3 or 4 at 4 GHz once the ratio devices were made stronger | not analysed in detail at the time |
| 2 | 0.84/1.5 over a 2 µm reset foot, 0.6/1.5, 1.5, 1.5/1 | 5.0 GHz at ss: division by 3 with 60 ps edges, irregular with 28 ps edges | M5 charged s2 to only 0.95 V in the 100 ps low phase, so the next rising edge discharged z only partly |
| 3 | as 2, with 1/2.5 in the second stage | 5.25 GHz at ss with 60 ps edges, and 5.5 GHz behind clkbuf with 0.9 V peak sines | still a slow precharge, so z fell late and q rose to only 1.41 V in its short high time |
| 4 | as 2, with 1.26/3 in the second stage and a 2/1.4 output inverter | none from 0.25 to 5.5 GHz at ss with 20 to 60 ps edges | |

Widening M1 with its pull-down (1.26 over 2 and a 3 µm foot) made tries 2 and 3 fail at more cases at ss, tt and ff, and narrowing M5 to 0.42 µm did not help. The cause of the first was not examined. The ratio levels of try 4 were checked by operating points of each fight at tt, ss, ff and the two skews. Both low levels stay far below an NMOS threshold (s1 at most 0.26 V, s2 at most 0.10 V). The transient runs with 20 ps and 60 ps edges both pass at every corner, and the edge rate moved only the delays.

The reset foot is placed under M2 rather than in the third stage, so the discharge of z, which sets the delay from ck to q, keeps a stack of two.
