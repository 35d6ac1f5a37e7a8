# Layout: devices with one gate contact sit off their gate

The kit's MOS generator centres a device on its outline, not on its gate. With `topc 0` or `botc 0` the outline loses one poly contact, so the gate lands off the placed centre by about half that contact's reach (0.18 µm for the pfet, 0.155 µm for the nfet). In the first outbuf drawing the single-finger stage 1 devices (XM1, XM2) and XM4 moved towards their missing contact, and Magic's rules reported li spacing (li.3) between XM1's gate contact and the `a` strap.

The script now places those three devices off their gate centre by that amount, so every gate contact lines up with its strap.
