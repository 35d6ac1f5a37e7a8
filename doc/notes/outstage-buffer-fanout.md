# outbuf: four stages too slow for divide-by-1 at ss

The four-stage `outbuf` (about 2.5 times fan-out a stage, PMOS about 2.2 times the NMOS) lost 11 points of divide-by-1 duty between `o` and `y` at tt once the output legs drove it, and at ss its first stage reached only 0.17 to 1.58 V, which the second stage turned into no pulse at all. Retuning each stage's PMOS for equal rising and falling delays at ss balanced the chain at ss (48.9% at `y`), but a change of 1 µm in the first stage's PMOS then moved the ss duty by 18 points, so the chain had no margin.

`outbuf` now has six stages with a fan-out of about 1.9 and PMOS about three times their NMOS. Every node reaches its rails at ss, and a change of 0.5 µm in the first stage's PMOS moves the duty by 3 to 6 points.

Since then outbuf has become four stages, for power (notes "Output stage: outbuf shrinks the pulse at ss under its wiring" and "Output stage: power in divide by 1").
