# Output stage: lean retimers miss the counter's slow edge at ss

With transmission gates of 1 to 3 µm and inverters of 2.5/1 µm in the divide-by-2 and divide-by-3 retimers, scratch runs of the `outdiv` bench's deck at ss with 1.5 times the estimate gave no divide-by-3 output. The counter's slow edge (the TSPC third stage rising after the second stage discharges) reached the retimer's master 170 ps after the clock, the master closed with its node near 0.6 V, and the copy's master, which reads the retimer's master through two inverters half a cycle later, rose only to 0.5 to 1.1 V. Reading the counter output through the master gate without its buffer inverter made it worse: the gate shared the master node's charge with the dynamic TSPC output, which rose to 0.5 V while it should have stayed low.

Lagging the retimer clocks by two inverters fixed the retimer's master but moved the copy's window past the data. Shrinking the counters with the larger retimers, or the retimers with the larger counters, each failed at ss or at slow and cold.

Cause: the retimer's master has the time between the counter's slow edge and the next rise of `kr`, about 80 ps at ss, and the copy's path through the retimer's master, two inverters and its own master must settle within the following half cycle. Both need strong inverters and gates, and the counter needs its strong third stage.

Fix: retimer inverters 6/2.4 µm, master gates 5/2 µm, slave gates 4.5/1.5 µm, the counter buffer kept, and each group's retimer clocked from the same gate and enable as its counter, so that the retimer's clock load switches only in its own mode. The divide-by-3 TSPC third stage has a weak series NMOS (2.5 µm against an 8 µm PMOS), because a strong one let the output dip while the second stage discharged and the counter lost a count slow and cold.
