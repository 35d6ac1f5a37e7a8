// Start-up sequencer

`timescale 1ns/1ps

module sequencer #(
  parameter int START_CYCLES = 64,
  parameter int RESET_CYCLES = 16,
  parameter int RUN_COUNTS = 32,
  parameter int ACQUIRE_CYCLES = 256
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        recalibrate,
  input  logic        override,
  input  logic        retune,
  input  logic [15:0] f16_count,
  input  logic        search_done,
  input  logic        search_error,
  output logic        search_clear,
  output logic        search_start,
  output logic        en,
  output logic        preset,
  output logic        rstb,
  output logic        stage_rstb,
  output logic        arm,
  output logic [2:0]  state,
  output logic        cal_done,
  output logic        cal_error
);

  localparam logic [2:0] OFF = 3'd0, START = 3'd1, SEARCH = 3'd2, ACQUIRE = 3'd3, TRACK = 3'd4, ERROR = 3'd5;

  logic [8:0]  timer;
  logic [15:0] run_start;

  assign search_clear = state == OFF || state == START;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state <= OFF;
      timer <= '0;
      run_start <= '0;
      en <= 1'b0;
      preset <= 1'b1;
      rstb <= 1'b0;
      stage_rstb <= 1'b0;
      arm <= 1'b0;
      search_start <= 1'b0;
      cal_done <= 1'b0;
      cal_error <= 1'b0;
    end
    else begin
      search_start <= 1'b0;

      // Disable: stop the oscillator and hold the feedback divider and the output stage in reset
      if (!enable) begin
        state <= OFF;
        en <= 1'b0;
        preset <= 1'b1;
        rstb <= 1'b0;
        stage_rstb <= 1'b0;
        arm <= 1'b0;
        cal_done <= 1'b0;
        cal_error <= 1'b0;
      end

      // Start from cold, or again from the preset on recalibrate with the feedback divider running.
      // The output stage stays in reset until the preset is released, so clk_out never carries the search.
      else if (state == OFF || recalibrate) begin
        state <= START;
        timer <= '0;
        en <= 1'b1;
        preset <= 1'b1;
        stage_rstb <= 1'b0;
        arm <= 1'b0;
        cal_done <= 1'b0;
        cal_error <= 1'b0;
      end

      else case (state)
        // rstb also resets the feedback divider, so f16 is only watched once rstb is high
        START: begin
          timer <= timer + 1'b1;
          if (timer == 9'(RESET_CYCLES - 1)) rstb <= 1'b1;
          if (timer == 9'(START_CYCLES / 2 - 1)) run_start <= f16_count;
          if (timer == 9'(START_CYCLES - 1)) begin
            timer <= '0;
            if (f16_count - run_start >= 16'(RUN_COUNTS)) begin
              if (override) begin
                state <= ACQUIRE;
                preset <= 1'b0;
                stage_rstb <= 1'b1;
              end
              else begin
                state <= SEARCH;
                search_start <= 1'b1;
              end
            end

            // No clock from the divider: reset it again and wait another start step
            else rstb <= 1'b0;
          end
        end

        SEARCH:
          if (search_done) begin
            cal_done <= 1'b1;
            if (search_error) begin
              state <= ERROR;
              cal_error <= 1'b1;
            end
            else begin
              state <= ACQUIRE;
              timer <= '0;
              preset <= 1'b0;
              stage_rstb <= 1'b1;
            end
          end

        ACQUIRE:
          if (retune) timer <= '0;
          else if (timer == 9'(ACQUIRE_CYCLES - 1)) begin
            state <= TRACK;
            arm <= 1'b1;
          end
          else timer <= timer + 1'b1;

        TRACK:
          if (retune) begin
            state <= ACQUIRE;
            timer <= '0;
            arm <= 1'b0;
          end

        default: ;
      endcase
    end

endmodule
