// Free-running Gray counter

`timescale 1ns/1ps

module gray_counter #(
  parameter int WIDTH = 16
) (
  input  logic             clock,
  input  logic             reset_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] next;

  assign next = count + 1'b1;

  // Register the Gray form, so exactly one bit moves on each edge
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      count <= '0;
      gray <= '0;
    end
    else begin
      count <= next;
      gray <= next ^ (next >> 1);
    end

endmodule
