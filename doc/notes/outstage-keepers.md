# Keepers in the static control latches

With keepers of 0.42 by 0.5 µm and transmission gates of 0.5 µm, the load retiming flip-flops never changed state, so `hold` stayed high after reset and the output never started. The gate could not overwrite the keeper within half a clock cycle.

The keepers are now 0.42 by 1.0 µm and the gates 0.8 µm (NMOS) and 1.6 µm (PMOS), and the NOR gates that drive the ÷1 gate latch have 2.0 µm PMOS.

At ff (1.89 V, -40 °C) those sizes failed again. The slave node of the first load flip-flop rose only to 1.0 V while its gate was open, because the keeper NMOS held it down, so `hold` stayed high after the first mode change. The keepers are now 0.42 by 2.0 µm, the gates 1.0 µm (NMOS) and 2.0 µm (PMOS), the NAND PMOS 1.5 µm, and the `en1` NOR has 3.0 µm PMOS.
