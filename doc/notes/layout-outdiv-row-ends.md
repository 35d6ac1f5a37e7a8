# Layout: n-well at the ends of a row

The vdd tap strip of each row first ran to the row's ends, where the n-well stopped at the same edge. Magic reported diff/tap.10 (n-well overlap of N-tap under 0.18 µm) at both ends of every row. The n-well now reaches 0.2 µm past each end of the row.
