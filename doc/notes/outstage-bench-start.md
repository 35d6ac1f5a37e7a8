# Short first cycle with the real clkbuf

With the real clkbuf the ÷1 window at tt read a first period of 226 ps instead of 250 ps, and at ss and ff fewer than two cycles were found. Three things added up. The tank sines started at their peak, so clkbuf's AC coupling started charged 0.7 V away from its operating point, its clock did not run for the first 1.6 ns and its duty drifted from 74% to 51% over the next 4 ns. The ÷1 output therefore only started at 5.15 ns, inside the window. Its first pulse was also clipped at `y`, because the ÷1 gate latch was fed by a weak `en1` NOR and `gate` crept up across several clock phases and crossed during a high phase.

The bench now starts both sines at their common mode, releases reset at 2 ns and opens the ÷1 window at 5 ns, and `en1` and the gate latch are sized to settle within one low phase.
