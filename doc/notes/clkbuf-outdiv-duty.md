# Output stage duty behind the new clkbuf

## What was seen

The output stage bench at tt (`signoff sim signoff/pll.toml outdiv --corner tt --samples 0 -j 1`, schematic, 0.7 V sines on a 0.7 V common mode) read 58.96% in divide-by-1, 48.75% in divide-by-2 and 47.84% in divide-by-3 with the new clkbuf, and clkbuf drew 2.44 mA. The same bench deck with the first-cut clkbuf put back in its cells file read 53.64%, 49.26% and 48.92%, with 1.74 mA.

## Cause

A 12 ns copy of the deck with `ck` and `ckb` saved gave:

| clkbuf | `ck` duty | `ck` rise / fall, 10 to 90% | divide-by-1 duty at the load |
|---|---|---|---|
| first cut | 49.16% | 50.4 / 35.8 ps | 53.64% |
| new | 51.04% | 55.7 / 45.5 ps | 58.96% |
| new, `ck` driver PMOS 21 µm in place of 25 µm | 50.15% | 60.5 / 44.6 ps | 56.06% |
| new, third stage 1.5 times wider | 51.09% | 50.0 / 39.4 ps | 58.77% |

The divide-by-1 path adds about 4.5 points of its own to `ck` and moves about three points for each point of `ck`, while faster `ck` edges hardly change it. The new `ck` sits 1.9 points higher than the first cut's in this bench, which the path turns into 5.3 points.

## What was done

Nothing in clkbuf. Its `ck` duty stays within 47.5 to 51.8% over tt, ss, ff and slow and cold (the cell page), inside the ±3 points that the plan gives it, and centring it on this bench alone would move the other corners. The divide-by-1 path's own skew and its gain on `ck` belong to the output stage (design review findings 17 and 18).
