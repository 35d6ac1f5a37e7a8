# Layout: gate stubs near the rails

A gate stub of a multi-finger device starts at the gate strap on the far side of the device, 0.145 µm past its mcon. With the tap and rail centre 1.1 µm beyond the tallest finger of the row, that stub on outbuf's five-finger output PMOS came within 0.135 µm of the vdd rail, and both DRC decks reported met1 spacing (met1.2).

The tap and rail centre now lie 1.2 µm beyond the tallest finger of each row.
