// Real-number model of the fabric clock PLL, with parameters read from +params=FILE.
`timescale 1ns / 1fs

module pll_model (
  input  logic       ref_clk,
  input  logic [3:0] band,
  input  logic       hold,
  input  logic       pump_en,
  input  logic       lock,
  input  logic       out_en,
  input  logic [3:0] p,
  input  logic       s,
  output logic       fb_clk,
  output logic       clkout
);

  real vctrl, vc1, f_out;   // V, V, Hz

  logic ready, clkp, pclk, mc;
  real  vmid, current, ring_vctrl, filter_vctrl, filter_vc1;
  int   segment;
  real  start, area0, level, slope, fast, fast_rate, slow, slow_rate;

  model_bias bias (.ready(ready), .vmid(vmid));

  model_detector_pump detector_pump (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .pump_en(pump_en), .lock(lock), .pclk(pclk),
    .ready(ready), .vctrl(filter_vctrl), .current(current)
  );

  model_filter filter (
    .current(current), .hold(hold), .vmid(vmid),
    .segment(segment), .start(start), .area0(area0), .level(level), .slope(slope),
    .fast(fast), .fast_rate(fast_rate), .slow(slow), .slow_rate(slow_rate),
    .vctrl(filter_vctrl), .vc1(filter_vc1)
  );

  model_ring ring (
    .enable(ready), .band(band),
    .segment(segment), .start(start), .area0(area0), .level(level), .slope(slope),
    .fast(fast), .fast_rate(fast_rate), .slow(slow), .slow_rate(slow_rate),
    .clkp(clkp), .f_out(f_out), .vctrl(ring_vctrl)
  );

  model_prescaler prescaler (.clk(clkp), .mc(mc), .pclk(pclk));

  model_counters counters (.pclk(pclk), .p(p), .s(s), .mc(mc), .fb(fb_clk));

  model_gate gate (.clkp(clkp), .out_en(out_en), .clkout(clkout));

  // whichever sample of the trajectory came last
  always @(filter_vctrl) vctrl = filter_vctrl;
  always @(ring_vctrl) vctrl = ring_vctrl;
  always @(filter_vc1) vc1 = filter_vc1;

endmodule
