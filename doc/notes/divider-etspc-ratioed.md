# etspc_div2: ratioed extended-TSPC toggle

A three-stage extended-TSPC toggle was tried for the 4.0 GHz stage: a ratioed first stage (PMOS on the output, NMOS on ck), a precharged second stage without a clocked foot and a clocked third stage. With its first sizing it divided up to 5.0 GHz at ss with a weak bench driver, but failed at 5.0 GHz once the clock edges were made sharper, and with stronger ratio devices it divided by 3 or 4 at 4 GHz. The ratioed stages put three gate delays in the low half of the clock and one in the high half, and the ratio margins move with the clock edge rate.

The cell was built instead as a positive-edge TSPC toggle with wider devices, which divides correctly to 5.25 GHz at ss. The specification's extended-TSPC first stage is therefore not yet met by topology, and that is listed as an open item for the integrator.
