// Model testbench without the logic: a locked loop at a preset band and vctrl, then a reference phase step.
`timescale 1ns / 1fs

module tb_step;

  localparam real PERIOD = 4.0;   // ns

  logic       ref_clk = 1'b0;
  logic       pump_en = 1'b0;
  logic [3:0] band;
  logic [3:0] p;
  logic       s;
  logic       fb_clk, clkout;

  real    step, step_time, stop_time, first, enable_time;
  integer code, divide, log;
  string  path;

  pll_model dut (
    .ref_clk(ref_clk), .band(band), .hold(1'b0), .pump_en(pump_en), .lock(1'b1), .out_en(1'b1),
    .p(p), .s(s), .fb_clk(fb_clk), .clkout(clkout)
  );

  // SETTING
  initial begin
    if (!$value$plusargs("band=%d", code)) $fatal(1, "tb_step: no +band");
    if (!$value$plusargs("divide=%d", divide)) $fatal(1, "tb_step: no +divide");
    if (!$value$plusargs("step=%f", step)) $fatal(1, "tb_step: no +step (ps)");
    if (!$value$plusargs("step_time=%f", step_time)) $fatal(1, "tb_step: no +step_time (ns)");
    if (!$value$plusargs("stop=%f", stop_time)) $fatal(1, "tb_step: no +stop (ns)");
    if (!$value$plusargs("first=%f", first)) $fatal(1, "tb_step: no +first (ns)");
    if (!$value$plusargs("enable=%f", enable_time)) enable_time = first + PERIOD / 4;
    if (!$value$plusargs("log=%s", path)) $fatal(1, "tb_step: no +log");
    band = code[3:0];
    p = divide / 2;
    s = divide % 2;
    log = $fopen(path, "w");
    if (log == 0) $fatal(1, "tb_step: cannot write %s", path);
    fork
      reference();
      enable();
      finish();
    join
  end

  // PUMP
  // Enabled at +enable, by default a quarter period after the first reference edge, which clears
  // what the feedback edges before it left in the detector.
  task automatic enable();
    #(enable_time) pump_en = 1'b1;
  endtask

  // REFERENCE
  // Rising edges at first + k PERIOD, moved earlier by step from step_time on.
  task automatic reference();
    #(first);
    forever begin
      ref_clk = 1'b1;
      #(PERIOD / 2) ref_clk = 1'b0;
      if ($realtime + PERIOD / 2 >= step_time && $realtime - PERIOD / 2 < step_time)
        #(PERIOD / 2 - step * 1.0e-3);
      else
        #(PERIOD / 2);
    end
  endtask

  // RECORD
  always @(posedge ref_clk) $fdisplay(log, "ref %.6f", $realtime * 1.0e3);
  always @(posedge fb_clk) $fdisplay(log, "fb %.6f", $realtime * 1.0e3);

  task automatic finish();
    #(stop_time);
    $fdisplay(log, "end %.6f", $realtime * 1.0e3);
    $fclose(log);
    $finish;
  endtask

endmodule
