// Band search

`timescale 1ns/1ps

module band_search #(
  parameter int SETTLE_CYCLES = 10,
  parameter int SHORT_WINDOW = 64,
  parameter int LONG_WINDOW = 128,
  parameter int PULL_COUNTS = 3
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        clear,
  input  logic        start,
  input  logic [15:0] f16_count,
  output logic [3:0]  code,
  output logic        done,
  output logic        error
);

  // f16 runs at four times the logic clock when the oscillator is on target
  localparam logic [15:0] SHORT_TARGET = 16'(4 * SHORT_WINDOW);
  localparam logic [15:0] LONG_TARGET = 16'(4 * LONG_WINDOW);
  localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, COUNT = 2'd2;

  logic [1:0]  phase;
  logic [7:0]  timer;
  logic [1:0]  bit_index;
  logic        neighbour;
  logic [15:0] start_count, first_count;
  logic [3:0]  first_code;
  logic [15:0] counted;
  logic        long_window, high;

  assign counted = f16_count - start_count;
  assign long_window = bit_index == 2'd0 || neighbour;
  assign high = counted > (long_window ? LONG_TARGET : SHORT_TARGET);

  function automatic logic [15:0] distance(input logic [15:0] count);
    return count > LONG_TARGET ? count - LONG_TARGET : LONG_TARGET - count;
  endfunction

  // An end code is an error when the target lies beyond its count by more than the varactor's pull
  function automatic logic beyond_reach(input logic [3:0] pick, input logic [15:0] count);
    return (pick == 4'd15 && count > LONG_TARGET + 16'(PULL_COUNTS))
        || (pick == 4'd0 && count + 16'(PULL_COUNTS) < LONG_TARGET);
  endfunction

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase <= IDLE;
      timer <= '0;
      bit_index <= 2'd3;
      neighbour <= 1'b0;
      start_count <= '0;
      first_count <= '0;
      first_code <= 4'b1000;
      code <= 4'b1000;
      done <= 1'b0;
      error <= 1'b0;
    end
    else begin
      done <= 1'b0;

      // Park on the middle code between searches
      if (clear) begin
        phase <= IDLE;
        code <= 4'b1000;
        error <= 1'b0;
      end
      else if (start) begin
        phase <= SETTLE;
        timer <= 8'(SETTLE_CYCLES - 1);
        bit_index <= 2'd3;
        neighbour <= 1'b0;
        code <= 4'b1000;
        error <= 1'b0;
      end
      else case (phase)
        SETTLE:
          if (timer != 0) timer <= timer - 1'b1;
          else begin
            start_count <= f16_count;
            timer <= 8'((long_window ? LONG_WINDOW : SHORT_WINDOW) - 1);
            phase <= COUNT;
          end

        COUNT:
          if (timer != 0) timer <= timer - 1'b1;

          // Keep whichever of the two codes counted nearer its target
          else if (neighbour) begin
            phase <= IDLE;
            done <= 1'b1;
            if (distance(counted) < distance(first_count)) error <= beyond_reach(code, counted);
            else begin
              code <= first_code;
              error <= beyond_reach(first_code, first_count);
            end
          end

          // Binary decision: a high count keeps the bit, since a higher code tunes lower
          else if (bit_index != 2'd0) begin
            if (!high) code[bit_index] <= 1'b0;
            code[bit_index - 1'b1] <= 1'b1;
            bit_index <= bit_index - 1'b1;
            timer <= 8'(SETTLE_CYCLES - 1);
            phase <= SETTLE;
          end

          // Last decision, then count the code on the far side of the crossing
          else begin
            first_code <= code;
            first_count <= counted;
            if (high && code == 4'd15) begin
              phase <= IDLE;
              done <= 1'b1;
              error <= beyond_reach(code, counted);
            end
            else begin
              code <= high ? code + 1'b1 : code - 1'b1;
              neighbour <= 1'b1;
              timer <= 8'(SETTLE_CYCLES - 1);
              phase <= SETTLE;
            end
          end

        default: ;
      endcase
    end

endmodule
