# clkbuf: first-stage attempts

## Complementary self-biased amplifier
A Bazes-type stage (NMOS and PMOS pairs with both tails driven from the bias branch) was tried first. At the tank's common mode of 0.6 to 0.8 V it starves: four devices are stacked across 1.8 V, and the PMOS side with 0.15 µm or LVT devices leaves about 8 µA (standard devices) or 38 µA (LVT, 0.35 µm PMOS) in the whole stage, so its output never left the bottom of the range. It was dropped.

## Cross-fed mirror-load pairs
Two NMOS pairs with PMOS mirror loads, inputs swapped, then inverters with a weak cross-coupled pair, gave a duty of 51.6% at tt, 47.7% at ff and no output at ss (scratch runs in build/work/divider). The mirror load rises more slowly than it falls, and at ss the stage is slew-limited at 4 GHz, so the duty follows the next inverter's threshold. Moving the inverter ratio moved the three corners together by up to 10%, so it was dropped too.

## Fix
Each side is AC coupled through 200 fF into an inverter that a res_high_po feedback biases at its own threshold, and two weak cross-coupled inverter pairs average the sides. The duty stayed between 47.9% and 49.9% at every corner with the second-harmonic common mode present (see the clkbuf page).
