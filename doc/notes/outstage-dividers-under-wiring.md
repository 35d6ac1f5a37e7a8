# Output stage: TSPC counters and retimers under 5 fF of wiring

The stage that was drawn miscounted with its wiring. A sweep of the estimate on that stage at ss (`make outstage-wiring`, before the re-style) divided in every mode in none of its 10 runs: with 50 fF on the clocks divide by 3 stopped even with no wiring on the inner nodes, divide by 2 stopped from 1 fF a node and divide by 1 from 3 fF. The first re-styled counters, with NAND first stages and local clock inverters, still failed in scratch runs: at tt divide by 2 read 57% and divide by 3 gave no output, and at ss nothing counted.

Causes, each seen in the waveforms:
- A TSPC third stage whose NMOS stack (2 µm) was strong against the second stage's discharge pulled its output down to about 1.2 V at each clock edge where it should have stayed high, which disturbed the next flip-flop's input.
- Clocked-CMOS retimer masters with 2 µm stacked PMOS could not charge 5 fF and the next gate within the roughly 100 ps in which they were open, so `r2_s` swung only between 0.93 and 1.71 V.
- The merge from `r2` through a NAND, an inverter and the output leg had about 45 ps between its rising and falling delays, 9 points of divide-by-2 duty.
- The two tri-state output legs, stacked two high with the idle leg's drains on `o`, left `o` swinging only 0 to 0.86 V slow and cold.
- The 2/1 µm run-request flip-flop took about 1 ns to release `hold`, so divide by 2 started too late for its window.

Fix: second-stage discharge devices of 7.5 µm, third-stage pull-ups of 14 µm with narrow 4.5 µm NMOS, transmission-gate retimers with 12/4.5 µm inverters on their own local clock pair `kr`/`krb`, a static output NAND in place of the legs, the run request, hold and enable devices doubled, and a merge of NAND, NOR and the output NAND sized together for equal edges at `o`. Scratch runs of the final sizes with the estimate, nominal, then gave 49.8 to 50.3% in divide by 2 and 50.2 to 51.5% in divide by 3 at tt, ss and slow and cold, and 48.6 to 50.6% and 49.3 to 51.0% at ff and fast and hot.
