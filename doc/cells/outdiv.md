# outdiv

outdiv divides the buffered oscillator clock by 1, 2 or 3 and drives outbuf. The ÷1 path gates ck with a latch that only moves while ck is low. The ÷2 path is a TSPC toggle and the ÷3 path a two-flip-flop TSPC counter whose output div3a is high one cycle in three. The next-state logic (the enables and the ÷3 NOR) is merged into the first stage of each TSPC flip-flop, in the extended-TSPC manner of ÷2/3 prescalers. In each first stage the clocked PMOS is the device next to the precharged node `x`, so an input that changes while ck is high cannot share the charge of the stack's inner nodes into `x`.

A TSPC output rises more slowly than it falls, so neither divider drives the output directly. Each is retimed by a master-slave flip-flop on ck, whose rising and falling outputs both follow the rising edge of ck. The ÷2 flip-flop (transmission gates and inverters) gives `r2b`, low while the divided clock is high, one gate and one inverter after ck. The ÷3 flip-flop has a clocked inverter on `div3a` as its master, so the TSPC output sees only gates and its data reaches the master without passing an inverter first. It gives `r3`, high one cycle in three, one gate and two inverters after ck, and a transmission gate open while ck is low copies `r3` half a cycle later (`r3c`) through the same gate and two inverters. The NOR of `r3` and `r3c` is low 1.5 cycles in 3. `o` is a NAND3 of the three active-low path outputs (`pass_b`, `r2b` and the ÷3 NOR). Each path has its own trim stage ahead of the NAND3 (the pass NAND, the `r2b` inverter and the ÷3 NOR), sized so that its rising and falling delays to `y` match.

A mode change is taken on `load`. Two static flip-flops on ck retime it into `hold`. While `hold` is high every enable is low, so each running path finishes its current pulse and parks with its output low, and the three mode latches follow `m1` to `m3`. One clock after `load` falls, `hold` falls and only the selected path is enabled. It starts from its parked state, so its first pulse has full width. The output therefore goes break before make, with a low gap as long as the `load` pulse.

The dividers park where their TSPC output node is low, and the retiming flip-flops follow them to a parked low output. A TSPC output that must stay high across a clock edge dips while the precharged node discharges, and a parked-high output would put that dip on `o` every cycle.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ck | in | clock from clkbuf, full swing |
| ckb | in | complement of ck |
| rstb | in | reset, active low |
| load | in | mode strobe, active high, at least four clock cycles long |
| m1 | in | divide by 1 when set |
| m2 | in | divide by 2 when set |
| m3 | in | divide by 3 when set |
| o | out | divided clock into outbuf |

## Starting up

`rstb` low sets `hold` directly, pulls every divider output low and keeps the mode latches open, so the mode is taken as a level during reset even with the clock stopped. After `rstb` rises the output starts one to two clocks after the clock runs.

A mode written with `load` while the clock is not running is never taken, because `load` is retimed by the clock. You must hold the stage in reset until the oscillator runs, with the stored mode on `m1` to `m3`, and release `rstb` then (or issue `load` with the stored mode at every start). Once the clock runs the mode is also taken as a level for as long as `load` is high, and the output stays low for that time.

## Sizes

| Part | Size (W in µm, L 0.15 µm) | Reason |
|---|---|---|
| TSPC first stage | P 2.0 each in the stack, N 0.6 | three PMOS in series for the NOR stages |
| TSPC second stage | P 1.0, N 1.5 | discharge of the precharged node |
| TSPC third stage | P 3.0, N 1.0 | drives the buffer inverter and the counter feedback only |
| Retiming flip-flops | gates N 1.0, P 2.0, inverters N 1.0, P 2.0 | settle within half a cycle at tt and ff |
| ÷3 master, clocked inverter | N 0.75, P 1.5 in each stack | light on `div3a`, whose counter loop fails with more load at ss |
| `r3` and `r3c` output inverters | N 1.0, P 2.0 | the same on both, so the copy's delay matches |
| `r2b` inverter | N 2.0, P 2.5 | trims the ÷2 duty at `y` |
| ÷3 NOR | N 2.0, P 3.5 | trims the ÷3 duty at `y` |
| Pass NAND2 | N 3.0, P 3.0 | ck through matched gating, trims the ÷1 duty |
| Output NAND3 | N 4.5, P 4.0 | drives outbuf's first stage |
| `en1` NOR, gate latch | NOR N 1.0, P 3.0, gate N 1.2, P 2.4, inverter N 1.0, P 2.0 | `gate` settles within one low phase of ck |
| Control flip-flops | gates N 1.0, P 2.0, NAND N 1.0, P 1.5 | static, so the mode holds with the clock stopped |
| Keepers | 0.42 by L 2.0 | weak enough for the gates to overwrite at ff and -40 °C |

## Simulated here

The figures below are schematic figures from `benches/outdiv.py` (clkbuf, outdiv and outbuf from their schematics, tank sines at 4.0 GHz through 75 Ω, 10 fF on ck and ckb, 5 fF on `o`, 160 fF on `y`) in the whole sign-off run that the README's results table names, with the `.spiceinit` that signoff gives every bench. The load strobe lasts 16 ns, one logic cycle, and the bench changes mode 1 to 2, 2 to 3, 3 to 1 and 1 to 3.

| Run | duty1_pct | duty2_pct | duty3_pct | runt_pulses |
|---|---|---|---|---|
| tt | 53.64 | 49.26 | 48.92 | 0 |
| ss | 58.85 | 50.73 | 47.47 | 0 |
| ff | 47.72 | 47.12 | 48.82 | 0 |
| tt, 10 mismatch samples | 46.43 to 60.43 | 48.30 to 50.05 | 47.86 to 49.86 | 0 |
| ss, 10 mismatch samples | 49.63 to 74.36, and 6 samples with fewer than two output cycles | 49.51 to 51.99 | 47.70 to 49.65 | 0 |
| ff, 10 mismatch samples | 44.80 to 50.54 | 46.42 to 47.63 | 48.04 to 49.38 | 0 |

Earlier scratch runs without signoff's `.spiceinit` (which sets `ngbehavior=hsa`) read the ss ÷1 duty as 49.50%, so figures from decks run by hand must use the same start-up file.

The ÷1 duty is outside the specification's 50 ± 5% at ss and in several mismatch samples, and ÷2 reads below 47% in most ff samples, so the duty rows are not met. At tt in ÷1 mode outdiv draws 0.35 mA, outbuf 2.50 mA and clkbuf 1.74 mA. A bench run takes 12 to 15 s of CPU.

At ss the stage divides in every mode at 4.0 GHz. At 5.0 GHz at ss (steady-state scratch runs of each mode) no mode gave an output, so the speed target of the plan is not met. The ÷1 duty moved by more than 10 points when the pass NAND's PMOS was changed from 3.0 to 4.5 µm in a scratch run, which was not explained, so the pass NAND was left at 3.0 µm. Not yet simulated: the six mode changes at each ÷3 phase, more mismatch samples, and an extracted layout. None of the duty rows can be met until the stage is drawn and extracted.
