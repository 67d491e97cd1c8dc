// Spread-spectrum modulator in the feedback domain: a triangular profile into a MASH 1-1.
`timescale 1ns / 1ps

module pll_spread (
  input  logic        clk,              // fb
  input  logic        rst_n,
  input  logic        spread,           // ref domain, control register bit
  input  logic        locked,           // ref domain, sequencer in the locked state
  input  logic        lor,
  input  logic        lor_next,         // next state of lor
  input  logic [3:0]  p_set,            // register's P and S as loaded in the fb domain
  input  logic        s_set,
  output logic [3:0]  p,                // to the counters
  output logic        s,
  output logic        spreading         // profile or modulator busy
);

  localparam logic [11:0] RAMP_TOP = 12'd3813;   // half of the 7626-cycle period
  localparam logic [3:0]  P_LOW    = 4'd6;       // N = 12 to 18 keep N - 2 to N + 1 within 10 to 19
  localparam logic [3:0]  P_HIGH   = 4'd9;

  // SYNCHRONISERS
  // The bit and the locked state cross separately, so that a cleared bit ramps down while a lost
  // lock stops at once.
  logic spread_sync, locked_sync;

  pll_sync spread_sync_i (.clk(clk), .rst_n(rst_n), .d(spread), .q(spread_sync));
  pll_sync locked_sync_i (.clk(clk), .rst_n(rst_n), .d(locked), .q(locked_sync));

  // START AND ABORT
  // The flag's next state stops the modulator on the edge that sets lor. After an abort the mode
  // waits for the locked state to fall, because lor can clear one fb edge before the acknowledge's
  // drop of the locked state comes through its own synchroniser.
  logic       abort, offered, armed, start;
  logic       active;                   // profile running
  logic [1:0] stage_valid;              // a sample in the first and the second accumulator
  logic       running;                  // p and s come from the modulator

  assign abort   = !locked_sync || lor_next;
  assign offered = p_set >= P_LOW && !(p_set == P_HIGH && s_set);
  assign start   = !abort && armed && spread_sync && offered && !spreading;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      armed       <= 1'b0;
      stage_valid <= '0;
      running     <= 1'b0;
      spreading   <= 1'b0;
    end else begin
      armed       <= !locked_sync || armed && !lor;
      stage_valid <= abort ? 2'b00 : {stage_valid[0], active};
      running     <= !abort && stage_valid[1];
      spreading   <= !abort && (start || active || stage_valid != 2'b00);
    end

  // PROFILE
  // r counts 0 to 3813 and back to 1. A cleared bit turns it down at once and stops it at 0.
  logic [11:0] ramp;                    // r
  logic        falling;
  logic [19:0] offset;                  // 11 N r, in 2^-23 ring periods
  logic [4:0]  n;
  logic [7:0]  step;                    // 11 N

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      active  <= 1'b0;
      ramp    <= '0;
      falling <= 1'b0;
      offset  <= '0;
      n       <= 5'd16;
      step    <= '0;
    end else if (abort) begin
      active <= 1'b0;
    end else if (start) begin
      active  <= 1'b1;
      ramp    <= '0;
      falling <= 1'b0;
      offset  <= '0;
      n       <= {p_set, s_set};
      step    <= 8'd11 * {3'b0, p_set, s_set};
    end else if (active) begin
      if (ramp == '0) begin
        if (spread_sync) begin
          ramp    <= 12'd1;
          falling <= 1'b0;
          offset  <= offset + 20'(step);
        end else begin
          active <= 1'b0;
        end
      end else if (falling || !spread_sync || ramp == RAMP_TOP) begin
        ramp    <= ramp - 1'b1;
        falling <= 1'b1;
        offset  <= offset - 20'(step);
      end else begin
        ramp   <= ramp + 1'b1;
        offset <= offset + 20'(step);
      end
    end

  // MODULATOR
  // The input is x = N 2^23 - offset. Subtracting the offset from the first accumulator gives its
  // fraction, and the borrow takes the integer part to N - 1. The second accumulator adds the first
  // one's registered sum, so the borrow waits a cycle to match its carry.
  logic [22:0] first, second;
  logic        borrow, borrow_delayed, carry, carry_delayed;
  logic [19:0] offset_first, offset_second;     // offset of the sample in each accumulator
  logic [23:0] difference, sum;
  logic [4:0]  n_out;

  assign difference = {1'b0, first} - {4'b0, offset};
  assign sum        = {1'b0, second} + {1'b0, first};
  assign n_out      = n - 5'(borrow_delayed) + 5'(carry) - 5'(carry_delayed);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first          <= '0;
      second         <= '0;
      borrow         <= 1'b0;
      borrow_delayed <= 1'b0;
      carry          <= 1'b0;
      carry_delayed  <= 1'b0;
      offset_first   <= '0;
      offset_second  <= '0;
    end else if (start) begin
      first          <= '0;
      second         <= '0;
      borrow         <= 1'b0;
      borrow_delayed <= 1'b0;
      carry          <= 1'b0;
      carry_delayed  <= 1'b0;
    end else if (spreading) begin
      first          <= difference[22:0];
      borrow         <= difference[23];
      second         <= sum[22:0];
      carry          <= sum[23];
      borrow_delayed <= borrow;
      carry_delayed  <= carry;
      offset_first   <= offset;
      offset_second  <= offset_first;
    end

  // OUTPUT
  // The offset held after fb edge j reaches p, s and period_offset on edge j + 3, and the counters
  // divide by that N_out from edge j + 4. Testbenches read period_offset on an fb rising edge, where
  // it is the offset of the period that the edge begins, whose ideal length is
  // N - period_offset / 2^23 ring periods.
  logic [3:0]  p_out;
  logic        s_out;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [19:0] period_offset;           // read by testbenches only
  /* verilator lint_on UNUSEDSIGNAL */

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      p_out         <= 4'd8;
      s_out         <= 1'b0;
      period_offset <= '0;
    end else begin
      p_out         <= n_out[4:1];
      s_out         <= n_out[0];
      period_offset <= !abort && stage_valid[1] ? offset_second : '0;
    end

  assign p = running ? p_out : p_set;
  assign s = running ? s_out : s_set;

endmodule
