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

  localparam logic [6:0] SETTLE_END   = 7'd7;    // settle for 8 cycles after a new code
  localparam logic [6:0] COARSE_END   = 7'd39;   // then count over 32 cycles
  localparam logic [6:0] FINE_END     = 7'd71;   // or over 64 in the last two steps
  localparam logic [7:0] COARSE_TARGET = 8'd32;
  localparam logic [7:0] FINE_TARGET  = 8'd64;
  localparam logic [2:0] FINE_STEP    = 3'd3;
  localparam logic [2:0] LAST_STEP    = 3'd4;    // four binary steps and the neighbour

  // An end band that misses the target by more than this cannot be pulled there at ss, where the
  // window moves band 0 up by 10.1% (5.9 counts of 64) and band 15 down by 8.2% (5.7 counts).
  // A count of 57 or 71 is beyond both with the count's own error of one.
  localparam logic [7:0] REACH = 8'd6;

  logic       launched;
  logic [2:0] step;
  logic [6:0] cycle;
  logic [3:0] result;                          // bits decided so far
  logic [7:0] first_edges;
  logic [3:0] fine_code;                       // code and count of step 3
  logic [7:0] fine_count;

  // STEP RESULT
  logic       fine;
  logic [6:0] step_end;
  logic [7:0] target, count, error, fine_error;
  logic       fast;                            // count at or above the target
  logic       take_last;
  logic [3:0] kept, next_code, win_code;
  logic [7:0] win_error;

  always_comb begin
    fine     = step >= FINE_STEP;
    step_end = fine ? FINE_END : COARSE_END;
    target   = fine ? FINE_TARGET : COARSE_TARGET;
    count    = edges - first_edges;
    fast     = count >= target;
    error    = fast ? count - target : target - count;
    kept     = fast ? code : result;

    // Steps 0 to 3 set one bit each from the top, so step 3's code is odd. Step 4 measures its
    // neighbour on the side the count points to, which reaches code 0 when every trial counted low.
    if (step < FINE_STEP)
      next_code = kept | (4'b0100 >> step);
    else if (fast)
      next_code = code == 4'd15 ? code : code + 4'd1;
    else
      next_code = code - 4'd1;

    // The target lies between the codes of steps 3 and 4. On a tie the code that counted low wins,
    // because the window pulls a band further up than down at ss.
    fine_error = fine_count >= FINE_TARGET ? fine_count - FINE_TARGET : FINE_TARGET - fine_count;
    take_last  = error < fine_error || (error == fine_error && !fast);
    win_code   = take_last ? code : fine_code;
    win_error  = take_last ? error : fine_error;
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
      fine_code   <= '0;
      fine_count  <= '0;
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
      if (cycle == step_end) begin
        cycle  <= '0;
        step   <= step + 1'b1;
        result <= kept;
        if (step == FINE_STEP) begin
          fine_code  <= code;
          fine_count <= count;
        end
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
