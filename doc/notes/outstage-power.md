# Output stage: power in divide by 1

The re-styled stage put the loop's transistor run at 51.2 mW at tt against the specification's 36 mW (`signoff sim` of the loop bench, schematic with the wiring estimate). In the `outdiv` bench at tt in divide by 1, outdiv drew 13.9 mA, outbuf 5.1 mA and clkbuf 2.9 mA, where the stage before the re-style drew 0.3, 3.7 and 2.5 mA but did not count with its wiring. An estimate of the charge on each net of the outdiv schematic (gate and junction widths, the wiring estimate and the swing seen in the waveforms) put about 70% of outdiv's current in the spine and its local clock inverters. The largest nets were `ck_3` and `ckb_3`, which carry the last spine stage, the cross-coupled aligner, the counters' clock inverters and the dummy that balances them, and then `cks`, `ckbs`, `kr` and `krb`. The counters themselves add only about 0.2 mA when their mode runs.

Attempts, each run on the `outdiv` bench's deck in scratch runs (nominal devices, 5 fF a node, 50 fF a clock), judged at ss and slow and cold first:

1. Every device of outdiv scaled by 0.5 or by 0.65. Divide by 2 and 3 stopped counting at ss, and the stage still drew 7.6 mA.
2. Leaner spines. The last two stages at 30/11 µm with a 10/4 µm aligner drew 10.6 mA at tt and counted at tt and ss, but with the gating of attempt 3 added divide by 3 read 34.1% at slow and cold. Four stages of 8/3 to 30/11 µm read 42.8% in divide by 3 at ss. Three stages of 10/4 to 30/11 µm lost divide by 1 (27.6%) and divide by 3 at ss. A two-stage spine with the aligner at its input latched and gave no clock.
3. Counter clocks stopped while their mode is not selected (a NAND of `ck_3` with the mode latch or `hold`), then each group scaled alone by 0.7 to 0.8: the last two spine stages, the counters' clock drivers, the retiming clock drivers, the TSPC devices, the retimers and the aligner. The gating saved 1.8 mA in divide by 1 with the divide-by-1 duty unchanged. Every scaled group except the aligner and the retimers lost divide by 3 at slow and cold, and those two saved under 0.6 mA. The gating was then dropped, because its NAND delayed the counters' clock against `en3` so that the first count after a mode change came late (note "Output stage: first divide-by-3 pulse lost after a mode change at ss").
4. outbuf as four stages in place of six (note "Output stage: outbuf shrinks the pulse at ss under its wiring"), which kept every mode's duty within about a point at the five conditions and drew 2.5 mA in place of 5.1 mA. This one is kept.

Cause: the divide-by-3 counter and its retimer have no timing margin left at ss and slow and cold with 5 fF on every node (the retimer's master passes its data about 20 ps before its clock closes it), and the spine and local clocks that give them their edges are what the current pays for. The four 50 fF clock nets alone take about 1.4 mA at 4 GHz.

Result: the loop's power is still over its limit and stays on `signoff/pending` with its best figure. Meeting it needs a leaner divide-by-3 path, for instance counters whose outputs settle in well under a cycle at ss, so that the spine and local clocks can shrink.

With the four-stage outbuf the loop's transistor run read 46.96 mW at tt, and 47.33 mW once clkbuf's `ckb` driver was made equal to its `ck` driver (`signoff sim` of the loop bench, schematic with the estimate).
