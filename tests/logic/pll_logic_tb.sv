// Self-checking testbench of the PLL logic with the loop closed around the model.
`timescale 1ns / 1ps

module pll_logic_tb;

  // LIMITS
  localparam real REF_PERIOD     = 4.0;      // ns
  localparam real LOCK_LIMIT     = 3000.0;   // ns from reset release, a write or the reference's return
  localparam real STAY_TIME      = 2000.0;   // ns that lock must hold once reached
  localparam real COUNT_TIME     = 1000.0;   // ns of clkout edges counted in lock
  localparam int  COUNT_SLACK    = 2;        // clkout edges
  localparam real LOR_CYCLES     = 4.0;      // feedback cycles from the last reference edge to the flag
  localparam real STOP_TIME      = 3000.0;   // ns that the reference stays stopped
  localparam real GATE_CYCLES    = 3.0;      // reference cycles from a write to a closed gate
  localparam real SLIP           = 0.025;    // lasting frequency error
  localparam real SLIP_TOLERANCE = 0.002;
  localparam real SLIP_DROP      = 1500.0;   // ns from the error to the loss of lock
  localparam real SEARCH_LIMIT   = 3000.0;   // ns from a write to the end of a search
  localparam real COARSE_CYCLES  = 40.0;     // reference cycles of search steps 0 to 2
  localparam real FINE_CYCLES    = 72.0;     // and of steps 3 and 4
  localparam real ACQUIRE_CYCLES = 512.0;    // acquisition time-out
  localparam int  RESTARTS       = 3;        // losses of lock restarted before cal_fail
  localparam real FAIL_LIMIT     = 4000.0;   // ns from reset release or a write to cal_fail
  localparam real RESTART_LIMIT  = 25000.0;  // ns to cal_fail for a loop that keeps losing lock
  localparam real NEAREST_SLACK  = 2.0 / 64.0;  // two counts of the fine search steps
  localparam real REACH_ERROR    = 0.013;    // reference error of the reach cases
  localparam real BEYOND_MARGIN  = 1.02;     // N = 19 this far above the top of code 0
  localparam real FB_ERROR       = 0.03;     // feedback error that no band corrects
  localparam real FB_DRIFT       = -0.004;   // feedback error that the lock windows let through
  localparam real ACK_STOP       = 500.0;    // ns, first stop of the reference
  localparam real ACK_RETURN     = 14.0;     // ns, reference back during the acknowledge
  localparam real SPREAD_DEPTH   = 0.006;    // lowest 1 us edge count against N x 250
  localparam real SPREAD_CYCLES  = 8.0;      // reference cycles from the write to spreading
  localparam real SPREAD_TIME    = 6000.0;   // ns of spreading watched
  localparam real SPREAD_SLACK   = 16.0;     // reference cycles past the ramp down to spreading low
  localparam real SPREAD_RESUME  = 1000.0;   // ns of spreading watched after a relock
  localparam real PULSE_SHARE    = 0.4;      // shortest clkout high or low time, of the nominal period
  localparam real MAX_TIME       = 60000.0;  // ns, simulated time-out of a case

  // CLOCKS, DUT AND MODEL
  logic       ref_clk = 1'b0;
  real        ref_period = REF_PERIOD;
  logic       ref_stop = 1'b0;
  logic       ref_stop_level = 1'b0;
  logic       rst_n;
  logic       reg_wr = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'd0;

  wire [7:0] reg_rdata;
  wire [3:0] band, p;
  wire       hold, pump_en, lock, out_en, s, lor, cal_fail;
  wire       fb_model, clkout;

  // FEEDBACK INTO THE LOGIC
  logic slip_on = 1'b0;
  logic slip_clk = 1'b0;
  real  slip_period = REF_PERIOD;
  wire  fb_clk = slip_on ? slip_clk : fb_model;

  always @(posedge slip_on)
    while (slip_on) #(slip_period / 2.0) slip_clk = ~slip_clk;

  pll_logic dut (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n),
    .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .hold(hold), .pump_en(pump_en), .lock(lock), .out_en(out_en),
    .p(p), .s(s), .lor(lor), .cal_fail(cal_fail)
  );

  pll_model model (
    .ref_clk(ref_clk), .band(band), .hold(hold), .pump_en(pump_en), .lock(lock), .out_en(out_en),
    .p(p), .s(s), .fb_clk(fb_model), .clkout(clkout)
  );

  // A stop waits for the reference to reach the stop level, so a stop low follows a falling edge.
  always begin
    if (ref_stop && ref_clk == ref_stop_level) @(negedge ref_stop);
    #(ref_period / 2.0) ref_clk = ~ref_clk;
  end

  // RESULTS
  string test_case = "";
  int    failures = 0;
  int    checks = 0;

  task automatic check(input bit ok, input string name);
    checks++;
    if (ok) $display("check %s: ok", name);
    else begin
      failures++;
      $display("check %s: FAIL", name);
    end
  endtask

  // EDGE RECORD
  bit      monitor_on = 1'b0;                // from the reset release
  realtime ref_fall_time = 0, fb_rise_time = 0, fb_period = 0;
  realtime lor_rise_time = 0, lor_fall_time = 0, hold_rise_time = 0, out_en_fall_time = 0;
  realtime cal_fail_rise_time = 0, band_change_time = 0, pump_rise_time = 0, lock_fall_time = 0;
  int      fb_rises = 0, clkout_rises = 0, lock_rises = 0, lock_falls = 0, out_en_rises = 0;
  int      band_changes = 0, lor_rises = 0, lor_falls = 0, lor_rise_fb_count = 0;
  logic [3:0] band_previous = 4'd8;

  always @(negedge ref_clk) ref_fall_time = $realtime;

  always @(posedge fb_clk) begin
    fb_period    = $realtime - fb_rise_time;
    fb_rise_time = $realtime;
    fb_rises++;
  end

  always @(posedge clkout) clkout_rises++;
  always @(posedge lock) lock_rises++;
  always @(posedge out_en) out_en_rises++;
  always @(posedge pump_en) pump_rise_time = $realtime;
  always @(posedge hold) hold_rise_time = $realtime;

  always @(negedge lock) if (monitor_on) begin
    lock_fall_time = $realtime;
    lock_falls++;
  end
  always @(negedge out_en) out_en_fall_time = $realtime;
  always @(posedge cal_fail) cal_fail_rise_time = $realtime;

  // Longest unbroken time of each code on the band output.
  realtime band_stint [16];

  always @(band) begin
    if ($realtime - band_change_time > band_stint[band_previous])
      band_stint[band_previous] = $realtime - band_change_time;
    band_previous    = band;
    band_change_time = $realtime;
    band_changes++;
  end

  always @(posedge lor) begin
    lor_rise_time     = $realtime;
    lor_rise_fb_count = fb_rises;
    lor_rises++;
  end

  always @(negedge lor) begin
    lor_fall_time = $realtime;
    lor_falls++;
  end

  // DIVIDER MONITOR
  // The counters may only take a value that the divider register has held, or one within N - 2 to
  // N + 1 of the modulator's N while it runs, and only right after an fb rising edge.
  bit allowed [32];
  int divider_off_edge = 0, divider_unwritten = 0;

  initial allowed[{1'b0, 4'd8}] = 1'b1;

  always @(p or s) if (monitor_on) begin
    if ($realtime != fb_rise_time) divider_off_edge++;
    if (dut.spread_i.running === 1'b1) begin
      if (2 * p + s < dut.spread_i.n - 2 || 2 * p + s > dut.spread_i.n + 1) divider_unwritten++;
    end else if (!allowed[{s, p}]) divider_unwritten++;
  end

  // SPREAD MONITOR
  // While spread_watch is set, the loop must stay locked with the gate open and the counters within
  // spread_low to spread_high. Every clkout high and low time is kept from the first lock.
  bit      spread_watch = 1'b0, pulse_watch = 1'b0;
  int      spread_low = 0, spread_high = 31;
  int      spread_levels = 0, spread_range = 0, divider_changes = 0, spreading_rises = 0;
  realtime clkout_change_time = 0, shortest_pulse = 1.0e9, divider_change_time = 0;

  always @(posedge ref_clk) if (spread_watch)
    if (lock !== 1'b1 || pump_en !== 1'b1 || out_en !== 1'b1 || hold !== 1'b0 || lor !== 1'b0) begin
      if (spread_levels == 0)
        $display("lock %b pump_en %b out_en %b hold %b lor %b while spreading at %.3f ns", lock, pump_en, out_en, hold,
                 lor, $realtime);
      spread_levels++;
    end

  always @(p or s) begin
    divider_changes++;
    divider_change_time = $realtime;
    if (spread_watch && (2 * p + s < spread_low || 2 * p + s > spread_high)) spread_range++;
  end

  always @(clkout) begin
    if (pulse_watch && $realtime - clkout_change_time < shortest_pulse) shortest_pulse = $realtime - clkout_change_time;
    clkout_change_time = $realtime;
  end

  always @(posedge dut.spreading_sync) spreading_rises++;

  // UNKNOWN OUTPUTS
  // A reduction stands in for $isunknown, which Icarus gets wrong on a concatenation.
  wire [22:0] outputs = {reg_rdata, band, hold, pump_en, lock, out_en, p, s, lor, cal_fail};
  int unknown_samples = 0;

  always @(posedge ref_clk or posedge fb_clk) if (monitor_on)
    if (^outputs === 1'bx) begin
      if (unknown_samples == 0) $display("unknown output at %.3f ns: %b", $realtime, outputs);
      unknown_samples++;
    end

  // LEVELS WHILE THE FLAG IS SET
  // Sampled just after every clock edge and every change of the flag, so that an enable held high
  // through the flag counts as well as one that rises.
  int levels_in_lor = 0;

  always @(ref_clk or posedge fb_clk or lor) if (monitor_on)
    #0.1 if (lor === 1'b1 && (pump_en !== 1'b0 || lock !== 1'b0)) begin
      if (levels_in_lor == 0) $display("pump_en %b and lock %b with the flag set at %.3f ns", pump_en, lock, $realtime);
      levels_in_lor++;
    end

  // CONTROL WINDOW
  // While the pump runs the model must keep vctrl inside its ring table.
  real window_low, window_high, vctrl_high = 0.0;
  int  outside_window = 0;

  initial begin
    #0.5;
    window_low  = model.ring.control[0];
    window_high = model.ring.control[model.ring.points - 1];
  end

  always @(posedge ref_clk) if (monitor_on && !hold) begin
    if (model.vctrl > vctrl_high) vctrl_high = model.vctrl;
    if (model.vctrl < window_low - 1.0e-6 || model.vctrl > window_high + 1.0e-6) begin
      if (outside_window == 0) $display("vctrl %.4f V outside the window at %.3f ns", model.vctrl, $realtime);
      outside_window++;
    end
  end

  // HELPERS
  function automatic real stint_before(input logic [3:0] code, input realtime moment);
    real current;
    current = band == code && moment > band_change_time ? moment - band_change_time : 0;
    return current > band_stint[code] ? current : band_stint[code];
  endfunction

  // The reset falls after time 0, so that every flop sees its edge.
  task automatic reset_release(input real at_ns);
    #(1);
    rst_n = 1'b0;
    #(at_ns);
    rst_n = 1'b1;
    monitor_on = 1'b1;
  endtask

  task automatic write_reg(input logic [1:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_wr    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    if (addr == 2'd1) allowed[{data[4], data[3:0] < 4'd5 ? 4'd5 : data[3:0] > 4'd9 ? 4'd9 : data[3:0]}] = 1'b1;
    @(negedge ref_clk);
    reg_wr = 1'b0;
  endtask

  task automatic read_reg(input logic [1:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    @(negedge ref_clk);
    data = reg_rdata;
  endtask

  // The band search must end on the band nearest the target at vmid, give or take the count's error.
  function automatic real band_error(input int code, input int n);
    real ratio;
    ratio = model.ring.frequency(code, model.vmid) * ref_period * 1.0e-9 / n;
    return ratio > 1.0 ? ratio - 1.0 : 1.0 - ratio;
  endfunction

  task automatic check_band(input int n, input string label);
    real best;
    int  nearest;
    nearest = 0;
    for (int code = 1; code < 16; code++)
      if (band_error(code, n) < band_error(nearest, n)) nearest = code;
    best = band_error(nearest, n);
    $display("band %s = %0d, %.2f%% off at vmid, nearest %0d at %.2f%%", label, band, 100.0 * band_error(band, n),
             nearest, 100.0 * best);
    check(band_error(band, n) <= best + NEAREST_SLACK,
          $sformatf("%s: band %0d within two counts of the nearest band %0d", label, band, nearest));
  endtask

  task automatic set_divider(input int n);
    write_reg(2'd1, {3'b0, 1'(n % 2), 4'(n / 2)});
  endtask

  typedef enum int {LOCK, LOR, CAL_FAIL, OUT_EN} watched_t;

  function automatic logic watched(input watched_t which);
    case (which)
      LOCK:     return lock;
      LOR:      return lor;
      CAL_FAIL: return cal_fail;
      default:  return out_en;
    endcase
  endfunction

  task automatic wait_level(input watched_t which, input logic level, input real limit_ns, output bit reached);
    realtime start = $realtime;
    while (watched(which) !== level && $realtime - start < limit_ns) #1;
    reached = watched(which) === level;
  endtask

  // LOCK AND OUTPUT FREQUENCY
  task automatic expect_lock(input int n, input string label, input realtime since, output bit ok,
                             input bit spreading = 1'b0);
    bit      reached;
    int      falls, edges, expected, lowest;
    logic [7:0] status;
    realtime waited;
    string   mode;

    waited = $realtime - since;
    wait_level(LOCK, 1'b1, LOCK_LIMIT - waited, reached);
    check(reached, $sformatf("%s: lock within %.0f ns", label, LOCK_LIMIT));
    $display("lock_ns %s = %.1f", label, $realtime - since);
    ok = reached;
    if (!reached) return;

    falls = lock_falls;
    #(STAY_TIME - COUNT_TIME);
    edges = clkout_rises;
    #(COUNT_TIME);
    edges = clkout_rises - edges;
    check(lock_falls == falls && lock === 1'b1, $sformatf("%s: lock holds for %.0f ns", label, STAY_TIME));
    expected = $rtoi(n * COUNT_TIME / ref_period + 0.5);
    lowest   = spreading ? $rtoi((1.0 - SPREAD_DEPTH) * expected) : expected;
    check(edges >= lowest - COUNT_SLACK && edges <= expected + COUNT_SLACK,
          $sformatf("%s: %0d clkout edges in %.0f ns, expected %0d to %0d", label, edges, COUNT_TIME,
                    lowest - COUNT_SLACK, expected + COUNT_SLACK));
    $display("f_out_ghz %s = %.4f", label, model.f_out / 1e9);
    if (spreading)
      check(2 * p + s >= n - 2 && 2 * p + s <= n + 1 && dut.spread_i.running,
            $sformatf("%s: counters set by the modulator within %0d to %0d", label, n - 2, n + 1));
    else
      check(p == 4'(n / 2) && s == 1'(n % 2), $sformatf("%s: counters hold P = %0d, S = %0d", label, n / 2, n % 2));
    check(out_en && !hold && pump_en && !cal_fail && !lor, $sformatf("%s: gate open, pump on, no flags", label));
    read_reg(2'd2, status);
    mode = "";
    if (spreading) mode = ", spreading";
    check(status == {band, spreading, 3'b001}, $sformatf("%s: status reads lock%s and band %0d", label, mode, band));
    ok = lock_falls == falls;
  endtask

  // Reference cycles from the write's clock edge to the status bit reading the level, polled on
  // every falling edge with the status register addressed.
  task automatic wait_spreading(input logic level, input real limit_cycles, output real cycles);
    realtime since;
    since = $realtime - ref_period / 2.0;
    reg_addr = 2'd2;
    @(negedge ref_clk);
    while (reg_rdata[3] !== level && $realtime - since < (limit_cycles + 1.0) * ref_period) @(negedge ref_clk);
    cycles = reg_rdata[3] === level ? ($realtime - since - ref_period / 2.0) / ref_period : 1.0e9;
  endtask

  task automatic count_edges(input real duration, output int edges);
    edges = clkout_rises;
    #(duration);
    edges = clkout_rises - edges;
  endtask

  task automatic expect_gate_closed(input string label, input realtime since);
    bit reached;
    wait_level(OUT_EN, 1'b0, GATE_CYCLES * ref_period, reached);
    check(reached && hold && !pump_en, $sformatf("%s: gate closed, hold on and pump off within %.0f cycles", label, GATE_CYCLES));
  endtask

  task automatic common_checks(input bit reference_runs);
    check(divider_off_edge == 0, "counters change only right after an fb rising edge");
    check(divider_unwritten == 0, "counters take only values the divider register held, or the modulator's while it runs");
    check(unknown_samples == 0, "no unknown output after reset");
    check(levels_in_lor == 0, "pump_en and lock low at every sample while the loss-of-reference flag is set");
    check(outside_window == 0, $sformatf("vctrl inside %.2f to %.2f V while the pump runs", window_low, window_high));
    if (reference_runs)
      check(lor_rises == 0, "no loss-of-reference flag while the reference runs");
  endtask

  // CASES
  realtime release_time;

  task automatic case_lock();
    bit      ok;
    int      sizes [2] = '{10, 19};
    realtime written;

    reset_release(20);
    release_time = $realtime;
    expect_lock(16, "N = 16 from power-up", release_time, ok);
    check_band(16, "N = 16 from power-up");
    foreach (sizes[i]) begin
      set_divider(sizes[i]);
      written = $realtime;
      expect_gate_closed($sformatf("N = %0d written", sizes[i]), written);
      expect_lock(sizes[i], $sformatf("N = %0d after a write", sizes[i]), written, ok);
      check_band(sizes[i], $sformatf("N = %0d after a write", sizes[i]));
    end
    common_checks(1'b1);
  endtask

  task automatic case_dead_reference();
    bit      ok, reached;
    int      first_rises;
    realtime returned;

    ref_stop_level = 1'b0;
    ref_stop       = 1'b1;
    reset_release(20);
    release_time = $realtime;
    first_rises  = fb_rises;
    #(400);
    check(lor === 1'b1 && lor_rises == 1, "dead reference: flag set and held");
    check(lor_rise_fb_count - first_rises <= 8,
          $sformatf("dead reference: flag %0d fb edges after reset release, at most 8", lor_rise_fb_count - first_rises));
    check(!pump_en && !lock && hold && !out_en && !cal_fail && band == 4'd8,
          "dead reference: pump off, no lock, hold on, gate closed, band at its reset code");

    ref_stop = 1'b0;
    returned = $realtime;
    wait_level(LOR, 1'b0, LOCK_LIMIT, reached);
    check(reached && lor_fall_time - returned >= 2.0 * ref_period,
          "reference starts: flag held until acknowledged, then cleared");
    expect_lock(16, "N = 16 after the reference starts", returned, ok);
    common_checks(1'b0);
  endtask

  task automatic case_stop(input logic level);
    bit      ok, reached;
    string   label;
    int      changes, rises, falls;
    realtime locked_period, last_fall, returned;
    logic [3:0] band_before;

    label = level ? "reference stopped high" : "reference stopped low";
    reset_release(20);
    release_time = $realtime;
    expect_lock(16, "N = 16 before the stop", release_time, ok);

    locked_period = fb_period;
    band_before   = band;
    changes       = band_changes;
    rises         = lor_rises;
    falls         = lor_falls;
    ref_stop_level = level;
    ref_stop       = 1'b1;
    #(STOP_TIME);
    last_fall = ref_fall_time;
    check(lor === 1'b1 && lor_rises == rises + 1 && lor_falls == falls, $sformatf("%s: flag set and held", label));
    $display("lor_cycles %s = %.2f", label, (lor_rise_time - last_fall) / locked_period);
    check(lor_rise_time > last_fall && (lor_rise_time - last_fall) / locked_period <= LOR_CYCLES,
          $sformatf("%s: flag within %.0f fb cycles of the last falling reference edge", label, LOR_CYCLES));
    check(!pump_en && !lock, $sformatf("%s: pump off and lock low", label));
    check(band_changes == changes && band == band_before, $sformatf("%s: band frozen", label));
    check(out_en && !hold, $sformatf("%s: gate open and hold off through the stop", label));

    ref_stop = 1'b0;
    returned = $realtime;
    wait_level(LOR, 1'b0, LOCK_LIMIT, reached);
    check(reached, $sformatf("%s: flag cleared after the reference returns", label));
    check(hold_rise_time > returned && hold_rise_time <= lor_fall_time && out_en_fall_time > returned,
          $sformatf("%s: flag latched until the sequencer restarts from hold with the gate closed", label));
    expect_lock(16, $sformatf("N = 16 after the %s returns", label), returned, ok);
    common_checks(1'b0);
  endtask

  task automatic case_cal_fail(input bit too_slow);
    bit      reached;
    string   label;
    int      changes;
    logic [3:0] code;
    logic [7:0] status;
    realtime written;

    label     = too_slow ? "target above band 0" : "target below band 15";
    code      = too_slow ? 4'd0 : 4'd15;
    ref_period = too_slow ? 2.0 : 8.0;
    reset_release(20);
    release_time = $realtime;
    repeat (4) @(posedge ref_clk);
    for (int i = 0; i < 16; i++) band_stint[i] = 0;
    set_divider(too_slow ? 19 : 10);
    written = $realtime;

    wait_level(CAL_FAIL, 1'b1, SEARCH_LIMIT, reached);
    check(reached, $sformatf("%s: cal_fail set", label));
    check(band == code, $sformatf("%s: search ends on code %0d (got %0d)", label, code, band));
    check(stint_before(code, cal_fail_rise_time) >= FINE_CYCLES * ref_period,
          $sformatf("%s: code %0d measured for a whole fine step before cal_fail", label, code));
    check(cal_fail_rise_time - written >= (3.0 * COARSE_CYCLES + 2.0 * FINE_CYCLES) * ref_period,
          $sformatf("%s: cal_fail only after five search steps", label));
    changes = band_changes;
    #(2000);
    read_reg(2'd2, status);
    check(cal_fail && status[2] && band_changes == changes && hold && !pump_en && !lock && !out_en,
          $sformatf("%s: stays failed in hold with the pump off and the gate closed", label));
    common_checks(1'b1);
  endtask

  task automatic case_write_locked();
    bit      ok;
    int      changes;
    realtime written;
    logic [7:0] status;

    reset_release(20);
    release_time = $realtime;
    expect_lock(16, "N = 16 before the writes", release_time, ok);

    // Two writes a cycle apart, so that the first may be in flight to the counters.
    written = $realtime;
    write_reg(2'd1, 8'h09);
    write_reg(2'd1, 8'h15);
    check(out_en_fall_time > written && out_en_fall_time - written <= GATE_CYCLES * ref_period + ref_period,
          "divider written while locked: gate closed within 3 cycles of the write");
    check(hold_rise_time > written && hold && !pump_en, "divider written while locked: restart from hold");
    expect_lock(11, "N = 11 after two writes while locked", written, ok);

    read_reg(2'd2, status);
    changes = band_changes;
    written = $realtime;
    write_reg(2'd3, {3'b0, 1'b1, status[7:4]});
    expect_gate_closed("band override written while locked", written);
    expect_lock(11, "N = 11 with the band override", written, ok);
    check(band_changes == changes && band == status[7:4], "band override: band held at the override code, no search");
    written = $realtime;
    write_reg(2'd3, 8'h00);
    expect_gate_closed("band override cleared", written);
    expect_lock(11, "N = 11 with the override cleared", written, ok);

    // Control register: the gate request alone, then start low and high again.
    write_reg(2'd0, 8'h01);
    #(GATE_CYCLES * ref_period);
    check(!out_en && lock && pump_en && !hold, "gate request cleared while locked: gate closed, loop still locked");
    write_reg(2'd0, 8'h03);
    #(GATE_CYCLES * ref_period);
    check(out_en && lock, "gate request set again: gate open");
    write_reg(2'd0, 8'h02);
    #(GATE_CYCLES * ref_period);
    check(hold && !pump_en && !lock && !out_en, "start cleared: hold on, pump off, gate closed");
    #(LOCK_LIMIT);
    check(hold && !pump_en && !lock && !out_en, "start cleared: sequencer stays in hold");
    written = $realtime;
    write_reg(2'd0, 8'h03);
    expect_lock(11, "N = 11 after start is set again", written, ok);

    // P below its range is clamped to 5.
    written = $realtime;
    write_reg(2'd1, 8'h03);
    expect_gate_closed("P written below its range", written);
    read_reg(2'd1, status);
    check(status == 8'h05, $sformatf("P written as 3 reads back as 5 (got %0d)", status));
    expect_lock(10, "N = 10 after P was clamped", written, ok);
    common_checks(1'b1);
  endtask

  // A band that cannot reach leaves the divider output off target for good. The logic's feedback
  // input is switched to such a clock at an fb rising edge, while the model stays locked.
  task automatic start_slip(input real error, input string label, output bit ok);
    int      rises;
    realtime start;
    real     measured;

    slip_period = ref_period / (1.0 + error);
    @(posedge fb_model);
    slip_clk = 1'b1;
    slip_on  = 1'b1;

    rises = fb_rises;
    start = $realtime;
    #(200);
    @(posedge fb_clk);
    measured = (fb_rises - rises) * ref_period / ($realtime - start) - 1.0;
    $display("slip %s = %.4f", label, measured);
    ok = measured > error - SLIP_TOLERANCE && measured < error + SLIP_TOLERANCE;
    check(ok, $sformatf("%s: feedback runs %.1f%% off", label, 100.0 * error));
  endtask

  task automatic stop_slip();
    @(posedge fb_model);
    slip_on = 1'b0;
  endtask

  task automatic case_slip();
    bit      ok, dropped;
    real     errors [2] = '{-SLIP, SLIP};
    string   label;
    realtime applied, released;

    reset_release(20);
    release_time = $realtime;
    expect_lock(16, "N = 16 before the slip", release_time, ok);
    foreach (errors[i]) begin
      label = errors[i] < 0 ? "lasting slow error" : "lasting fast error";
      applied = $realtime;
      start_slip(errors[i], label, ok);
      wait_level(LOCK, 1'b0, SLIP_DROP - ($realtime - applied), dropped);
      $display("slip_drop_ns %s = %.1f", label, $realtime - applied);
      check(dropped, $sformatf("%s: lock drops within %.0f ns", label, SLIP_DROP));
      stop_slip();
      released = $realtime;
      check(hold && !out_en, $sformatf("%s: restart from hold with the gate closed", label));
      expect_lock(16, $sformatf("N = 16 after the %s", label), released, ok);
    end
    common_checks(1'b1);
  endtask

  // The reference dies again while the sequencer acknowledges the flag, so the reference domain
  // stops with the acknowledge raised.
  task automatic case_stop_in_ack();
    bit      ok, reached;
    int      rises;
    realtime locked_period, last_fall, flag_due, returned;

    reset_release(20);
    release_time = $realtime;
    expect_lock(16, "N = 16 before the stop", release_time, ok);

    locked_period  = fb_period;
    rises          = lor_rises;
    ref_stop_level = 1'b0;
    ref_stop       = 1'b1;
    #(ACK_STOP);
    check(lor === 1'b1 && lor_rises == rises + 1, "first stop: flag set");
    ref_stop = 1'b0;
    #(ACK_RETURN);
    ref_stop = 1'b1;
    #(STOP_TIME);

    last_fall = ref_fall_time;
    flag_due  = last_fall + LOR_CYCLES * locked_period;
    $display("ack_stop lor rises = %0d, falls = %0d, last rise %.2f cycles after the last falling edge",
             lor_rises - rises, lor_falls, (lor_rise_time - last_fall) / locked_period);
    check(dut.sequencer_i.ack === 1'b1, "second stop: the reference domain stopped with the acknowledge raised");
    check(lor === 1'b1 && lor_rise_time <= flag_due && lor_fall_time < flag_due,
          $sformatf("second stop: flag set within %.0f fb cycles of the last falling edge and held", LOR_CYCLES));
    check(lor_rises - rises <= 2, "flag raised at most once for each stop");
    check(!pump_en && !lock, "second stop: pump off and lock low");

    ref_stop = 1'b0;
    returned = $realtime;
    wait_level(LOR, 1'b0, LOCK_LIMIT, reached);
    check(reached, "flag cleared after the reference returns for good");
    check(hold && !pump_en && !out_en, "flag cleared: sequencer restarts from hold with the gate closed");
    expect_lock(16, "N = 16 after the reference returns", returned, ok);
    common_checks(1'b0);
  endtask

  // The logic's feedback input runs from power-up on a clock a fixed fraction off the reference,
  // whatever the band, so that no band and no vctrl can bring it to the target.
  task automatic case_fb_clock(input real error, input string label);
    bit      reached, drifts;
    int      changes;
    logic [7:0] status;

    drifts      = error > -0.01 && error < 0.01;
    slip_period = ref_period / (1.0 + error);
    slip_clk    = 1'b0;
    slip_on     = 1'b1;
    reset_release(20);
    release_time = $realtime;

    wait_level(CAL_FAIL, 1'b1, drifts ? RESTART_LIMIT : FAIL_LIMIT, reached);
    $display("cal_fail_ns %s = %.1f", label, $realtime - release_time);
    check(reached, $sformatf("%s: cal_fail within %.0f ns", label, drifts ? RESTART_LIMIT : FAIL_LIMIT));
    if (drifts) begin
      $display("lock_rises %s = %0d", label, lock_rises);
      check(lock_rises == RESTARTS + 1 && lock_falls == RESTARTS + 1,
            $sformatf("%s: lock lost %0d times, then cal_fail", label, RESTARTS + 1));
      check(cal_fail_rise_time - lock_fall_time <= 2.0 * ref_period, $sformatf("%s: cal_fail with the last loss", label));
    end else begin
      check(lock_rises == 0 && out_en_rises == 0, $sformatf("%s: never locks, gate never opens", label));
      check(cal_fail_rise_time - pump_rise_time >= ACQUIRE_CYCLES * ref_period
            && cal_fail_rise_time - pump_rise_time <= (ACQUIRE_CYCLES + 2.0) * ref_period,
            $sformatf("%s: cal_fail after %.0f cycles of acquisition", label, ACQUIRE_CYCLES));
    end

    changes = band_changes;
    #(2000);
    read_reg(2'd2, status);
    check(cal_fail && status[2] && band_changes == changes && hold && !pump_en && !lock && !out_en,
          $sformatf("%s: stays failed in hold with the pump off and the gate closed", label));
    common_checks(1'b1);
  endtask

  // A reference that puts N = 19 above the top of band 0 must end in cal_fail, and one that code 0
  // still reaches must lock there. Which applies is read from the corner's ring table, which the
  // model loads at time zero. With past_top the reference is set BEYOND_MARGIN above that top.
  task automatic case_reach(input real error, input bit past_top = 1'b0);
    bit      ok, reached;
    string   label;
    int      changes;
    logic [7:0] status;
    realtime written;
    real     target, top;
    bit      beyond;

    #1;
    top        = model.ring.table_f[0][model.ring.points - 1];
    if (past_top) error = BEYOND_MARGIN * top * REF_PERIOD * 1.0e-9 / 19.0 - 1.0;
    target     = 19.0 * (1.0 + error) / (REF_PERIOD * 1.0e-9);
    beyond     = target > top;
    label      = $sformatf("reference %.1f%% %s at N = 19", 100.0 * (error > 0.0 ? error : -error),
                           error > 0.0 ? "fast" : "slow");
    $display("reach %s: %.4f GHz against %.4f GHz at the top of code 0", label, target * 1.0e-9, top * 1.0e-9);
    ref_period = REF_PERIOD / (1.0 + error);
    reset_release(20);
    release_time = $realtime;
    repeat (4) @(posedge ref_clk);
    set_divider(19);
    written = $realtime;

    if (beyond) begin
      wait_level(CAL_FAIL, 1'b1, FAIL_LIMIT, reached);
      $display("cal_fail_ns %s = %.1f", label, $realtime - written);
      check(reached && lock_rises == 0 && out_en_rises == 0 && hold && !pump_en,
            $sformatf("%s: search ends in cal_fail within %.0f ns, no lock", label, FAIL_LIMIT));
      check(band == 4'd0, $sformatf("%s: ends on code 0 (got %0d)", label, band));
      changes = band_changes;
      #(2000);
      read_reg(2'd2, status);
      check(cal_fail && status[2] && band_changes == changes && hold && !pump_en && !lock && !out_en,
            $sformatf("%s: stays failed in hold with the pump off and the gate closed", label));

      // Code 0 forced by the override: the loop runs into the top of the window and times out.
      write_reg(2'd3, 8'h10);
      written = $realtime;
      wait_level(CAL_FAIL, 1'b0, 3.0 * ref_period, reached);
      check(reached, $sformatf("%s, code 0 forced: cal_fail cleared by the write", label));
      wait_level(CAL_FAIL, 1'b1, FAIL_LIMIT, reached);
      $display("acquire_cycles %s = %.1f", label, (cal_fail_rise_time - pump_rise_time) / ref_period);
      check(reached && cal_fail_rise_time - pump_rise_time >= (ACQUIRE_CYCLES - 0.5) * ref_period
            && cal_fail_rise_time - pump_rise_time <= (ACQUIRE_CYCLES + 2.0) * ref_period,
            $sformatf("%s, code 0 forced: cal_fail after %.0f cycles of acquisition", label, ACQUIRE_CYCLES));
      check(lock_rises == 0 && out_en_rises == 0 && hold && !pump_en,
            $sformatf("%s, code 0 forced: no lock, gate closed, pump off", label));
      check(vctrl_high >= window_high - 1.0e-3,
            $sformatf("%s, code 0 forced: vctrl held at the top of the window", label));
    end else begin
      expect_lock(19, label, written, ok);
      check(band == 4'd0, $sformatf("%s: locks on code 0 (got %0d)", label, band));
    end
    $display("vctrl_high %s = %.4f V", label, vctrl_high);
    common_checks(1'b1);
  endtask

  // SPREAD SPECTRUM
  // Entered and left by writes of the control register while locked at N = 16.
  task automatic case_spread();
    bit      ok;
    int      edges, lowest, expected, changes, falls, bad_windows;
    real     cycles, ramp_cycles;
    realtime written, started, entered;
    logic [7:0] control;

    reset_release(20);
    release_time = $realtime;
    expect_lock(16, "N = 16 before spreading", release_time, ok);
    falls       = lock_falls;
    pulse_watch = 1'b1;

    write_reg(2'd0, 8'h07);
    written = $realtime;
    wait_spreading(1'b1, SPREAD_CYCLES, cycles);
    entered = written - ref_period / 2.0;
    started = $realtime;
    $display("spread_on_cycles = %.1f", cycles);
    check(cycles <= SPREAD_CYCLES, $sformatf("0x07 written: spreading reads 1 within %.0f reference cycles", SPREAD_CYCLES));
    read_reg(2'd0, control);
    check(control == 8'h07, "control register reads back 0x07");

    // Six 1 us windows of spreading.
    spread_low   = 14;
    spread_high  = 17;
    spread_watch = 1'b1;
    changes      = divider_changes;
    expected     = $rtoi(16.0 * COUNT_TIME / ref_period + 0.5);
    lowest       = $rtoi((1.0 - SPREAD_DEPTH) * expected) - COUNT_SLACK;
    bad_windows  = 0;
    for (int i = 0; i < $rtoi(SPREAD_TIME / COUNT_TIME); i++) begin
      count_edges(COUNT_TIME, edges);
      $display("spread_edges window %0d = %0d", i, edges);
      if (edges < lowest || edges > expected + COUNT_SLACK) bad_windows++;
    end
    spread_watch = 1'b0;
    check(spread_levels == 0, "spreading: lock, pump_en and out_en high, hold and lor low");
    check(spread_range == 0 && divider_changes - changes > 100, "spreading: 2P + S changes within 14 to 17");
    check(bad_windows == 0, $sformatf("spreading: every 1 us holds %0d to %0d clkout edges", lowest, expected + COUNT_SLACK));

    // Left by 0x03: the profile ramps down for as long as it rose.
    write_reg(2'd0, 8'h03);
    written = $realtime;
    ramp_cycles = (written - entered) / ref_period;
    wait_spreading(1'b0, ramp_cycles + SPREAD_SLACK, cycles);
    $display("spread_off_cycles = %.1f after %.1f cycles of spreading", cycles, ramp_cycles);
    check(cycles <= ramp_cycles + SPREAD_SLACK,
          $sformatf("0x03 written: spreading reads 0 within the time spent spreading and %.0f cycles", SPREAD_SLACK));
    changes = divider_changes;
    count_edges(COUNT_TIME, edges);
    $display("edges after spreading = %0d", edges);
    check(p == 4'd8 && s == 1'b0 && divider_changes == changes, "spreading left: counters stay at P = 8, S = 0");
    check(edges >= expected - COUNT_SLACK && edges <= expected + COUNT_SLACK,
          $sformatf("spreading left: %0d clkout edges in %.0f ns, expected %0d", edges, COUNT_TIME, expected));
    check(lock_falls == falls && lock && out_en && pump_en && !hold, "lock held through entering, spreading and leaving");
    $display("shortest_pulse_ps = %.1f", 1000.0 * shortest_pulse);
    check(shortest_pulse >= PULSE_SHARE * ref_period / 16.0,
          $sformatf("no clkout high or low time under %.0f%% of the nominal period", 100.0 * PULSE_SHARE));
    common_checks(1'b1);
  endtask

  // Divider writes and a stopped reference while spreading.
  task automatic case_spread_restart();
    bit      ok, reached, searching, steady;
    int      rises;
    real     cycles;
    realtime written, last_fall, returned;
    logic [3:0] p_flag;
    logic       s_flag, running_flag;

    reset_release(20);
    release_time = $realtime;
    expect_lock(16, "N = 16 before spreading", release_time, ok);
    write_reg(2'd0, 8'h07);
    wait_spreading(1'b1, SPREAD_CYCLES, cycles);
    check(cycles <= SPREAD_CYCLES, $sformatf("0x07 written: spreading reads 1 within %.0f reference cycles", SPREAD_CYCLES));
    #(2000);

    // N = 13: the counters hold the written value through the search, then the mode resumes.
    set_divider(13);
    written = $realtime;
    expect_gate_closed("N = 13 written while spreading", written);
    wait (dut.search_run === 1'b1);
    steady = 1'b1;
    while (lock !== 1'b1 && $realtime - written < LOCK_LIMIT) begin
      @(posedge fb_clk or posedge lock);
      #0.01 if (p !== 4'd6 || s !== 1'b1) steady = 1'b0;
    end
    check(steady, "N = 13 written while spreading: counters hold P = 6, S = 1 from the search to lock");
    expect_lock(13, "N = 13 with the mode resuming", written, ok, 1'b1);
    spread_low   = 11;
    spread_high  = 14;
    spread_range = 0;
    spread_watch = 1'b1;
    #(SPREAD_RESUME);
    spread_watch = 1'b0;
    check(spread_range == 0 && dut.spreading_sync, "N = 13: spreading again with 2P + S within 11 to 14");

    // N = 19 is refused: integer mode with the bit set.
    set_divider(19);
    written = $realtime;
    rises = spreading_rises;
    expect_gate_closed("N = 19 written while spreading", written);
    expect_lock(19, "N = 19 with the bit set", written, ok);
    check(spreading_rises == rises && !dut.spreading_sync && p == 4'd9 && s == 1'b1,
          "N = 19: spreading stays 0 and the counters hold P = 9, S = 1");

    // N = 16, then the reference stops low while spreading.
    set_divider(16);
    written = $realtime;
    expect_gate_closed("N = 16 written", written);
    expect_lock(16, "N = 16 with the mode resuming", written, ok, 1'b1);
    ref_stop_level = 1'b0;
    ref_stop       = 1'b1;
    @(posedge lor);
    #0.01;
    p_flag       = p;
    s_flag       = s;
    running_flag = dut.spread_i.running;
    #(STOP_TIME);
    last_fall = ref_fall_time;
    $display("lor_cycles spreading = %.2f", (lor_rise_time - last_fall) / ref_period);
    check(lor_rise_time - last_fall <= LOR_CYCLES * ref_period,
          $sformatf("reference stopped while spreading: flag within %.0f cycles of the last falling edge", LOR_CYCLES));
    check(p_flag == 4'd8 && s_flag == 1'b0 && !running_flag && divider_change_time <= lor_rise_time,
          "reference stopped while spreading: counters back to P = 8, S = 0 on the flag's edge and held");
    check(!pump_en && !lock, "reference stopped while spreading: pump off and lock low");

    ref_stop = 1'b0;
    returned = $realtime;
    wait_level(LOR, 1'b0, LOCK_LIMIT, reached);
    check(reached, "reference back: flag cleared");
    expect_lock(16, "N = 16 after the reference returns", returned, ok, 1'b1);
    common_checks(1'b0);
  endtask

  // RUN
  initial begin
    #(MAX_TIME);
    $display("error: simulated time-out at %.0f ns in case %s", $realtime, test_case);
    $finish;
  end

  initial begin
    if (!$value$plusargs("case=%s", test_case)) begin
      $display("error: no +case given");
      $finish;
    end
    $display("case %s", test_case);
    if ($test$plusargs("vcd")) begin
      $dumpfile("pll_logic_tb.vcd");
      $dumpvars(0, pll_logic_tb);
    end
    if      (test_case == "lock")           case_lock();
    else if (test_case == "dead_reference") case_dead_reference();
    else if (test_case == "stop_low")       case_stop(1'b0);
    else if (test_case == "stop_high")      case_stop(1'b1);
    else if (test_case == "cal_fail_high")  case_cal_fail(1'b1);
    else if (test_case == "cal_fail_low")   case_cal_fail(1'b0);
    else if (test_case == "write_locked")   case_write_locked();
    else if (test_case == "slip")           case_slip();
    else if (test_case == "stop_in_ack")    case_stop_in_ack();
    else if (test_case == "fb_slow")        case_fb_clock(-FB_ERROR, "feedback 3% slow");
    else if (test_case == "fb_fast")        case_fb_clock(FB_ERROR, "feedback 3% fast");
    else if (test_case == "fb_drift")       case_fb_clock(FB_DRIFT, "feedback 0.4% slow");
    else if (test_case == "reach_fast")     case_reach(REACH_ERROR);
    else if (test_case == "reach_slow")     case_reach(-REACH_ERROR);
    else if (test_case == "reach_beyond")   case_reach(0.0, 1'b1);
    else if (test_case == "spread")         case_spread();
    else if (test_case == "spread_restart") case_spread_restart();
    else begin
      $display("error: unknown case %s", test_case);
      $finish;
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
