// Register block

`timescale 1ns/1ps

module registers (
  input  logic       clock,
  input  logic       reset_n,
  input  logic [1:0] address,
  input  logic       write_enable,
  input  logic [7:0] write_data,
  output logic [7:0] read_data,
  output logic       enable,
  output logic       recalibrate,
  output logic       override,
  output logic [3:0] bank_code,
  output logic       m1,
  output logic       m2,
  output logic       m3,
  output logic       load,
  input  logic       stage_rstb,
  input  logic       locked,
  input  logic       lost,
  input  logic       cal_done,
  input  logic       cal_error,
  input  logic [2:0] state,
  input  logic [3:0] code
);

  localparam logic [1:0] CONTROL = 2'd0, BANK = 2'd1, STATUS = 2'd2, CODE = 2'd3;

  logic [1:0] mode;
  logic       lock_lost;
  logic       mode_written;

  // Control, bank and the one-hot mode to the output stage
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      enable <= 1'b0;
      recalibrate <= 1'b0;
      mode <= 2'd1;
      {m3, m2, m1} <= 3'b001;
      override <= 1'b0;
      bank_code <= 4'b1000;
      mode_written <= 1'b0;
    end
    else begin
      recalibrate <= 1'b0;
      mode_written <= 1'b0;
      if (write_enable && address == CONTROL) begin
        enable <= write_data[0];
        recalibrate <= write_data[1];
        mode <= write_data[3:2];
        m1 <= write_data[3:2] == 2'd1;
        m2 <= write_data[3:2] == 2'd2;
        m3 <= write_data[3:2] == 2'd3;
        override <= write_data[4];
        mode_written <= write_data[3:2] != mode;
      end
      if (write_enable && address == BANK) bank_code <= write_data[3:0];
    end

  // Status: lock_lost is sticky, cleared by writing 1, and a new loss wins over the clear
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) lock_lost <= 1'b0;
    else if (lost) lock_lost <= 1'b1;
    else if (write_enable && address == STATUS && write_data[1]) lock_lost <= 1'b0;

  // Load one cycle after the mode settles. The output stage takes the mode as a level while
  // stage_rstb is low, so no load is issued then.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) load <= 1'b0;
    else load <= mode_written && stage_rstb;

  // Read port, registered
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) read_data <= '0;
    else
      case (address)
        CONTROL: read_data <= {3'b000, override, mode, 1'b0, enable};
        BANK:    read_data <= {4'b0000, bank_code};
        STATUS:  read_data <= {1'b0, state, cal_error, cal_done, lock_lost, locked};
        default: read_data <= {4'b0000, code};
      endcase

endmodule
