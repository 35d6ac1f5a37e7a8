# Corrector: divide-by-1 trim range short upward at ff

With NMOS trim legs of 2.5 µm in series with 2.5 µm in `outbuf`'s first stage, holding `trim` at 1.7 V in divide by 1 gave 57.48% at ff, 1.89 V and -40 °C (`make dcc-range CORNER=ff`, schematic). That is 0.5 points short of the 8 points above half that the plan's corrector needs to reach, and it left 2.4 sigma of the uncorrected divide-by-1 spread (3.1 points) above the rest. The same legs gave 38.1 to 69.5% at tt, and 40.5% at 0.2 V at ff, so only the upward side at ff was short.

Cause: at ff the main inverter of the first stage is strong against its trim legs, so the legs move its edges least. The upward side is set by the NMOS legs, which are on while `trim` is high, and at 2.5 µm they were half the PMOS legs' 5 µm in a stage whose P/N ratio is 2.5.

Fix: NMOS legs of 3.5 µm each. In scratch runs of the same range deck with held trim, divide by 1 then reached 60.0% at 1.7 V and 40.6% at 0.2 V at ff and -40 °C, and 38.1 to 76.0% at tt. The slope at tt near the rest rose from 53 to 66 points a volt, so the corrector's divide-by-1 loop gain rises by about a quarter. Its low-pass pole stays above twice the crossover. The range record on the present cell is in runs/dcc_range.md, and the settling runs in runs/dcc_settling.md show how the loop settles.
