# Layout: coupling between the ck and ckb tracks

The clock pair was first drawn on adjacent met2 tracks (0.16 µm apart) over the whole width of each band. The extracted outdiv had 18.7 fF between `ck` and `ckb`, out of about 54 fF of wiring on each. The two clocks move in opposite directions, so this coupling loads each edge about twice over.

The matched group now takes every other track, so the track between `ck` and `ckb` stays empty over their span. The coupling fell to 11.1 fF, and the wiring on `ck` and `ckb` to 49.2 fF and 42.9 fF (`signoff extract`, default parasitics). The channels are 0.42 µm taller for it. The outdiv page gives the figures of the present layout.
