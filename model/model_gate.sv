// Output gate: out_en through a two-flop synchroniser on the falling ring edge, latch and AND.
`timescale 1ns / 1fs

module model_gate (
  input  logic clkp,
  input  logic out_en,
  output logic clkout
);

  logic sync1 = 1'b0, sync2 = 1'b0, enable = 1'b0;

  // SYNCHRONISER
  always @(negedge clkp) begin
    sync1 <= out_en;
    sync2 <= sync1;
  end

  // LATCH, OPEN WHILE THE CLOCK IS LOW
  always @* if (!clkp) enable = sync2;

  assign clkout = clkp & enable;

endmodule
