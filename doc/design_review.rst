Design review
=============

The plan's design review found the failing cases 1 to 11 below by hand calculation, without
simulating a circuit, and a second reading of the plan added cases 12 to 14. Cases 15 to 22 come
from the review of the first transistor loop (sawyer-clock design review, section Review of the
first loop, findings 12 to 19), and cases 23 to 25 from the further points of its findings 17 to 19, which read the netlists, the benches and the waveforms of a
clean-clone CI run. Cases 26 to 29 come from the review of the self-calibrating loop and the drawn
output stage (findings 20, 21, 23 and 24), and cases 30 and 31 from the same review (findings 22
and 28). The corrector that case 30 adds changed the plan, and a reviewer who saw only the
requirements and the changed plan found cases 32 and 33 (findings 34 and 37). Cases 34 to 40 come from
the review of the re-styled output stage and its corrector (findings 43, 39, 42, 44, 45, 46 and
47), and cases 41 and 42 from the same review's findings 40 and 41. Each row gives the
case, the fix taken into the design, and the test or run here that covers it. The column
*Covered* says whether that test exists and runs in CI today.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Covered
   * - 1
     - A four-decision binary band search keeps the last code above the target, up to one step plus
       one count away, so at ss 75.6 MHz needs 0.95 V of control against 0.5 V of reach.
     - blocks lock
     - The search ends on whichever of the two codes around the crossing counted nearer its
       target. The bank step is at most 45 MHz and the last windows are 128 cycles long.
     - Model cold start at every corner with 4.0 GHz at 0.1, 0.5 and 0.9 of a step, row
       ``lock_time``; logic bench cases. The loop bench's own band choice uses the same rule.
     - yes: model bench ``lock_time`` and logic bench
   * - 2
     - With varactor gates on the tank and wells on ``vctrl`` the C–V step falls at ``vctrl`` of
       0.2 to 0.5 V, below the pump's floor, and the oscillator hardly moves above ``vmid``.
     - blocks lock
     - Gates on ``vctrl``, wells on ``tp``/``tn``. The oscillator's gain is negative and the
       detector's inputs are swapped in ``pll``.
     - ``vco`` bench prints where the gain peaks against ``vmid`` and the pull on each side at
       codes 0000, 1000 and 1111. The planted fault ``varactor_reversed`` turns the varactors
       round. The loop bench shows the correction's sign.
     - yes
   * - 3
     - A constant-gm pump current follows 1/(µR²), so margin and bandwidth spread 5.3 times
       between ss and ff.
     - phase_margin, loop_bandwidth
     - ``ib_cp`` is ``vmid``/R in the loop filter's resistor type, so Icp·R stays flat.
     - ``model`` rows ``phase_margin`` and ``loop_bandwidth`` at every corner. In the ``bias``
       cell's own runs (schematic) ``ib_cp`` moved from 16.0 to 25.8 µA between ss and ff while
       ``ib_cp`` times the filter resistance moved only from 0.419 to 0.476 V.
     - yes
   * - 4
     - C2 left out the varactors, so no crossover reached 55°.
     - phase_margin
     - C2 counts every capacitance on ``vctrl``. The MIM is the remainder.
     - ``vco`` bench prints the capacitance on ``vctrl`` while oscillating (``ctrl_cap_pf``)
     - yes
   * - 5
     - A drain-switched pump shares about 16 fC a pulse, 80 ps of static phase error.
     - static_phase_error
     - Current steering into a dummy node held at ``out`` by a unity-gain buffer.
     - ``pfdcp`` row ``static_phase_error`` at 0.35 V, ``vmid`` and the compliance top, 10
       mismatch samples at each corner
     - yes
   * - 6
     - One count in a 2.05 µs window is 3906 ppm, so a loop slipping at 211 ppm reads as locked.
     - loss-of-lock detection
     - Free-running counts on ``f16`` and the reference, read in Gray code. The detector follows
       their accumulated difference.
     - Logic bench with the logic's reference slipping 200 ppm fast and 4000 ppm slow against the
       model's, which the loop does not follow
     - yes: row ``logic_bench``
   * - 7
     - Code 0000 is never counted, the too-slow test ignores the varactor's pull, and a 10-bit
       count wraps below 31 MHz.
     - calibration failure case
     - End codes are counted, ``cal_error`` allows for the pull, counts are 16 bits.
     - Logic bench at references just inside and outside the reachable range and at 28 MHz
     - yes: rows ``logic_bench`` and ``logic_calibration_failure``
   * - 8
     - From ÷2 to ÷3 with a free-running ÷3 that is high at the switch, the output carries a
       125 ps runt.
     - mode_change_runts
     - One retimed ``load`` strobe, break before make, the new divider released in a known state.
     - ``outdiv`` bench, stretch row ``mode_change_runts``: four mode changes (÷1 to ÷2, ÷2 to ÷3,
       ÷3 to ÷1, ÷1 to ÷3) with a 16 ns strobe. The six changes at each ÷3 phase with skewed mode
       bits are not run yet.
     - partly
   * - 9
     - Off bank switches held at ``vdd`` peak at 2.3 to 2.4 V at ff in code 0000.
     - device rating
     - Off switch nodes held at ``vmid`` through ``res_high_po``.
     - ``vco`` bench prints the worst \|Vgd\| and \|Vds\| of the pair and the switches
     - yes
   * - 10
     - The centre tap's second harmonic, about 40 mV of common mode, skews a single-ended
       buffer's duty to about 52.9%.
     - duty_div1 margin
     - Differential first stage in ``clkbuf`` and MIM decoupling at ``ct``.
     - ``outdiv`` bench driven from tank-level sines with 40 mV of second harmonic, through
       ``clkbuf``, row ``duty_div1`` under mismatch. The built ``clkbuf`` rejects the common mode by
       symmetry (AC-coupled self-biased inverters averaged by cross-coupled pairs) rather than
       with a tail-current pair, which starved at the tank's common mode.
     - yes
   * - 11
     - The transistor loop at 70 to 90 steps a cycle takes 35 to 45 minutes a corner.
     - CI time, lock rows
     - 50 ns of the whole deck is timed first by ``make cpu-time``; above 30 minutes a corner the
       two-run form serves.
     - ``runs/cpu_time.md``, made with the stock ngspice build that CI runs, and CI's wall-clock
       time. A first record made with a faster build read four times low, and the loop run was
       cut from 1000 to 500 ns after a clean-clone CI run.
     - yes
   * - 12
     - A mode written before the oscillator runs is never taken, because ``load`` is retimed by
       a clock that has no edges yet, and a restart with the mode kept has no write at all.
     - wrong output frequency
     - The sequencer holds the output stage in reset until the oscillator runs, then issues
       ``load`` with the stored mode at every start. Earlier writes are deferred.
     - Logic bench with a combined enable and mode write
     - yes: row ``logic_bench``
   * - 13
     - The duty rows start at ``ck``, after ``clkbuf``, so a 46% buffer and a 2.5% loss read
       47.5% against a 50% source while the real output is 43.5%.
     - duty_div1
     - The duty bench starts at ``tp``/``tn`` with tank-level sines through a source impedance,
       with ``clkbuf``, ``outdiv`` and ``outbuf`` in every mismatch sample.
     - ``outdiv`` bench: tank-level sines through 75 Ω and 30 fF into ``clkbuf``, ``outdiv`` and
       ``outbuf``, duty at the 150 fF load, every mismatch sample varying all three cells
     - yes
   * - 14
     - The output stage is never drawn, so the duty rows would be judged on a schematic, where
       unequal wiring of 12.5 ps (5% at 4 GHz) goes unseen.
     - duty rows
     - A configuration of kind analog for the drawn output stage and buffer, with DRC, LVS and
       extraction. The duty rows stay pending until its extracted netlist is simulated.
     - pending ``layout``
     - no: layout not built
   * - 15
     - The detector and pump gave about twice Icp of charge a picosecond near the null (0.41 fC/ps
       at tt against 0.21 beyond 60 ps), which puts the loop's bandwidth near 10 MHz at tt.
     - loop_bandwidth, phase_margin, jitter
     - The detector's reset waits for the pump's switch gates (``upb`` and ``dn``), so each pulse
       ends a fixed delay after the reset; the output drivers are skewed so each steering pair
       crosses where its switches conduct; the steering switches and cascodes were halved and the
       dummy capacitor raised to 4 pF (note "Detector and pump: charge slope twice Icp near the
       null"). The model takes the slope at the null.
     - ``pfdcp`` prints the slope at the null and at ±60 ps; project rows ``pump_gain_linearity``
       (ratio within 0.85 to 1.15, every corner) and ``pump_gain_error`` (within 15% of Icp, 10
       mismatch samples). Its tests give a dead pump (clear error) and a slope of twice Icp at the
       null (ratio about 1.96, outside the band). Under mismatch 5 of 30 samples put the ratio
       up to 1.186 (note "Detector and pump: slope ratio above 1.15 in some mismatch samples"), which the nominal row does not
       judge.
     - yes
   * - 16
     - Slow and cold (ss, 1.71 V, -40 °C) the tank swung 0.39 V a side while both clock buffers
       needed 0.6 to 0.7 V, so the loop never started.
     - lock at the crossings, duty
     - ``clkbuf`` lost its latching pairs (AC-coupled self-biased inverters, sine-fed devices at
       least 1 µm² of gate), and the core current rose to about 3.5 mA at tt.
     - ``vco`` prints the least tank swing over every code and level, the least swing at which
       ``clkbuf`` clocks the dividers at 5.0 GHz, and their ratio: rows ``vco_clock_margin`` (every
       corner) and ``vco_clock_margin_slow_cold`` (ss at -40 °C); row ``lock_slow_cold`` runs the
       loop there.
     - yes
   * - 17
     - The detector bench drove both inputs with identical ideal pulses and loaded ``vctrl`` with a
       plain capacitor, so its null (+10 ps) did not match the loop's settled offset (-18 ps at
       tt, -38 ps at ss).
     - static_phase_error, reference_spur
     - The pump bench drives the detector's ``ref`` port from a real ``tspc_div2`` and its ``fb``
       port through the pll's input path, with the oscillator's varactors on ``vctrl``, and takes
       the spur at three control levels, each at the oscillator's gain there from the oscillator
       bench's tuning lines. The detector's inputs are squared by two inverters each,
       which brought the worst static phase error from 71.8 to 51.1 ps.
     - ``pfdcp`` rows ``static_phase_error`` and ``reference_spur``; ``loop`` prints its settled
       offset beside the pump bench's null and their difference (``offset_vs_bench_ps``), within
       10 ps at every corner in the schematic runs of the loop bench.
     - yes
   * - 18
     - The lock figures came from the last 16 cycles of one run, which a loop with a tenth of the
       gain also passes, so settling could not be told from a weak loop.
     - lock rows
     - ``loop`` prints how far the mean offset moved between its last two 16-cycle windows, and
       the model agreement row judges the whole step response. The loop runs in the two-run form
       of the specification, since the whole transistor deck took about 44 CPU-minutes a corner.
     - Project row ``loop_settled`` (at most 2 ps, every corner); row ``model_agreement``;
       project rows ``loop_count`` and ``loop_correction_sign`` on the ten-cycle transistor run.
     - yes
   * - 19
     - Every deck held the supply and ``en`` from time zero and kicked the tank, so the bias
       start-up, the oscillator's start with the bank on and the preset were never simulated.
     - lock_time
     - A ``startup`` bench ramps the supply, then raises ``en`` with the bank at 1111 and at 1000
       and times the bias, the tank swing, the clocks and ``f16`` on transistors. The preset took
       2.7 to 4.6 µs, so ``bias`` gained a buffer that holds ``vmid`` at its divider while ``en``
       is high (note "Bias: vmid buffered so the preset settles within the start step"), and the
       pump's preset gate took low-threshold devices, which slow and cold pass ``vmid`` where the
       regular ones did not (note "Preset gate in the pump limits the settling slow and cold"). A
       start still moving at the end of its run is run again for longer. The model's cold start
       takes its start-up time from its own bench's start run.
     - Project rows ``startup_time`` and ``preset_settling`` (each at most 1.0 µs from ``en``, every
       corner); row ``lock_time`` from the model's cold start under the logic. Slow and cold, run
       once outside CI, the preset settles in 540 ns and the start in 123 ns (runs/crossings.md).
     - yes
   * - 20
     - The divide-by-1 path through NAND2 and NAND3 is 9 points high at nominal ss, and a mismatch
       shift on ``ck`` closes the pulse.
     - duty_div1
     - The NAND path is gone. Two equal tri-state legs drive ``o``, each with two devices in series
       on either side: one takes ``ckb`` and its enable comes from a clocked NOR that moves only
       while ``ck`` is low, the other takes the merged divider outputs. No latch is in the 4 GHz
       path, and every node of the leg and of ``outbuf`` reaches its rails at ss and 125 °C (notes
       "Output stage: divide-by-1 through the NAND path and a heavy output bus" and "outbuf: four
       stages too slow for divide-by-1 at ss"). The re-styled stage of case 26 replaces the legs
       with a NAND of ``cks`` and the enable into an output NAND, and the enable still moves only
       while the clock is low.
     - Row ``duty_div1``, 10 mismatch samples at every corner
     - yes: row ``duty_div1`` runs in CI on the schematic with the wiring estimate, 46.5 to
       54.6% over the ss samples
   * - 21
     - The buffer chain alone is off by 7 points at ss (``o`` 52.0%, ``y`` 58.9%).
     - duty_div1
     - ``outbuf`` has four stages with a fan-out of about 1.9 and PMOS about three times their
       NMOS, balanced at ss and 125 °C, with only two inner nodes on which a short pulse can
       shrink. No duty-cycle corrector was added yet.
     - Row ``duty_div1``; rows ``outstage_duty_div1`` to ``outstage_duty_div3``
       (``signoff/outdiv.toml``) on the stage and buffer behind ``clkbuf``
     - yes for ``duty_div1`` on the schematic; the ``outstage`` rows wait for a drawing, and
       the corrector of the plan comes next for the spread under mismatch
   * - 22
     - The duty bench drove ``clkbuf`` with 0.7 V sines on 0.7 V at every corner, harder than the
       tank (0.46 V a side at ss, 0.39 V slow and cold).
     - every duty row
     - The ``outdiv`` bench runs the oscillator itself at code 1111 with ``vctrl`` at the top of the
       pump's window, where the oscillator bench finds the least swing, and drives ``clkbuf`` with
       that swing, common mode and second harmonic at 4.0 GHz through half the tank's impedance
       from the coil model (note "Output-stage bench: drive from the tank").
     - ``outdiv`` bench, which prints ``tank_swing_v`` and ``tank_common_mode_v``
     - yes
   * - 23
     - The divide-by-2 window opened before the divider had settled (a 469 ps cycle ten clocks
       after ``load`` fell).
     - duty_div2
     - ``hold`` is now ``load`` retimed by a clocked-CMOS flip-flop and latch, so a mode starts two
       to three clocks after ``load`` falls. Each duty window opens on the third output edge of its
       mode, and the bench fails if fewer than eight whole cycles follow.
     - ``outdiv`` and ``outstage`` benches; duty tests (a 469 ps first cycle, too few cycles)
     - yes
   * - 24
     - ``ck`` and ``ckb`` were loaded unequally (37 against 13 µm of gate), and ``ckb`` was high
       only 42% slow and cold, which starved the divide-by-3 copy.
     - duty_div1, duty_div3
     - ``ck`` and ``ckb`` now each drive one 14 µm inverter, the first of the stage's own spine
       drivers, and the two spines carry equal loads by construction and by dummy inverters.
     - Rows ``duty_div1_slow_cold`` to ``duty_div3_fast_hot`` and the ``outstage`` rows at the
       same crossings
     - yes: met on the schematic with the wiring estimate
   * - 25
     - The duty code had no hysteresis at its crossing, and the duty bench read its waveform with
       its own reader.
     - every duty row
     - Edges are taken with a band of 10% of the trace's swing about the threshold, and the bench
       reads its waveform with the shared reader.
     - tests/test_duty.py (ringing inside the band, both orders of unequal high and low times,
       a factor-of-2 period, swapped edges, garbled input)
     - yes
   * - 26
     - The output stage had no margin for its wiring. At ss the schematic ``outdiv`` divided by 2
       in divide-by-3 with 2 fF on each inner node and gave no output with 4 fF, and the drawn
       cell put 3 to 29 fF on those nodes and 45 fF on ``ck``.
     - every duty row, divider speed
     - Every schematic run of the stage carries ``spice/outstage_wiring.spice`` (5 fF on each inner
       dynamic, latch and control node and on the stage's nets into ``outbuf``, 50 fF on ``ck``,
       ``ckb`` and the stage's own clock spine). The stage was re-styled for it: its own
       four-inverter spine drivers behind ``ck`` and ``ckb``, local clock inverters for the
       counters and for the retimers, NAND first stages in every TSPC flip-flop, a wide precharge
       and third-stage pull-up with a narrow third-stage NMOS, transmission-gate retimers sized for
       5 fF, a divide-by-3 precharge wide enough for the first count after a mode change, and a
       four-stage ``outbuf`` (notes "Output stage: clkbuf cannot drive the clock spine's wiring",
       "Output stage: TSPC counters and retimers under 5 fF of wiring", "Output stage: outbuf
       shrinks the pulse at ss under its wiring" and "Output stage: first divide-by-3 pulse lost
       after a mode change at ss").
     - ``outdiv`` and ``outstage`` benches on the schematic with the estimate at every corner and
       both crossings; a bench stops when the estimate leaves out a wired net of either cell or
       names a missing one (tests/test_wiring.py); ``make outstage-wiring`` sweeps 0 to 8 fF a
       node at ss and clocks the dividers at 5.0 GHz (runs/outstage_wiring.md)
     - yes for the rows, which CI runs on the schematic with the estimate; the sweep runs outside
       CI. The 5.0 GHz count fails (pending ``divider_speed``), and the re-styled stage's power
       puts ``power`` on the pending list
   * - 27
     - The divide-by-3 copy was taken from ``r3`` through a gate open while ``ck`` is low, so
       the retimer's delay and the gate's charging had to fit in half a cycle (32.8% slow and
       cold, 31.3% drawn at ff).
     - duty_div3, outstage_duty_div3
     - The copy is a flip-flop on the opposite phase: a latch open while the clock is high reads
       the retimer's master output ``r3_mb``, and a latch open while it is low passes it on the
       falling edge through the same two inverters as ``r3``, so both inputs of the NOR leave a
       clock edge through identical paths.
     - ``outdiv`` bench prints the ``r3`` to ``r3c`` delay of rising and falling edges
       (``r3c_delay_rise_ps``, ``r3c_delay_fall_ps``), tested in tests/test_edge_delay.py;
       divide-by-3 rows at ss, ff and both crossings
     - yes: rows ``duty_div3``, ``duty_div3_slow_cold`` and ``duty_div3_fast_hot`` on the schematic
   * - 28
     - The layout scripts shared a row placer and channel router, whose wiring loaded the
       dynamic nodes, and the stage had left xschem for hand-written SPICE.
     - every duty row
     - ``outdiv`` and ``outbuf`` are xschem schematics again, with the reason for each size beside
       its device. The router and the drawing built on it are gone. The stage is drawn again
       by a hand-placed script for each cell once the corrector's trim stage is in ``outbuf``.
     - ``outstage`` prints the largest wiring that its run carries on the listed inner nodes and
       on the clock nets (rows ``outstage_wiring_nodes`` and ``outstage_wiring_clock``, 5 and
       50 fF)
     - no: pending ``layout``; on the schematic the rows read the estimate itself
   * - 29
     - The one row on the drawn stage drove ideal 35 ps clock pulses, judged only divide-by-3,
       and no row ran slow and cold or fast and hot.
     - every duty row
     - ``outstage`` drives the stage through the schematic ``clkbuf`` from tank-like sines with
       the least swing and common mode that its own oscillator run finds at the corner, as
       ``outdiv`` does, and prints the duty of all three modes. Rows ``outstage_duty_div1`` and
       ``outstage_duty_div2`` join the locked divide-by-3 row, and rows at slow and cold and at
       fast and hot hold every mode in both configurations.
     - ``outstage`` rows in ``signoff/outdiv.toml``; ``duty_div1_slow_cold`` to
       ``duty_div3_fast_hot`` in ``signoff/pll.toml``
     - yes: the rows run in CI on the schematic; the ``outstage`` rows wait for a drawing of the
       stage (pending)
   * - 30
     - Divide-by-1 and divide-by-2 duty were set by uncorrected single-ended skew: divide by 1
       spread 3.1 points (one sigma) under mismatch at ss, so the worst of ten samples could pass
       5 points, and divide by 2 sat 0.04 points inside its row at nominal ss. Three sizing
       attempts did not hold the row.
     - duty_div1, duty_div2
     - The corrector ``dcc`` averages ``y`` at the load and integrates it against half the supply
       into ``trim``, which drives trim legs in ``outbuf``'s first stage, in every mode. The
       mean of ``y`` is held at half the supply, so the skew of the eleven stages drops out,
       except for the difference between the mean and the duty at half the supply that unequal
       edges at ``y`` give in divide by 1.
     - Rows ``duty_div1`` to ``duty_div3`` with 10 samples at every corner and at both crossings,
       the corrector started at rest; ``make dcc-range`` records the duty against a held trim
       (runs/dcc_range.md)
     - yes: the rows run in CI on the schematic. The range target runs outside CI: divide by 1
       reaches 40.5 to 57.5% at ff and -40 °C, 0.5 points short upward of the plan's 8 after three
       attempts (pending ``dcc_range``)
   * - 31
     - The transistor loop's power counted the output stage and buffer, but nothing saved or
       checked ``clk_out``, so a stopped output stage would still print a power figure.
     - power
     - The loop bench saves ``clk_out`` and prints power only after counting exactly 32
       full-swing rising edges (from below 10% to above 90% of the supply) in every feedback
       period of its power window. The periods' bounds are the feedback edges moved half a tank
       cycle from the output's mean rise phase, since at ss and -40 °C the settling trim carried
       an output rise across a feedback edge and one period counted 31.
     - Loop bench at every corner and at ss and -40 °C, ``clk_out_edges_min`` and
       ``clk_out_edges_max``; counting and the moved bounds tested in tests/test_loopmeas.py and
       tests/test_loop_settling.py
     - yes: loop bench; the power row itself is pending (``power``)
   * - 32
     - The duty rows can't wait for the corrector to settle: three modes each settled for 2 µs
       would cost 32 to 56 CPU-minutes a run against the whole CI run's 180.
     - CI time, every duty row
     - Each duty run starts ``dcc`` at rest. Each mode runs from reset with ``trim`` placed by
       ``.ic`` and ``dcc`` out of its own reset; the drift of ``trim`` over the run's last 9 ns
       gives the next trial by a secant step, kept inside the bracket once drifts of both signs are
       found, and the run whose drift is under 30 mV/µs, or the tenth, gives the duty. The settling itself is a make target.
     - Rows ``dcc_rest_drift`` and ``outstage_rest_drift`` (remaining drift at most 100 mV/µs,
       10 samples, every corner); drift and secant step tested in tests/test_rest.py; ``make
       settling`` at tt, ss and ff (runs/dcc_settling.md)
     - yes for the rows; the settling target runs outside CI, recorded at tt, ss and ff on the
       present cell: every mode settles within 141, 341 and 81 ns at tt, ss and ff
   * - 33
     - The corrector winds up while the output is stopped: with no mode selected or in the
       break-before-make gap, ``o`` is parked low, ``trim`` would reach its rail within about
       0.15 µs, and divide by 3 settles three times slower than divide by 1.
     - settling after a mode change
     - ``outdiv`` gives ``active``, high while a mode drives ``o``. While it is low the OTA's output
       leaves ``trim`` and is parked on its mirror's diode node, and it joins ``trim`` again about
       10 ns after ``active`` rises, once the low-pass has recovered. No switch lies in the
       averaging path (note "Corrector: a switch in the averaging path offsets the mean by 2 to 3
       points"). The OTA's own output swing bounds ``trim``. The integrating capacitor is set
       for divide by 3 at the slowest corner.
     - ``make settling`` after reset in each mode and after each of the six mode changes at tt,
       ss and ff (runs/dcc_settling.md); ``make mode-changes`` at tt and ss with the corrector in
       place (runs/mode_changes.md)
     - no: make targets outside CI, recorded on the present cell: every settling case passes
       (at most 341 ns, divide by 1 to 3 at ss), and all 36 mode changes pass at tt and at ss
   * - 34
     - ``pll`` had one ``rstb`` to ``fbdiv``, ``outdiv`` and ``dcc``, and the sequencer needs 32
       ``f16`` counts by logic cycle 63 after raising it, or it starts again. Holding that
       ``rstb`` low until the search ends would repeat the start step for ever, with no search,
       no lock and no ``clk_out``.
     - blocks lock
     - ``pll`` has a second reset, ``stage_rstb``, to ``outdiv`` and ``dcc`` alone, and ``rstb``
       reaches ``fbdiv`` alone. The sequencer holds ``stage_rstb`` low from enable until the
       search ends, during every recalibration and in the error state, and raises it with the
       release of ``preset``. ``load`` is not issued while it is low, and the stage takes the
       mode as a level then.
     - Logic bench: every case checks ``stage_rstb`` against the sequence in every logic cycle,
       its rises and falls, and that ``f16`` counts while it is low (checks ``stage_sequence``,
       ``stage_edges`` and ``f16_in_stage_reset``), including loss of lock, recalibration, bank
       override and the calibration error; the reset test holds it among the outputs that must
       not be unknown. ``make stage-start`` (runs/output_stage_start.md) runs the whole
       transistor ``pll`` with ``stage_rstb`` 768 ns after ``rstb`` in place of the search's end.
     - yes: logic bench (row ``logic_bench``). The stage-start target runs outside CI, recorded at
       tt on the present cells: ``f16`` rose 185 times against 184.75 tank cycles over 16 while
       the stage was held, ``clk_out`` gave no full-swing edge before ``stage_rstb``, and divide
       by 1 settled within 80 ns after it
   * - 35
     - The stage drew 35 mW at tt, sized for a flat 5 fF on every node and 50 fF on every clock:
       1431 µm of device width, 202 µm of gate on each last spine phase, and the loop's
       transistor run read 47.3 mW against 36.
     - power row missed
     - ``outdiv`` is sized for 1.5 times the estimate of its floorplan (about 40 by 30 µm, nets
       of 1.5 fF inside a group, up to 3.6 fF between groups, 8.1 fF a trunk), with two trunk
       NANDs in place of the spine and each group's clocks gated with its enable, so only the
       selected path is clocked (doc/cells/outdiv.md).
     - ``outdiv`` bench prints each block's power and the stage's total in every mode, row
       ``stage_power`` (at most 13 mW at tt); the loop's ``power`` row; parsing tested in
       tests/test_outdiv_bench.py
     - yes: both rows
   * - 36
     - The duty reader's band followed the trace's own swing and each window was read from its
       third rise, so a half-swing output or a 14 ns gap read as a duty (16.7% in a window with
       no edge for 14 ns).
     - rows pass on nothing
     - Every duty, settling and mode-change figure counts only cycles that cross 10% and 90% of
       the supply, and every window is read from its own start with no rise skipped, allowing
       2.5 ns after ``rstb`` and 2 ns after ``load`` for the first rise.
     - Known-answer tests in tests/test_duty.py (half swing, a gap, a clock that stops high, a
       known duty within 0.1 point, a late start) and tests/test_outdiv_bench.py
     - yes
   * - 37
     - A reset with the clock running stopped the spine at once and parked ``y`` at the supply in
       divide by 2 and 3, with 506 and 625 ps first lows after the release.
     - wrong output in reset
     - A reset takes the break-before-make path through the load retimer, and the clock stops
       only once ``stop`` rises, about 4 ns later at tt, so ``o`` parks low first; ``stop``
       falls with ``rstb`` at once.
     - ``make mode-changes`` runs a reset with the clock running in each mode at three phases,
       judged with ``y`` low during the reset and no runt on either side
       (runs/mode_changes.md); case logic tested in tests/test_outdiv_bench.py
     - no: make target outside CI
   * - 38
     - Judging each duty case once still left CI near 244 CPU-minutes: every rest run lasted
       26 ns, sized for ss, and the search ran up to ten runs a mode.
     - CI time
     - Each rest run lasts as long as its own process and temperature need, a run whose
       corrector had not started fails, the search takes three runs from the mode's trim slope,
       and ``outstage`` runs divide by 3 alone.
     - runs/cpu_time.md from the benches' own counts in a clean-clone CI run; search and
       windows tested in tests/test_outdiv_bench.py
     - yes: the CI run itself
   * - 39
     - A gate on the counters' clock alone delays it against the retimers' clock, and at ss the
       retimer's master has only about 20 ps to spare, so the first divide-by-3 count after a
       change came late and a 130 ps runt followed.
     - runt at a mode change
     - Each group's retimer clocks pass the same gate and the same enable as its counter's
       clock, and ``hold``, which launches the enables, comes from the load retimer's clock of
       the same kind of gate held on.
     - ``make mode-changes`` at tt and ss, and the duty benches' rows at ss and slow and cold;
       the stage was sized in runs with 1.5 times the estimate (doc/cells/outdiv.md)
     - partly: the duty rows in CI, the mode changes outside it
   * - 40
     - The wiring-margin record predated the corrector and 1.5 times the estimate was never run.
     - margin unknown
     - ``make outstage-wiring`` runs every mode at rest with the estimate and with 1.5 times it,
       and the dividers at 4.5 GHz at ss and slow and cold and at code 0000's highest frequency
       at ff.
     - runs/outstage_wiring.md; the 4.5 GHz count at ss is not met (note "Output stage: no count
       at 4.5 GHz at ss", ``divider_speed`` on ``signoff/pending``)
     - no: make target outside CI
   * - 41
     - Divide by 1 at ss and 125 °C reached the load at full swing only within about 0.1 V of
       its trim rest: with ``trim`` held at 0.80 and 1.10 V its highs reached 1.45 V and its
       lows 0.70 V, so an offset or a held trim after a mode change could stop the output.
     - output stops
     - Not met. Smaller trim legs on a stronger first stage held divide by 1 full swing within
       0.3 V of its rest at ss and slow and cold, but left divide by 2 and 3 without a rest
       between ff and slow and cold, and legs large enough for them were too steep at ss (three
       attempts in the note "Output stage: divide by 1 swings fully only near its trim rest at
       ss"; ``dcc_trim_margin`` on ``signoff/pending``). The corrector's memory of each mode's
       rest (case 42) keeps divide by 1 at its own rest after a change.
     - ``make dcc-range`` at tt, ss, ff and slow and cold prints the lowest high and highest low
       beside each duty, and divide by 1 within 0.3 V of its rest with the estimate and with
       1.5 times it (runs/dcc_range.md); the lowest-high measurement is tested in
       tests/test_duty.py
     - no: make target outside CI, and the figure is unmet
   * - 42
     - A change from divide by 3 to divide by 1 at ss started divide by 1 at divide by 3's rest,
       0.15 to 0.2 V under its own, and lost the output for 14 ns, then gave 26 runts.
     - runts after a mode change
     - ``dcc`` holds one integrating capacitor a mode, joined to ``trim`` by outdiv's mode
       latches, and reset sets all three to a tap at 0.53 of the supply, so each mode restarts
       at its own rest. The first divide-by-1 high after a change was also short at ss because
       ``e1`` stood at 85% of the supply when the leg's clock first rose; the enable flip-flop's
       data devices are wider (note "Output stage: first divide-by-1 high after a change from
       divide by 3 misses 90% at ss"). Partly met: every case passes at tt, ff and fast and
       hot, and every case without divide by 1 passes at ss, slow and cold and in the ten ss
       samples, but the first and last divide-by-1 pulses of a run still miss 90% there,
       shortened stage by stage through outbuf (``mode_changes_ss_div1`` and
       ``mode_changes_samples`` on ``signoff/pending``).
     - ``make mode-changes`` at tt, ss, ff and both crossings from each mode's own rest, and
       ``make mode-changes-samples`` with one case of each change and reset in each ss mismatch
       sample from that sample's rests (runs/mode_changes.md); ``make settling`` from a first
       entry after reset (runs/dcc_settling.md); the row ``mode_change_runts`` in CI; deck
       tests in tests/test_outdiv_bench.py
     - partly: the runt row in CI, the rest outside it
