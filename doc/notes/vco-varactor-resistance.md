# Oscillator: lossy varactor and a flat tuning curve

## What failed
The first oscillator used one cap_var_lvt of W=20 L=1 on each side. At tt its tuning curve rose and fell by only 30 MHz over the whole control window, and it was not monotonic.

## Cause
The kit's varactor model puts the n-well and poly resistance in series with the gate capacitance, and the well term peaks in the C-V transition. An AC run at 4 GHz gave 250 to 800 ohm in series with 20 to 166 fF for W=20 L=1, a Q near 1, so the varactor hardly loaded the tank.

## Fix
The varactor is split into ten W=3 L=0.5 devices a side, repeated as instances. Each one has a series time constant of 3 to 10 ps, and the tt tuning curve became monotonic with 100 to 130 MHz/V at vmid.

A later revision shortened the devices to W=5 L=0.3, nine a side, which keeps the area per device and cuts its well resistance to about a third. The reason is in the note on the corner spread.
