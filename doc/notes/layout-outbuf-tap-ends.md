# Layout: tap strip ends

The tap strips under the rails first ran within 0.1 µm of their contact strips at each end, and the n-tap started 0.15 µm inside the n-well's edge. Magic's rules reported tap overlap of the tap contact (licon.7, at least 0.12 µm in one direction) at both ends of both strips and n-well overlap of the n-tap (diff/tap.10, 0.18 µm).

Each tap strip now starts 0.2 µm inside the cell and its contacts 0.15 µm further in.
