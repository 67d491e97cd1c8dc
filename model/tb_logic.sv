// Model testbench with the control logic: cold start, spread-spectrum entry, and a reference that stops low or high.
`timescale 1ns / 1fs

module tb_logic;

  localparam real PERIOD = 4.0;      // ns
  localparam real RESET_END = 10.0;  // ns, after the supply ramp

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       reg_wr = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic [3:0] band, p;
  logic       hold, pump_en, lock, out_en, s, lor, cal_fail;
  logic       fb_clk, clkout;

  real    stop_time, end_time, clk_from, spread_time;
  integer divide, stop_level, log;
  string  path;

  pll_logic logic_i (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n),
    .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .hold(hold), .pump_en(pump_en), .lock(lock), .out_en(out_en),
    .p(p), .s(s), .lor(lor), .cal_fail(cal_fail)
  );

  pll_model dut (
    .ref_clk(ref_clk), .band(band), .hold(hold), .pump_en(pump_en), .lock(lock), .out_en(out_en),
    .p(p), .s(s), .fb_clk(fb_clk), .clkout(clkout)
  );

  // SETTING
  initial begin
    if (!$value$plusargs("divide=%d", divide)) $fatal(1, "tb_logic: no +divide");
    if (!$value$plusargs("stop=%f", stop_time)) $fatal(1, "tb_logic: no +stop (ns, 0 for none)");
    if (!$value$plusargs("stop_level=%d", stop_level)) stop_level = 0;
    if (!$value$plusargs("end=%f", end_time)) $fatal(1, "tb_logic: no +end (ns)");
    if (!$value$plusargs("clk_from=%f", clk_from)) clk_from = end_time;
    if (!$value$plusargs("spread=%f", spread_time)) spread_time = 0.0;
    if (!$value$plusargs("log=%s", path)) $fatal(1, "tb_logic: no +log");
    if (divide < 10 || divide > 19) $fatal(1, "tb_logic: divide must be 10 to 19");
    log = $fopen(path, "w");
    if (log == 0) $fatal(1, "tb_logic: cannot write %s", path);
  end

  // RESET AND DIVIDER WRITE
  // rst_n is driven low at time 0, not initialised, so that the asynchronous resets see an edge.
  // The divider register resets to N = 16, so other ratios are written once after reset.
  initial begin
    rst_n = 1'b0;
    #(RESET_END) rst_n = 1'b1;
    if (divide != 16) begin
      repeat (4) @(posedge ref_clk);
      reg_addr <= 2'd1;
      reg_wdata <= {3'b000, 1'(divide % 2), 4'(divide / 2)};
      reg_wr <= 1'b1;
      @(posedge ref_clk);
      reg_wr <= 1'b0;
    end
  end

  // SPREAD-SPECTRUM REQUEST
  // 0x07 keeps start and out_en set, so the write restarts nothing.
  initial begin
    wait (spread_time > 0.0);
    #(spread_time);
    @(posedge ref_clk);
    reg_addr <= 2'd0;
    reg_wdata <= 8'h07;
    reg_wr <= 1'b1;
    $fdisplay(log, "write %.6f", $realtime * 1.0e3);
    @(posedge ref_clk);
    reg_wr <= 1'b0;
  end

  // REFERENCE
  // Stops after the first edge past stop_time that leaves it at stop_level.
  initial begin
    #(PERIOD / 2);
    forever begin
      ref_clk = 1'b1;
      if (stop_time > 0 && $realtime >= stop_time && stop_level == 1) break;
      #(PERIOD / 2) ref_clk = 1'b0;
      if (stop_time > 0 && $realtime >= stop_time && stop_level == 0) break;
      #(PERIOD / 2);
    end
    $fdisplay(log, "stop %.6f", $realtime * 1.0e3);
  end

  // RECORD
  always @(posedge ref_clk) $fdisplay(log, "ref %.6f", $realtime * 1.0e3);
  always @(negedge ref_clk) $fdisplay(log, "ref_fall %.6f", $realtime * 1.0e3);
  always @(posedge fb_clk) $fdisplay(log, "fb %.6f", $realtime * 1.0e3);
  always @(posedge dut.clkp) if ($realtime >= clk_from) $fdisplay(log, "clk %.6f", $realtime * 1.0e3);
  always @(lock) $fdisplay(log, "lock %.6f %0d", $realtime * 1.0e3, lock);
  always @(lor) $fdisplay(log, "lor %.6f %0d", $realtime * 1.0e3, lor);
  always @(band) $fdisplay(log, "band %.6f %0d", $realtime * 1.0e3, band);
  always @(cal_fail) $fdisplay(log, "cal_fail %.6f %0d", $realtime * 1.0e3, cal_fail);
  always @(posedge dut.detector_pump.kill) $fdisplay(log, "guard %.6f", $realtime * 1.0e3);

  // The offset is read before the edge's own updates, so it is the one of the period that begins there.
  always @(posedge fb_clk)
    if (spread_time > 0.0) $fdisplay(log, "offset %.6f %0d", $realtime * 1.0e3, logic_i.spread_i.period_offset);
  always @(logic_i.spread_i.running) $fdisplay(log, "spreading %.6f %0d", $realtime * 1.0e3, logic_i.spread_i.running);

  initial begin
    #(end_time);
    $fdisplay(log, "end %.6f", $realtime * 1.0e3);
    $fclose(log);
    $finish;
  end

endmodule
