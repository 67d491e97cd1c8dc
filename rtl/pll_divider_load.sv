// Transfer of P and S to the feedback counters through a synchronised toggle.
`timescale 1ns / 1ps

module pll_divider_load (
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic       fb_clk,
  input  logic       fb_rst_n,
  input  logic [3:0] p_set,
  input  logic       s_set,
  output logic       ready,      // ref domain, the counters hold p_set and s_set
  output logic [3:0] p,          // fb domain
  output logic       s
);

  localparam logic [4:0] RESET_VALUE = {1'b0, 4'd8};

  // REQUEST
  // The staged value changes only while no transfer is in flight, so the fb domain never
  // samples it while it moves.
  logic [4:0] staged;
  logic       request, done, done_sync;
  logic       idle;

  pll_sync done_sync_i (.clk(ref_clk), .rst_n(ref_rst_n), .d(done), .q(done_sync));

  assign idle  = (request == done_sync);
  assign ready = idle && (staged == {s_set, p_set});

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      staged  <= RESET_VALUE;
      request <= 1'b0;
    end else if (idle && staged != {s_set, p_set}) begin
      staged  <= {s_set, p_set};
      request <= ~request;
    end

  // LOAD ON THE FEEDBACK EDGE
  // The fb rising edge is the counters' terminal count, so the new value is in place for the next count.
  logic request_sync;

  pll_sync request_sync_i (.clk(fb_clk), .rst_n(fb_rst_n), .d(request), .q(request_sync));

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      p    <= RESET_VALUE[3:0];
      s    <= RESET_VALUE[4];
      done <= 1'b0;
    end else if (request_sync != done) begin
      p    <= staged[3:0];
      s    <= staged[4];
      done <= request_sync;
    end

endmodule
