// Control logic of the fabric clock PLL, clocked by the reference with feedback-domain parts.
`timescale 1ns / 1ps

module pll_logic (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,      // power-on reset, asserted low, asynchronous
  input  logic       reg_wr,     // register write strobe, ref domain
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,  // register at reg_addr
  output logic [3:0] band,
  output logic       hold,
  output logic       pump_en,
  output logic       lock,
  output logic       out_en,
  output logic [3:0] p,
  output logic       s,
  output logic       lor,
  output logic       cal_fail
);

  // RESETS
  logic ref_rst_n, fb_rst_n;

  pll_reset_sync ref_reset_i (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  pll_reset_sync fb_reset_i  (.clk(fb_clk),  .rst_n(rst_n), .rst_sync_n(fb_rst_n));

  // REGISTERS
  logic       start, out_en_set, spread, restart;
  logic [3:0] p_set;
  logic       s_set;
  logic       override_en;
  logic [3:0] override_band;
  logic       lock_q, lor_sync, spreading_sync;

  pll_regs regs_i (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .wr(reg_wr), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
    .lock(lock_q & ~lor_sync), .lor(lor_sync), .cal_fail(cal_fail), .band(band), .spreading(spreading_sync),
    .start(start), .out_en(out_en_set), .spread(spread), .p_set(p_set), .s_set(s_set),
    .override_en(override_en), .override_band(override_band), .restart(restart)
  );

  // DIVIDER SETTING
  logic       divider_ready;
  logic [3:0] p_load;
  logic       s_load;

  pll_divider_load divider_i (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .fb_clk(fb_clk), .fb_rst_n(fb_rst_n),
    .p_set(p_set), .s_set(s_set), .ready(divider_ready), .p(p_load), .s(s_load)
  );

  // FEEDBACK COUNT
  logic [7:0] edges;

  pll_fb_counter fb_counter_i (
    .fb_clk(fb_clk), .fb_rst_n(fb_rst_n), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .edges(edges)
  );

  // BAND SEARCH
  logic search_run, search_done, search_fail;

  pll_band_search search_i (
    .clk(ref_clk), .rst_n(ref_rst_n), .run(search_run),
    .override_en(override_en), .override_band(override_band), .edges(edges),
    .code(band), .done(search_done), .fail(search_fail)
  );

  // LOCK DETECT
  logic detect_run, locked, lost;

  pll_lock_detect lock_detect_i (
    .clk(ref_clk), .rst_n(ref_rst_n), .run(detect_run), .edges(edges), .locked(locked), .lost(lost)
  );

  // LOSS OF REFERENCE
  logic ack, lor_next;

  pll_lor_detect lor_detect_i (
    .fb_clk(fb_clk), .fb_rst_n(fb_rst_n), .ref_clk(ref_clk), .rst_n(rst_n), .ack(ack), .lor(lor),
    .lor_next(lor_next)
  );

  pll_sync lor_sync_i (.clk(ref_clk), .rst_n(ref_rst_n), .d(lor), .q(lor_sync));

  // SEQUENCER
  logic pump_q;

  pll_sequencer sequencer_i (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .start(start), .out_en_set(out_en_set), .restart(restart), .divider_ready(divider_ready),
    .search_done(search_done), .search_fail(search_fail), .locked(locked), .lost(lost), .lor_sync(lor_sync),
    .hold(hold), .pump_en(pump_q), .lock(lock_q), .out_en(out_en), .cal_fail(cal_fail),
    .search_run(search_run), .detect_run(detect_run), .ack(ack)
  );

  // SPREAD SPECTRUM
  logic spreading;

  pll_spread spread_i (
    .clk(fb_clk), .rst_n(fb_rst_n), .spread(spread), .locked(lock_q), .lor(lor), .lor_next(lor_next),
    .p_set(p_load), .s_set(s_load), .p(p), .s(s), .spreading(spreading)
  );

  pll_sync spreading_sync_i (.clk(ref_clk), .rst_n(ref_rst_n), .d(spreading), .q(spreading_sync));

  // The flag tri-states the pump and drops lock at once, without waiting for the reference domain.
  assign pump_en = pump_q & ~lor;
  assign lock    = lock_q & ~lor;

endmodule
