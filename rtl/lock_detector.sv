// Lock detector

`timescale 1ns/1ps

module lock_detector #(
  parameter int WINDOW = 1024,
  parameter int WINDOWS = 4
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        arm,
  input  logic [15:0] f16_count,
  input  logic [15:0] reference_count,
  output logic        locked,
  output logic        lost
);

  localparam int HOLD = WINDOW * WINDOWS;
  localparam int HOLD_BITS = $clog2(HOLD);

  logic [15:0] difference, anchor, moved;
  logic [HOLD_BITS-1:0] held;
  logic far;

  // f16 runs at twice the reference in lock, so this difference stays put
  assign difference = f16_count - {reference_count[14:0], 1'b0};
  assign moved = difference - anchor;
  assign far = $signed(moved) > 16'sd1 || $signed(moved) < -16'sd1;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      anchor <= '0;
      held <= '0;
      locked <= 1'b0;
      lost <= 1'b0;
    end
    else begin
      lost <= 1'b0;
      if (!arm) begin
        anchor <= difference;
        held <= '0;
        locked <= 1'b0;
      end

      // A move of two counts is a slip: report it and start holding again from here
      else if (far) begin
        anchor <= difference;
        held <= '0;
        locked <= 1'b0;
        lost <= 1'b1;
      end
      else if (held == HOLD_BITS'(HOLD - 1)) locked <= 1'b1;
      else held <= held + 1'b1;
    end

endmodule
