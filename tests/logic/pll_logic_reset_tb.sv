// Reset testbench of the PLL logic: no output may be unknown once the reset is asserted.
`timescale 1ns / 1ps

module pll_logic_reset_tb;

  localparam real REF_HALF   = 2.0;     // ns
  localparam real FB_HALF    = 1.65;    // ns, free-running, no loop
  localparam real UNKNOWN_NS = 50.0;    // inputs unknown at the start of the reset
  localparam real GARBAGE_NS = 100.0;   // then toggling at random
  localparam real RUN_NS     = 3000.0;  // after the release
  localparam int  SEED       = 7;

  logic       ref_clk, fb_clk, rst_n, reg_wr;
  logic [1:0] reg_addr;
  logic [7:0] reg_wdata;

  wire [7:0] reg_rdata;
  wire [3:0] band, p;
  wire       hold, pump_en, lock, out_en, s, lor, cal_fail;

  pll_logic dut (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n),
    .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .hold(hold), .pump_en(pump_en), .lock(lock), .out_en(out_en),
    .p(p), .s(s), .lor(lor), .cal_fail(cal_fail)
  );

  // SAMPLING
  wire [22:0] outputs = {reg_rdata, band, hold, pump_en, lock, out_en, p, s, lor, cal_fail};
  bit  sampling = 1'b0;
  int  unknowns = 0, scenario_unknowns = 0;

  always #0.5 if (sampling)
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (scenario_unknowns == 0) $display("unknown output bit %0d at %.1f ns: %b", i, $realtime, outputs);
        scenario_unknowns++;
        unknowns++;
        break;
      end

  // CLOCKS
  // Each clock runs free, stops at a level, or shows x, as the scenario sets.
  typedef enum int {RUNNING, STOPPED, UNKNOWN} clock_t;
  clock_t ref_mode = UNKNOWN, fb_mode = UNKNOWN;

  always begin
    case (ref_mode)
      RUNNING: #(REF_HALF) ref_clk = ref_clk === 1'b1 ? 1'b0 : 1'b1;
      STOPPED: #(REF_HALF) ref_clk = 1'b0;
      default: #(REF_HALF) ref_clk = 1'bx;
    endcase
  end

  always begin
    case (fb_mode)
      RUNNING: #(FB_HALF) fb_clk = fb_clk === 1'b1 ? 1'b0 : 1'b1;
      STOPPED: #(FB_HALF) fb_clk = 1'b0;
      default: #(FB_HALF) fb_clk = 1'bx;
    endcase
  end

  // SCENARIOS
  int seed = SEED;

  task automatic scenario(input string name, input clock_t ref_after, input clock_t fb_after);
    #(1.3);
    rst_n     = 1'b0;
    sampling  = 1'b1;
    scenario_unknowns = 0;
    ref_mode  = UNKNOWN;
    fb_mode   = UNKNOWN;
    reg_wr    = 1'bx;
    reg_addr  = 2'bxx;
    reg_wdata = 8'hxx;
    #(UNKNOWN_NS);

    ref_mode = RUNNING;
    fb_mode  = RUNNING;
    for (int t = 0; t < GARBAGE_NS; t += 3) begin
      reg_wr    = 1'($urandom(seed));
      reg_addr  = 2'($urandom(seed));
      reg_wdata = 8'($urandom(seed));
      if ($urandom(seed) % 4 == 0) reg_wdata = 8'bx0z1x0z1;
      #(3);
    end

    @(negedge ref_clk);
    reg_wr    = 1'b0;
    reg_addr  = 2'd2;
    reg_wdata = 8'h00;
    #(0.7);
    rst_n    = 1'b1;
    ref_mode = ref_after;
    fb_mode  = fb_after;

    // Register traffic after the release: a divider write and reads of every address.
    #(400);
    if (ref_after == RUNNING) begin
      @(negedge ref_clk);
      reg_wr    = 1'b1;
      reg_addr  = 2'd1;
      reg_wdata = 8'h15;
      @(negedge ref_clk);
      reg_wr = 1'b0;
      for (int a = 0; a < 4; a++) begin
        @(negedge ref_clk);
        reg_addr = 2'(a);
      end
    end
    #(RUN_NS);
    $display("reset scenario %s: %0d samples with an unknown output", name, scenario_unknowns);
  endtask

  initial begin
    scenario("both clocks running", RUNNING, RUNNING);
    scenario("feedback stopped", RUNNING, STOPPED);
    scenario("reference stopped", STOPPED, RUNNING);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
