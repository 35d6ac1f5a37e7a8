# TSPC divider parked with its output high

The first ÷2 and ÷3 flip-flops took their output from the TSPC third stage with the stopped state at output high. In ÷1 mode the output merge then saw a dip to 0.7 V on every clock edge. A TSPC third stage that must hold high while its precharged node discharges conducts through both NMOS until that node falls.

The logic was inverted so that each divider parks with its third-stage output low, where the precharged node never discharges. The ÷2 toggle has a NOR first stage with `en2_b`, and the ÷3 counter is parked by holding its second flip-flop high.
