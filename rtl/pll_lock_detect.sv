// Lock and loss-of-lock detection by feedback counts over 32 reference cycles.
`timescale 1ns / 1ps

module pll_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,        // low clears the detector
  input  logic [7:0] edges,      // free-running feedback count
  output logic       locked,
  output logic       lost        // held until run falls
);

  localparam logic [4:0] WINDOW_END = 5'd31;
  localparam logic [7:0] TARGET     = 8'd32;
  localparam logic [2:0] LOCK_COUNT = 3'd4;

  logic [4:0] cycle;
  logic [7:0] first_edges;
  logic [2:0] good;                       // consecutive exact windows
  logic signed [2:0] slip;                // feedback minus reference counts since lock

  // WINDOW RESULT
  logic [7:0]        count;
  logic signed [8:0] error;
  logic signed [9:0] slip_next;
  logic              exact, window_off, slipped;

  always_comb begin
    count      = edges - first_edges;
    error      = $signed({1'b0, count}) - $signed({1'b0, TARGET});
    slip_next  = 10'(slip) + 10'(error);
    exact      = error == 9'sd0;
    window_off = error >= 9'sd2 || error <= -9'sd2;
    slipped    = slip_next >= 10'sd2 || slip_next <= -10'sd2;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle       <= '0;
      first_edges <= '0;
      good        <= '0;
      slip        <= '0;
      locked      <= 1'b0;
      lost        <= 1'b0;
    end else if (!run) begin
      cycle       <= '0;
      first_edges <= edges;
      good        <= '0;
      slip        <= '0;
      locked      <= 1'b0;
      lost        <= 1'b0;
    end else if (!lost) begin
      cycle <= cycle + 1'b1;
      if (cycle == WINDOW_END) begin
        first_edges <= edges;
        if (!locked) begin
          good <= exact ? good + 1'b1 : '0;
          if (exact && good == LOCK_COUNT - 1'b1) locked <= 1'b1;
        end else if (window_off || slipped) begin
          locked <= 1'b0;
          lost   <= 1'b1;
        end else begin
          slip <= slip_next[2:0];
        end
      end
    end

endmodule
