// Filter model alone, driven by a schedule of pump currents and hold levels.
`timescale 1ns / 1fs

module model_filter_tb;

  real  current = 0.0;
  logic hold = 1'b1;
  real  vmid = 0.325;

  int  segment;
  real start, area0, level, slope, fast, fast_rate, slow, slow_rate, vctrl, vc1;

  model_filter filter (
    .current(current), .hold(hold), .vmid(vmid),
    .segment(segment), .start(start), .area0(area0), .level(level), .slope(slope),
    .fast(fast), .fast_rate(fast_rate), .slow(slow), .slow_rate(slow_rate),
    .vctrl(vctrl), .vc1(vc1)
  );

  function automatic real now();   // s
    return $realtime * 1.0e-9;
  endfunction

  string  schedule_path, log_path;
  integer schedule, log, hold_value, read;
  real    at, amps, stop;

  // RECORD
  // Every segment with its clamp, and the exact trajectory every 0.1 ns.
  always @(segment) if (log != 0)
    $fdisplay(log, "segment %.6f %0d %.12f %.12f", $realtime * 1.0e3, filter.clamp,
              filter.wave(now(), level, slope, fast, slow),
              filter.wave(now(), filter.level1, filter.slope1, filter.fast1, filter.slow1));

  initial begin
    #0.05;
    forever begin
      if (log != 0) $fdisplay(log, "sample %.6f %.12f %.12f", $realtime * 1.0e3,
                filter.wave(now(), level, slope, fast, slow),
                filter.wave(now(), filter.level1, filter.slope1, filter.fast1, filter.slow1));
      #0.1;
    end
  end

  // SCHEDULE
  // One "time_ns current_A hold" a line, in order of time.
  initial begin
    if (!$value$plusargs("schedule=%s", schedule_path)) $fatal(1, "model_filter_tb: no +schedule");
    if (!$value$plusargs("log=%s", log_path)) $fatal(1, "model_filter_tb: no +log");
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "model_filter_tb: no +stop (ns)");
    log = $fopen(log_path, "w");
    schedule = $fopen(schedule_path, "r");
    if (log == 0 || schedule == 0) $fatal(1, "model_filter_tb: cannot open the schedule or the log");
    forever begin
      read = $fscanf(schedule, "%f %f %d\n", at, amps, hold_value);
      if (read != 3) break;
      if (at > $realtime) #(at - $realtime);
      current = amps;
      hold = hold_value[0];
    end
    if (!$feof(schedule)) $fatal(1, "model_filter_tb: unreadable schedule line");
    if (stop > $realtime) #(stop - $realtime);
    $fdisplay(log, "end %.6f", $realtime * 1.0e3);
    $fclose(log);
    $finish;
  end

endmodule
