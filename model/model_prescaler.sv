// 2/3 prescaler: pclk rises every two ring periods, or three when mc is high at the edge that raises it.
`timescale 1ns / 1fs

module model_prescaler (
  input  logic clk,
  input  logic mc,
  output logic pclk
);

  real delay;          // s, clk rising to pclk rising
  int  count = 0;
  int  modulus = 2;

  initial begin
    delay = model_params::get("prescaler_delay");
    pclk = 1'b1;
  end

  // pclk is low for the last ring period of every cycle
  always @(posedge clk) begin
    count = count + 1;
    if (count == modulus) begin
      count = 0;
      modulus = mc ? 3 : 2;
      pclk <= #(delay * 1.0e9) 1'b1;
    end else if (count == modulus - 1)
      pclk <= #(delay * 1.0e9) 1'b0;
  end

endmodule
