// Program and swallow counters: fb period of P pclk cycles, one of them stretched when S is set.
`timescale 1ns / 1fs

module model_counters (
  input  logic       pclk,
  input  logic [3:0] p,
  input  logic       s,
  output logic       mc,
  output logic       fb
);

  real delay;          // s, pclk rising to fb rising
  int  state = 0;      // 0 and 10 to 15 are unused and give terminal count, as in the circuit

  initial begin
    delay = model_params::get("counters_delay");
    mc = 1'b0;
    fb = 1'b0;
  end

  // P and S are taken at terminal count
  always @(posedge pclk) begin
    if (state <= 1 || state >= 10) begin
      state = p;
      fb <= #(delay * 1.0e9) 1'b1;
      mc <= #(delay * 1.0e9) s;
    end else begin
      state = state - 1;
      fb <= #(delay * 1.0e9) 1'b0;
      mc <= #(delay * 1.0e9) 1'b0;
    end
  end

endmodule
