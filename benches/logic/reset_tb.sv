// Logic reset testbench

`timescale 1ns/1ps

module reset_tb;

  localparam logic [2:0] TRACK = 3'd4;

  logic       reference = 0, reset_n, f16 = 0;
  logic [1:0] address;
  logic       write_enable;
  logic [7:0] write_data;
  logic [7:0] read_data;
  logic       clock, en, preset, m1, m2, m3, load, rstb, stage_rstb;
  logic [3:0] band;
  logic [20:0] outputs, unknown = '0;
  logic       watching = 0;
  integer     failures = 0;

  sawyer_logic dut (
    .reference(reference), .reset_n(reset_n), .f16(f16),
    .address(address), .write_enable(write_enable), .write_data(write_data), .read_data(read_data),
    .clock(clock), .en(en), .preset(preset), .band(band), .m1(m1), .m2(m2), .m3(m3), .load(load), .rstb(rstb),
    .stage_rstb(stage_rstb)
  );

  assign outputs = {read_data, clock, en, preset, band, m1, m2, m3, load, rstb, stage_rstb};

  // 125 MHz reference, and f16 at exactly twice it while the oscillator runs and the divider is free
  always #4 reference = ~reference;
  always @(reference) if (en === 1'b1 && rstb === 1'b1) begin
    f16 = 1;
    #2 f16 = 0;
  end

  // Note every output bit that is ever unknown once reset has been applied
  always @(outputs or reference) if (watching) for (int k = 0; k < $bits(outputs); k++) if ($isunknown(outputs[k])) unknown[k] = 1;

  task automatic check(input string name, input logic condition, input string detail);
    if (condition) $display("check reset %s: pass (%s)", name, detail);
    else begin
      $display("check reset %s: FAIL (%s) at %.3f us", name, detail, $realtime / 1000.0);
      failures++;
    end
  endtask

  task automatic check_reset_values(input string name);
    check(name, en === 0 && preset === 1 && rstb === 0 && stage_rstb === 0 && load === 0 && band === 4'b1000
                && {m3, m2, m1} === 3'b001 && read_data === 8'h00 && clock === 0,
          $sformatf("en %b, preset %b, rstb %b, stage_rstb %b, load %b, band %b, m %b, read_data %h, clock %b",
                    en, preset, rstb, stage_rstb, load, band, {m3, m2, m1}, read_data, clock));
  endtask

  task automatic check_released(input string name);
    check(name, en === 0 && preset === 1 && rstb === 0 && stage_rstb === 0 && load === 0 && band === 4'b1000
                && {m3, m2, m1} === 3'b001 && read_data === 8'h04,
          $sformatf("en %b, preset %b, rstb %b, stage_rstb %b, load %b, band %b, m %b, read_data %h",
                    en, preset, rstb, stage_rstb, load, band, {m3, m2, m1}, read_data));
  endtask

  task automatic write_register(input logic [1:0] where, input logic [7:0] value);
    @(negedge clock);
    address = where;
    write_data = value;
    write_enable = 1;
    @(negedge clock);
    write_enable = 0;
  endtask

  // Reset with the register port unknown, then run through a start, a search and into tracking
  initial begin
    address = 'x;
    write_enable = 'x;
    write_data = 'x;
    #1 reset_n = 0;
    #1 watching = 1;
    check_reset_values("values_in_reset");
    repeat (8) @(posedge reference);
    address = 0;
    write_enable = 0;
    write_data = 0;
    #1 reset_n = 1;
    repeat (4) @(posedge clock);
    check_released("values_after_release");

    write_register(2'd0, 8'b0000_1101);
    wait (dut.state == TRACK);
    check("tracking", stage_rstb === 1, $sformatf("reached the lock detector's state, stage_rstb %b", stage_rstb));
    #2000;

    // Reset again while running, away from any clock edge
    #1.5 reset_n = 0;
    #0.5 check_reset_values("values_in_second_reset");
    repeat (8) @(posedge reference);
    reset_n = 1;
    repeat (16) @(posedge clock);
    check_released("values_after_second_release");

    $display("unknown_outputs = %0d", $countones(unknown));
    $display("failures = %0d", failures);
    $display("end");
    $finish;
  end

  // Stop a run that never reaches tracking
  initial begin
    #30000;
    check("tracking", 0, "no lock detector's state within 30 us");
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("failures = %0d", failures);
    $display("end");
    $finish;
  end

endmodule
