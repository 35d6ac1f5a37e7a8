// Gray count synchroniser

`timescale 1ns/1ps

module gray_sync #(
  parameter int WIDTH = 16
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] first, second;

  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] result;
    result[WIDTH-1] = code[WIDTH-1];
    for (int k = WIDTH - 2; k >= 0; k--) result[k] = result[k+1] ^ code[k];
    return result;
  endfunction

  // Two flops against metastability, then back to binary
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      first <= '0;
      second <= '0;
      count <= '0;
    end
    else begin
      first <= gray;
      second <= first;
      count <= to_binary(second);
    end

endmodule
