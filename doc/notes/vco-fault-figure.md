# Reversed varactors gave no figure at ss

With the planted fault `varactor_reversed` applied, the oscillator bench stopped at ss because no bank code reached 4.0 GHz inside the control window. The reversed varactors leave each code only about 20 MHz of pull, and the codes no longer overlap. A bench that stops gives no figure, so sign-off counted the row as an error at ss and did not count the fault as caught, although tt read -96 MHz/V.

The locking gain is now read where the loop would rest when 4.0 GHz is out of reach: at the control voltage of the nearest code whose frequency comes closest to 4.0 GHz, which is an edge of the window. The bench says so in its output. With the fault, a run of the oscillator bench on a patched copy read -96.3, 7.4 and -89.2 MHz/V at tt, ss and ff, which fails the row at every corner by its figure. A healthy design still takes the gain at the crossing of 4.0 GHz.
