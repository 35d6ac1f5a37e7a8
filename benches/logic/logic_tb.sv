// Logic testbench around the loop model

`timescale 1ns/1fs

module logic_tb;

  localparam logic [1:0] CONTROL = 2'd0, BANK = 2'd1, STATUS = 2'd2, CODE = 2'd3;
  localparam logic [2:0] OFF = 3'd0, START = 3'd1, SEARCH = 3'd2, ACQUIRE = 3'd3, TRACK = 3'd4, ERROR = 3'd5;
  localparam real PPM_BAND = 100.0;
  localparam real STAY_NS = 1000.0;
  localparam real LOCK_LIMIT_NS = 15000.0;

  // Run settings
  string  case_name;
  real    reference_hz, logic_ppm, move_hz, logic_half_ns, model_half_ns;
  integer codes, move_codes, end_code, bank, new_bank;
  integer failures = 0;

  // Model and logic, with the logic's reference apart from the model's so that a slip can be made
  logic       reference_model = 0, reference_logic = 0, reset_n;
  logic [1:0] address = 0;
  logic       write_enable = 0;
  logic [7:0] write_data = 0;
  logic [7:0] read_data;
  logic       clock, en, preset, m1, m2, m3, load, rstb, stage_rstb, fb, f16_model, f16;
  logic [3:0] band;
  real        vctrl, frequency;

  pll_model #(.TICK_NS(1.0)) model (
    .reference(reference_model), .en(en), .preset(preset), .band(band),
    .fb(fb), .f16(f16_model), .vctrl(vctrl), .frequency(frequency)
  );

  // rstb holds the feedback divider in reset
  assign f16 = f16_model & rstb;

  sawyer_logic dut (
    .reference(reference_logic), .reset_n(reset_n), .f16(f16),
    .address(address), .write_enable(write_enable), .write_data(write_data), .read_data(read_data),
    .clock(clock), .en(en), .preset(preset), .band(band), .m1(m1), .m2(m2), .m3(m3), .load(load), .rstb(rstb),
    .stage_rstb(stage_rstb)
  );

  // References, from the run's settings on
  logic configured = 0;

  initial begin
    wait (configured);
    forever #(model_half_ns) reference_model = ~reference_model;
  end

  initial begin
    wait (configured);
    forever #(logic_half_ns) reference_logic = ~reference_logic;
  end

  // Checks
  task automatic check(input string name, input logic condition, input string detail);
    if (condition) $display("check %s %s: pass (%s)", case_name, name, detail);
    else begin
      $display("check %s %s: FAIL (%s) at %.3f us", case_name, name, detail, $realtime / 1000.0);
      failures++;
    end
  endtask

  // Register port, driven between the logic clock's rising edges
  task automatic write_register(input logic [1:0] where, input logic [7:0] value);
    @(negedge clock);
    address = where;
    write_data = value;
    write_enable = 1;
    @(negedge clock);
    write_enable = 0;
  endtask

  task automatic read_register(input logic [1:0] where, output logic [7:0] value);
    @(negedge clock);
    address = where;
    @(negedge clock);
    value = read_data;
  endtask

  function automatic logic [7:0] control_word(input logic enable, input logic [1:0] mode, input logic override);
    return {3'b000, override, mode, 1'b0, enable};
  endfunction

  // Oscillator within 100 ppm of 32 times the model's reference, as the mean over the last 16
  // feedback periods. The pump's pulse moves vctrl within every cycle, so the frequency itself
  // is not held to the band.
  localparam int MEAN_PERIODS = 16;
  real    en_rise_ns = -1.0, last_outside_ns = 0.0, mean_hz, target_hz;
  real    feedback_ns [0:MEAN_PERIODS];
  integer feedback_edges = 0;
  logic   in_band = 0;

  always @(posedge en) begin
    en_rise_ns = $realtime;
    last_outside_ns = $realtime;
    feedback_edges = 0;
    in_band = 0;
  end

  always @(negedge en) in_band = 0;

  always @(posedge fb) begin
    for (int k = MEAN_PERIODS; k > 0; k--) feedback_ns[k] = feedback_ns[k - 1];
    feedback_ns[0] = $realtime;
    feedback_edges++;
    if (feedback_edges > MEAN_PERIODS) begin
      target_hz = 0.5e9 / model_half_ns * 32.0;
      mean_hz = 32.0e9 * MEAN_PERIODS / (feedback_ns[0] - feedback_ns[MEAN_PERIODS]);
      in_band = (mean_hz - target_hz) / target_hz * 1e6 < PPM_BAND && (target_hz - mean_hz) / target_hz * 1e6 < PPM_BAND;
      if (!in_band) last_outside_ns = $realtime;
    end
  end

  function automatic logic settled();
    return in_band && $realtime - last_outside_ns >= STAY_NS;
  endfunction

  function automatic real lock_time_ns();
    return last_outside_ns - en_rise_ns;
  endfunction

  // Output stage: the mode is taken as a level in reset, and on load while its clock runs
  logic [2:0] taken = 3'b000;
  integer     loads = 0, cycles = 0, mode_changed_cycle = 0, load_rise_cycle = -1;
  logic [2:0] mode_seen = 3'b000;
  logic       load_seen = 0;

  always @(negedge clock) begin
    cycles++;
    if (!stage_rstb) taken = {m3, m2, m1};
    else if (load && frequency > 0.0) taken = {m3, m2, m1};
    if ({m3, m2, m1} !== mode_seen) begin
      if (load || load_seen)
        check("mode_steady_under_load", 0, $sformatf("mode moved to %b while load was high", {m3, m2, m1}));
      mode_seen = {m3, m2, m1};
      mode_changed_cycle = cycles;
    end
    if (load && !load_seen) begin
      loads++;
      load_rise_cycle = cycles;
      if (!stage_rstb || !(frequency > 0.0))
        check("load_with_clock", 0, "load raised while the output stage had no clock or was in reset");
      if (cycles - mode_changed_cycle < 1)
        check("load_after_mode", 0, "load rose in the cycle in which the mode moved");
    end
    load_seen = load;
  end

  // No unknown output once the logic is out of reset. The outputs are gathered on a net first,
  // because $isunknown on an inline concatenation read unknown bits that were not there.
  logic [19:0] outputs;
  assign outputs = {read_data, en, preset, band, m1, m2, m3, load, rstb, stage_rstb};

  logic unknown_seen = 0;

  // Report each stretch of unknown outputs once
  always @(negedge clock)
    if (reset_n && $isunknown(outputs)) begin
      if (!unknown_seen)
        check("known_outputs", 0,
              $sformatf("read_data %b, en %b, preset %b, band %b, m %b, load %b, rstb %b, stage_rstb %b",
                        read_data, en, preset, band, {m3, m2, m1}, load, rstb, stage_rstb));
      unknown_seen = 1;
    end
    else unknown_seen = 0;

  // Output stage reset: high exactly in the acquire and track states, which are those with the
  // preset released, and f16 counting at least three times a logic cycle while it is low with the
  // feedback divider free. Each wrong stretch is reported once.
  localparam int LEAST_COUNTS = 3;
  integer stage_rises = 0, stage_falls = 0, stage_wrong_cycles = 0, held_counts = 0, held_cycles = 0;
  logic   stage_seen = 0, stage_wrong = 0, wanted_stage;

  always @(posedge f16) if (stage_rstb === 1'b0) held_counts++;

  task automatic check_held_counts(input string when);
    check("f16_in_stage_reset", held_cycles > 0 && held_counts >= LEAST_COUNTS * held_cycles,
          $sformatf("%0d rises of f16 in %0d cycles with stage_rstb low and rstb high, %s", held_counts,
                    held_cycles, when));
  endtask

  always @(negedge clock)
    if (reset_n) begin
      wanted_stage = dut.state == ACQUIRE || dut.state == TRACK;
      if (stage_rstb !== wanted_stage || stage_rstb !== !preset) begin
        if (!stage_wrong)
          check("stage_sequence", 0, $sformatf("stage_rstb %b in state %0d with preset %b", stage_rstb, dut.state,
                                               preset));
        stage_wrong = 1;
        stage_wrong_cycles++;
      end
      else stage_wrong = 0;
      if (stage_rstb === 1'b0 && rstb) held_cycles++;
      if (stage_rstb === 1'b1 && !stage_seen) begin
        stage_rises++;
        check_held_counts("at its rise");
      end
      if (stage_rstb === 1'b0 && stage_seen) begin
        stage_falls++;
        held_counts = 0;
        held_cycles = 0;
      end
      stage_seen = stage_rstb === 1'b1;
    end

  task automatic check_stage_edges(input integer rises, input integer falls);
    check("stage_sequence", stage_wrong_cycles == 0,
          $sformatf("%0d cycles with stage_rstb out of the sequence", stage_wrong_cycles));
    check("stage_edges", stage_rises == rises && stage_falls == falls,
          $sformatf("%0d rises and %0d falls of stage_rstb, expected %0d and %0d", stage_rises, stage_falls, rises,
                    falls));
  endtask

  // Logic's own lock flag, watched for the slip cases
  logic locked_seen = 0;
  always @(posedge dut.locked) locked_seen = 1;

  // Steps
  task automatic power_on();
    reset_n = 0;
    repeat (8) @(posedge reference_logic);
    reset_n = 1;
    repeat (8) @(posedge clock);
  endtask

  task automatic wait_state(input logic [2:0] wanted, input real timeout_ns, output logic reached);
    real limit;
    limit = $realtime + timeout_ns;
    reached = 0;
    while (!reached && $realtime < limit) begin
      @(negedge clock);
      reached = dut.state == wanted;
    end
  endtask

  task automatic wait_settled(input real timeout_ns, output logic reached);
    real limit;
    limit = $realtime + timeout_ns;
    reached = 0;
    while (!reached && $realtime < limit) begin
      #100;
      reached = settled() && dut.state != SEARCH && dut.state != START;
    end
  endtask

  function automatic string code_list(input integer mask);
    string text;
    text = "";
    for (int k = 0; k < 16; k++) if (mask[k]) text = {text, $sformatf(" %04b", k[3:0])};
    return text;
  endfunction

  // Cold start to lock at an allowed code, and the lock time
  task automatic cold_start(input logic [1:0] mode);
    logic [7:0] status, code;
    logic reached;
    string detail;
    write_register(CONTROL, control_word(1, mode, 0));
    wait_settled(25000.0, reached);
    read_register(STATUS, status);
    read_register(CODE, code);
    check("search_finished", status[2] && !status[3], $sformatf("cal_done %b, cal_error %b", status[2], status[3]));
    check("code", codes[code[3:0]], $sformatf("code %04b, allowed%s", code[3:0], code_list(codes)));
    check("loop_released", !preset && en && rstb && stage_rstb,
          $sformatf("preset %b, en %b, rstb %b, stage_rstb %b", preset, en, rstb, stage_rstb));
    if (reached) detail = $sformatf("within %.0f ppm %.3f us after en", PPM_BAND, lock_time_ns() / 1000.0);
    else detail = "never within the band";
    check("locked_in_time", reached && lock_time_ns() <= LOCK_LIMIT_NS, detail);
    if (reached) $display("lock_time_us = %.4f", lock_time_ns() / 1000.0);
    check("mode_taken", taken == {mode == 3, mode == 2, mode == 1}, $sformatf("output stage holds %b", taken));
  endtask

  // A reference no code can reach: the error, the end code held and the preset kept on
  task automatic calibration_error();
    logic [7:0] status, code;
    logic reached, held;
    write_register(CONTROL, control_word(1, 2'd1, 0));
    wait_state(ERROR, 60000.0, reached);
    read_register(STATUS, status);
    read_register(CODE, code);
    check("error_flagged", reached && status[3] && status[2] && status[6:4] == ERROR,
          $sformatf("status %b", status));
    check("end_code", code[3:0] == end_code[3:0], $sformatf("code %04b, end code %04b", code[3:0], end_code[3:0]));
    held = 1;
    repeat (128) begin
      @(negedge clock);
      held &= band == end_code[3:0] && preset && en && !stage_rstb && dut.state == ERROR;
    end
    check("bank_held", held, "band, preset, en and stage_rstb low over the next 128 cycles");
    check_held_counts("through the search and the error");
    $display("cal_error_flagged = %0d", reached && status[3] && code[3:0] == end_code[3:0] && held);
  endtask

  // Cases
  initial begin
    logic [7:0] status, code, control;
    logic reached;
    integer start_loads;

    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: +case= missing");
    if (!$value$plusargs("reference_hz=%f", reference_hz)) $fatal(1, "logic_tb: +reference_hz= missing");
    if (!$value$plusargs("logic_ppm=%f", logic_ppm)) logic_ppm = 0.0;
    if (!$value$plusargs("codes=%d", codes)) codes = 0;
    if (!$value$plusargs("end_code=%d", end_code)) end_code = -1;
    if (!$value$plusargs("move_hz=%f", move_hz)) move_hz = 0.0;
    if (!$value$plusargs("move_codes=%d", move_codes)) move_codes = 0;
    if (!$value$plusargs("bank=%d", bank)) bank = -1;
    if (!$value$plusargs("new_bank=%d", new_bank)) new_bank = -1;
    model_half_ns = 0.5e9 / reference_hz;
    logic_half_ns = model_half_ns / (1.0 + logic_ppm * 1e-6);
    $display("logic_tb: case %s, reference %.6f MHz, logic's reference %+.1f ppm", case_name, reference_hz / 1e6,
             logic_ppm);
    configured = 1;

    power_on();

    if (case_name == "cold_start") begin
      cold_start(2'd1);
      check_stage_edges(1, 0);
    end

    else if (case_name == "calibration_error") begin
      calibration_error();
      check_stage_edges(0, 0);
    end

    // Slip from the start: the logic's reference runs apart from the loop's, which it can't follow
    else if (case_name == "slip") begin
      write_register(CONTROL, control_word(1, 2'd1, 0));
      wait_state(TRACK, 25000.0, reached);
      check("tracking", reached, "lock detector armed");
      status = 0;
      while (!status[1] && $realtime < en_rise_ns + 80000.0) begin
        #1000;
        read_register(STATUS, status);
      end
      check("lock_lost", status[1], $sformatf("status %b", status));
      check("never_locked", !status[0] && !locked_seen, "locked stayed low");
      check("stage_kept", stage_rstb && dut.state == TRACK,
            $sformatf("stage_rstb %b in state %0d after the loss of lock", stage_rstb, dut.state));
      check_stage_edges(1, 0);
    end

    // Lock, a mode write in lock, then a slip, the sticky flag and its clear
    else if (case_name == "lock") begin
      write_register(CONTROL, control_word(1, 2'd1, 0));
      status = 0;
      while (!status[0] && $realtime < en_rise_ns + 100000.0) begin
        #2000;
        read_register(STATUS, status);
      end
      check("locked", status[0] && !status[1] && status[6:4] == TRACK, $sformatf("status %b", status));
      check("frequency_in_lock", settled(), $sformatf("mean %.6f GHz over 16 feedback periods", mean_hz / 1e9));

      start_loads = loads;
      write_register(CONTROL, control_word(1, 2'd2, 0));
      repeat (4) @(negedge clock);
      check("mode_load", loads == start_loads + 1 && load_rise_cycle == mode_changed_cycle + 1,
            $sformatf("%0d loads, load %0d cycles after the mode", loads - start_loads,
                      load_rise_cycle - mode_changed_cycle));
      check("mode_written", taken == 3'b010 && m2 && !m1 && !m3, $sformatf("output stage holds %b", taken));
      read_register(STATUS, status);
      check("lock_kept", status[0] && !status[1], $sformatf("status %b", status));

      logic_half_ns = model_half_ns / (1.0 + 4000e-6);
      #5000;
      read_register(STATUS, status);
      check("slip_lost", !status[0] && status[1] && stage_rstb,
            $sformatf("status %b, stage_rstb %b", status, stage_rstb));
      logic_half_ns = model_half_ns;
      #3000;
      read_register(STATUS, status);
      check("lost_sticky", status[1], $sformatf("status %b", status));
      write_register(STATUS, 8'b0000_0010);
      #3000;
      read_register(STATUS, status);
      check("lost_cleared", !status[1], $sformatf("status %b", status));
      check_stage_edges(1, 0);
    end

    // Recalibrate after the reference has moved towards the next code
    else if (case_name == "recalibrate") begin
      cold_start(2'd1);
      model_half_ns = 0.5e9 / move_hz;
      logic_half_ns = model_half_ns;
      #3000;
      write_register(CONTROL, control_word(1, 2'd1, 0) | 8'b0000_0010);
      read_register(CONTROL, control);
      check("recalibrate_clears", !control[1], $sformatf("control %b", control));
      wait_state(SEARCH, 2000.0, reached);
      check("searched_again", reached && rstb && !stage_rstb,
            $sformatf("search after recalibrate, rstb %b, stage_rstb %b", rstb, stage_rstb));

      // A mode written during the search is taken as a level, with no load
      start_loads = loads;
      write_register(CONTROL, control_word(1, 2'd2, 0));
      repeat (2) @(negedge clock);
      check("mode_in_stage_reset", loads == start_loads && taken == 3'b010 && dut.state == SEARCH,
            $sformatf("%0d loads, output stage holds %b", loads - start_loads, taken));
      wait_settled(25000.0, reached);
      read_register(CODE, code);
      read_register(STATUS, status);
      check("moved_code", move_codes[code[3:0]], $sformatf("code %04b, allowed%s", code[3:0], code_list(move_codes)));
      check("relocked", reached && status[2] && !status[3], $sformatf("status %b", status));
      check("mode_kept", loads == start_loads && taken == 3'b010 && stage_rstb,
            $sformatf("%0d loads, output stage holds %b, stage_rstb %b", loads - start_loads, taken, stage_rstb));
      check_stage_edges(2, 1);
    end

    // Bank override: no search, and the loop locks on the register's code
    else if (case_name == "override") begin
      write_register(BANK, 8'(bank));
      write_register(CONTROL, control_word(1, 2'd1, 1));
      wait_state(ACQUIRE, 3000.0, reached);
      check("search_skipped", reached && band == bank[3:0] && stage_rstb,
            $sformatf("band %04b, stage_rstb %b", band, stage_rstb));
      wait_settled(15000.0, reached);
      read_register(STATUS, status);
      read_register(CODE, code);
      check("override_code", code[3:0] == bank[3:0] && !status[2], $sformatf("code %04b, status %b", code[3:0], status));
      check("override_locked", reached, $sformatf("mean %.6f GHz over 16 feedback periods", mean_hz / 1e9));

      // A new override code while tracking starts the acquire step again on that code
      wait_state(TRACK, 5000.0, reached);
      write_register(BANK, 8'(new_bank));
      repeat (3) @(negedge clock);
      check("retuned", reached && band == new_bank[3:0] && dut.state == ACQUIRE && stage_rstb,
            $sformatf("band %04b, state %0d, stage_rstb %b", band, dut.state, stage_rstb));
      wait_settled(15000.0, reached);
      check("retuned_locked", reached, $sformatf("mean %.6f GHz over 16 feedback periods", mean_hz / 1e9));
      check_stage_edges(1, 0);
    end

    // One write of enable and divide-by-3, taken as a level in reset, then disable and enable again
    // with divide-by-3 kept
    else if (case_name == "restart") begin
      write_register(CONTROL, control_word(1, 2'd3, 0));
      check("reset_at_start", !rstb && !stage_rstb && m3,
            $sformatf("rstb %b, stage_rstb %b, m %b", rstb, stage_rstb, {m3, m2, m1}));
      wait_state(SEARCH, 3000.0, reached);
      repeat (2) @(negedge clock);
      check("mode_in_stage_reset", reached && rstb && !stage_rstb && loads == 0 && taken == 3'b100,
            $sformatf("rstb %b, stage_rstb %b, %0d loads, output stage holds %b", rstb, stage_rstb, loads, taken));
      wait_settled(25000.0, reached);
      check("first_lock", reached && stage_rstb && loads == 0 && taken == 3'b100,
            $sformatf("mean %.6f GHz over 16 feedback periods, stage_rstb %b, %0d loads, output stage holds %b",
                      mean_hz / 1e9, stage_rstb, loads, taken));

      write_register(CONTROL, control_word(0, 2'd3, 0));
      @(negedge clock);
      check("disabled", !en && !rstb && !stage_rstb && preset && m3 && taken == 3'b100,
            $sformatf("en %b, rstb %b, stage_rstb %b, preset %b, output stage holds %b", en, rstb, stage_rstb, preset,
                      taken));
      #1000;
      write_register(CONTROL, control_word(1, 2'd3, 0));
      wait_state(SEARCH, 3000.0, reached);
      repeat (2) @(negedge clock);
      check("restart_mode", reached && !stage_rstb && loads == 0 && taken == 3'b100,
            $sformatf("stage_rstb %b, %0d loads, output stage holds %b", stage_rstb, loads, taken));
      wait_settled(25000.0, reached);
      read_register(STATUS, status);
      check("second_lock", reached && status[2] && !status[3] && stage_rstb,
            $sformatf("status %b, stage_rstb %b", status, stage_rstb));
      check_stage_edges(2, 1);
    end

    else $fatal(1, "logic_tb: no case named %s", case_name);

    $display("failures = %0d", failures);
    $display("end");
    $finish;
  end

endmodule
