# Band table off at the ends of each code

The first band table of the loop model missed the oscillator bench's own points by up to 1.3 MHz at the 0.35 V and top levels of the codes with three levels. The slope between neighbouring points was placed at their midpoint and held constant beyond the outer midpoints, so between the outer midpoint and the outer point the curve was straight where the three points describe a parabola.

The slope now runs on linearly from the outer midpoints to the outer points and is held only beyond them. Through three points the curve is then the parabola that holds them. On an oscillator bench run at tt, every three-level code met its points within 60 Hz, the locking code's 14 points were met within 0.39 MHz, and the gain at the locking point agreed with the bench's own (125.0 against 125.1 MHz/V).
