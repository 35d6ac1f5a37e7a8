# Layout: spacing around the MIM capacitors

The generator's MIM capacitor carries its bottom plate's via3 strip on its right, on met4. In dcc, with the integrators 15.8 µm apart, that strip came 0.355 µm from the next capacitor's top plate, under the 0.4 µm that met4.5b requires next to metal wider than 3 µm. The integrators now stand 15.85 µm apart, and the low-pass capacitor moved right for the same reason. It now has its own via to vss.

The via stacks that bring the top plates down to met2 had met3 pads 0.75 µm from the lower capacitors' plates, under the 1.34 µm of capm.11. Those stacks now sit 1.6 µm above the plates. Where a plate only nearly met its neighbour's met3 (met3.2, met3.3d), a met3 bridge or a wider gap now joins or separates them.
