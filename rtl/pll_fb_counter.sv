// Free-running count of feedback edges, Gray-coded in the fb domain and read on the reference's falling edge.
`timescale 1ns / 1ps

module pll_fb_counter #(
  parameter int WIDTH = 8
) (
  input  logic             fb_clk,
  input  logic             fb_rst_n,
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  output logic [WIDTH-1:0] edges      // binary, ref domain
);

  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] gray_code);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = gray_code[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      value[i] = value[i+1] ^ gray_code[i];
    return value;
  endfunction

  function automatic logic [WIDTH-1:0] to_gray(input logic [WIDTH-1:0] value);
    return value ^ (value >> 1);
  endfunction

  // GRAY COUNT
  logic [WIDTH-1:0] gray;

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) gray <= '0;
    else           gray <= to_gray(to_binary(gray) + 1'b1);

  // SYNCHRONISER
  // Both stages sample on the falling edge, half a period from the feedback edges when locked.
  logic [WIDTH-1:0] gray_meta, gray_sync;

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) edges <= '0;
    else            edges <= to_binary(gray_sync);

endmodule
