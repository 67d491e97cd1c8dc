// Band search by feedback counts with the control voltage held at vmid.
`timescale 1ns / 1ps

module pll_band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,            // low clears the search, the code and fail hold
  input  logic       override_en,
  input  logic [3:0] override_band,
  input  logic [7:0] edges,          // free-running feedback count
  output logic [3:0] code,
  output logic       done,
  output logic       fail
);

  localparam logic [5:0] SETTLE_END = 6'd7;    // settle for 8 cycles after a new code
  localparam logic [5:0] STEP_END   = 6'd39;   // then count over 32 cycles
  localparam logic [7:0] TARGET     = 8'd32;
  localparam logic [7:0] REACH      = 8'd4;    // counts a band can pull by vctrl
  localparam logic [2:0] LAST_STEP  = 3'd4;    // four binary steps and the neighbour

  logic       launched;
  logic [2:0] step;
  logic [5:0] cycle;
  logic [3:0] result;                          // bits decided so far
  logic [7:0] first_edges;
  logic [3:0] best_code;
  logic [7:0] best_error;

  // STEP RESULT
  logic [7:0] count, error;
  logic       fast;                            // count at or above the target
  logic       better;
  logic [3:0] kept, next_code, win_code;
  logic [7:0] win_error;

  always_comb begin
    count  = edges - first_edges;
    fast   = count >= TARGET;
    error  = fast ? count - TARGET : TARGET - count;
    better = step == 3'd0 || error < best_error;
    kept   = fast ? code : result;

    // Steps 0 to 3 set one bit each from the top. Step 4 measures the neighbour of the last trial
    // on the side its count points to, which reaches code 0 when every trial counted low.
    if (step < 3'd3)
      next_code = kept | (4'b0100 >> step);
    else if (fast)
      next_code = code == 4'd15 ? code : code + 4'd1;
    else
      next_code = code - 4'd1;

    win_code  = better ? code : best_code;
    win_error = better ? error : best_error;
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code        <= 4'd8;
      done        <= 1'b0;
      fail        <= 1'b0;
      launched    <= 1'b0;
      step        <= '0;
      cycle       <= '0;
      result      <= '0;
      first_edges <= '0;
      best_code   <= '0;
      best_error  <= '0;
    end else if (!run) begin
      done     <= 1'b0;
      launched <= 1'b0;
    end else if (!launched) begin
      launched <= 1'b1;
      step     <= '0;
      cycle    <= '0;
      result   <= '0;
      fail     <= 1'b0;
      if (override_en) begin
        code <= override_band;
        done <= 1'b1;
      end else begin
        code <= 4'd8;
      end
    end else if (!done) begin
      cycle <= cycle + 1'b1;
      if (cycle == SETTLE_END)
        first_edges <= edges;
      if (cycle == STEP_END) begin
        cycle      <= '0;
        step       <= step + 1'b1;
        result     <= kept;
        best_code  <= win_code;
        best_error <= win_error;
        if (step == LAST_STEP) begin
          code <= win_code;
          fail <= (win_code == 4'd0 || win_code == 4'd15) && win_error > REACH;
          done <= 1'b1;
        end else begin
          code <= next_code;
        end
      end
    end

endmodule
