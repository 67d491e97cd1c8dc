// Self-checking testbench of the spread-spectrum modulator alone on an ideal feedback clock.
`timescale 1ns / 1ps

module pll_spread_tb;

  // LIMITS
  localparam real PERIOD      = 4.0;       // ns
  localparam int  HALF        = 3813;      // profile half period, fb cycles
  localparam int  CYCLE       = 7626;      // profile period
  localparam int  LATENCY     = 3;         // fb edges from the offset to period_offset, p and s
  localparam real SCALE       = 8388608.0; // 2^23
  localparam real MEAN_DEPTH  = 41943.0 / 16777216.0;
  localparam int  SAMPLES     = 2 * CYCLE + 2000;
  localparam int  IDLE_CYCLES = 200;       // cycles that a refused N is watched
  localparam real MAX_TIME    = 2.0e6;     // ns

  // CLOCK AND DUT
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       spread = 1'b0;
  logic       locked = 1'b0;
  logic       lor = 1'b0;
  logic       lor_next = 1'b0;
  logic [3:0] p_set = 4'd8;
  logic       s_set = 1'b0;

  wire [3:0] p;
  wire       s, spreading;

  always #(PERIOD / 2.0) clk = ~clk;

  pll_spread spread_i (
    .clk(clk), .rst_n(rst_n), .spread(spread), .locked(locked), .lor(lor), .lor_next(lor_next),
    .p_set(p_set), .s_set(s_set), .p(p), .s(s), .spreading(spreading)
  );

  // The flag follows its next state, as in the detector.
  always @(posedge clk) lor <= lor_next;

  // RESULTS
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string name);
    checks++;
    if (ok) $display("check %s: ok", name);
    else begin
      failures++;
      $display("check %s: FAIL", name);
    end
  endtask

  // SAMPLES
  // Taken on every rising edge before the edge's updates, as the counters load p and s.
  bit          recording = 1'b0;
  int          count = 0;
  int          ramp [SAMPLES];
  int          offset [SAMPLES];
  int          period_offset [SAMPLES];
  int          n_out [SAMPLES];
  bit          active [SAMPLES];
  bit          running [SAMPLES];
  bit          locked_sync [SAMPLES];
  bit          lor_next_seen [SAMPLES];

  always @(posedge clk) if (recording && count < SAMPLES) begin
    ramp[count]          = spread_i.ramp;
    offset[count]        = spread_i.offset;
    period_offset[count] = spread_i.period_offset;
    n_out[count]         = 2 * p + s;
    active[count]        = spread_i.active;
    running[count]       = spread_i.running;
    locked_sync[count]   = spread_i.locked_sync;
    lor_next_seen[count] = lor_next;
    count++;
  end

  // HELPERS
  task automatic restart(input int n);
    @(negedge clk);
    rst_n    = 1'b0;
    spread   = 1'b0;
    locked   = 1'b0;
    lor_next = 1'b0;
    p_set    = 4'(n / 2);
    s_set    = 1'(n % 2);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    locked = 1'b1;
    repeat (4) @(negedge clk);
  endtask

  task automatic record(input int cycles);
    count     = 0;
    recording = 1'b1;
    repeat (cycles) @(negedge clk);
    recording = 1'b0;
  endtask

  function automatic int first_index(input int from, input int kind);
    for (int i = from; i < count; i++)
      if (kind == 0 && active[i] || kind == 1 && running[i] || kind == 2 && !running[i]) return i;
    return -1;
  endfunction

  // TWO PERIODS
  task automatic case_periods(input int n);
    int  start, first, bad_range, bad_offset, bad_latency, bad_repeat, top;
    real error, worst, total, mean, expected;
    string label;

    label = $sformatf("N = %0d", n);
    restart(n);
    spread = 1'b1;
    record(SAMPLES - 10);

    start = first_index(0, 0);
    first = first_index(0, 1);
    check(start >= 0 && first - start == LATENCY,
          $sformatf("%s: p and s from the modulator %0d edges after the profile starts", label, LATENCY));
    if (start < 0 || first < 0 || first + 2 * CYCLE > count) begin
      check(1'b0, $sformatf("%s: two periods recorded", label));
      return;
    end

    bad_repeat = 0;
    top = 0;
    for (int i = start; i < start + CYCLE; i++) begin
      if (ramp[i] != ramp[i + CYCLE]) bad_repeat++;
      if (ramp[i] > top) top = ramp[i];
    end
    check(ramp[start] == 0 && ramp[start + HALF] == HALF && top == HALF && bad_repeat == 0,
          $sformatf("%s: r runs 0 to %0d and repeats every %0d cycles", label, HALF, CYCLE));

    bad_offset = 0;
    for (int i = start; i < first + 2 * CYCLE; i++)
      if (offset[i] != 11 * n * ramp[i] || offset[i] < 0) bad_offset++;
    check(bad_offset == 0, $sformatf("%s: offset equals 11 N r and is never negative", label));

    bad_range = 0;
    bad_latency = 0;
    error = 0.0;
    worst = 0.0;
    total = 0.0;
    for (int i = first; i < first + 2 * CYCLE; i++) begin
      if (n_out[i] < n - 2 || n_out[i] > n + 1) bad_range++;
      if (period_offset[i] != offset[i - LATENCY]) bad_latency++;
      error += n_out[i] - (n - period_offset[i] / SCALE);
      if (error > worst) worst = error;
      if (-error > worst) worst = -error;
      total += n_out[i];
    end
    mean     = total / (2 * CYCLE);
    expected = n * (1.0 - MEAN_DEPTH);
    $display("spread_unit %s: first N_out %0d %0d %0d %0d, summed error within %.5f, mean %.6f against %.6f",
             label, n_out[first], n_out[first + 1], n_out[first + 2], n_out[first + 3], worst, mean, expected);
    check(bad_range == 0, $sformatf("%s: N_out within %0d to %0d (%0d outside)", label, n - 2, n + 1, bad_range));
    check(bad_latency == 0,
          $sformatf("%s: period_offset is the offset of %0d edges before (%0d differ)", label, LATENCY, bad_latency));
    check(worst <= 1.0, $sformatf("%s: summed error against N - period_offset / 2^23 within 1 (%.5f)", label, worst));
    check(mean - expected <= 2.0 / (2 * CYCLE) && expected - mean <= 2.0 / (2 * CYCLE),
          $sformatf("%s: mean over two periods within 2/%0d of N(1 - 41943/2^24)", label, 2 * CYCLE));
    if (n == 16)
      check(n_out[first] == 16 && n_out[first + 1] == 15 && n_out[first + 2] == 17 && n_out[first + 3] == 16,
            "N = 16: first values 16, 15, 17, 16");
  endtask

  // REFUSED N
  task automatic case_refused(input int n);
    bit ever;

    restart(n);
    spread = 1'b1;
    ever = 1'b0;
    repeat (IDLE_CYCLES) begin
      @(negedge clk);
      if (spread_i.running || spreading || p != p_set || s != s_set) ever = 1'b1;
    end
    check(!ever, $sformatf("N = %0d: never starts, p and s stay at the register's value", n));
  endtask

  // CLEARED BIT
  // The bit is cleared so that its synchronised copy falls while r = 3813.
  task automatic case_clear();
    int  top, zero, stop, resumed;
    bit  stays;

    restart(16);
    spread = 1'b1;
    wait (spread_i.ramp == HALF - 2);
    @(negedge clk);
    spread = 1'b0;
    record(HALF + 40);

    top = -1;
    for (int i = 0; i < count; i++) if (ramp[i] == HALF) top = i;
    zero = top < 0 ? -1 : top;
    while (zero >= 0 && zero < count && ramp[zero] != 0) zero++;
    stop = zero < 0 ? -1 : first_index(zero, 2);
    $display("spread_unit clear at the bottom: r = %0d to 0 in %0d cycles, stop %0d edges later",
             HALF, zero - top, stop - zero);
    check(top >= 0 && zero < count && zero - top == HALF,
          $sformatf("clear at the bottom: r returns from %0d to 0 in %0d cycles", HALF, HALF));
    check(stop - zero == LATENCY + 1 && period_offset[stop - 1] == 0,
          "clear at the bottom: the modulator stops after the period of r = 0");
    stays = 1'b1;
    for (int i = stop; i < count; i++) if (running[i] || active[i] || ramp[i] != 0) stays = 1'b0;
    check(stays && p == p_set && s == s_set && !spreading, "clear at the bottom: stopped with p and s at the register's value");

    // Cleared while rising it turns at once, and set again while falling it resumes the triangle.
    spread = 1'b1;
    wait (spread_i.ramp == 1000);
    @(negedge clk);
    spread = 1'b0;
    repeat (500) @(negedge clk);
    spread = 1'b1;
    record(1000);
    resumed = 0;
    for (int i = 1; i < count; i++) if (ramp[i - 1] == 0 && ramp[i] == 1) resumed = i;
    check(resumed > 0 && resumed < 600 && running[count - 1],
          "bit set again while falling: the profile turns up at r = 0 and keeps running");
  endtask

  // ABORTS
  task automatic case_abort();
    int  sync, flag;
    bit  quiet;

    // Locked state gone
    restart(16);
    spread = 1'b1;
    repeat (500) @(negedge clk);
    locked = 1'b0;
    record(10);
    sync = -1;
    for (int i = 0; i < count; i++) if (sync < 0 && !locked_sync[i]) sync = i;
    check(sync > 0 && running[sync] && !running[sync + 1] && !active[sync + 1],
          "abort: the modulator stops on the edge after the synchronised abort");
    check(n_out[sync + 1] == 16 && !spreading, "abort: p and s back to the register's value");

    // Flag set: the modulator stops on the flag's own edge.
    locked = 1'b1;
    repeat (20) @(negedge clk);
    check(spread_i.running === 1'b1, "abort: the mode restarts once locked again");
    repeat (300) @(negedge clk);
    lor_next = 1'b1;
    record(4);
    flag = -1;
    for (int i = 0; i < count; i++) if (flag < 0 && lor_next_seen[i]) flag = i;
    check(flag >= 0 && running[flag] && !running[flag + 1] && n_out[flag + 1] == 16,
          "loss of reference: p and s back to the register's value on the flag's edge");

    // The flag clears while the synchronised locked state still reads high.
    repeat (20) @(negedge clk);
    lor_next = 1'b0;
    quiet = 1'b1;
    repeat (50) begin
      @(negedge clk);
      if (spreading || spread_i.running) quiet = 1'b0;
    end
    check(quiet, "loss of reference: no restart until the locked state has fallen");
    locked = 1'b0;
    repeat (10) @(negedge clk);
    locked = 1'b1;
    repeat (20) @(negedge clk);
    check(spread_i.running === 1'b1, "loss of reference: the mode restarts after the next lock");
  endtask

  // RUN
  initial begin
    #(MAX_TIME);
    $display("error: simulated time-out at %.0f ns", $realtime);
    $finish;
  end

  initial begin
    string test_case;
    if (!$value$plusargs("case=%s", test_case)) begin
      $display("error: no +case given");
      $finish;
    end
    $display("case %s", test_case);
    if (test_case == "spread_unit") begin
      case_periods(12);
      case_periods(16);
      case_periods(18);
      case_refused(10);
      case_refused(11);
      case_refused(19);
      case_clear();
      case_abort();
    end else begin
      $display("error: unknown case %s", test_case);
      $finish;
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
