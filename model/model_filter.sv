// Loop filter: R from vctrl to vc1, C1 on vc1, C2 on vctrl, the hold switches to vmid, and vctrl clamped to the ring's window.
`timescale 1ns / 1fs

module model_filter (
  input  real  current,   // A into vctrl
  input  logic hold,      // switches from vctrl and vc1 to vmid
  input  real  vmid,      // V
  output int   segment,   // counts changes of the trajectory below
  output real  start,     // s, start of the present segment
  output real  area0,     // V s, integral of vctrl from time 0 to start
  output real  level,     // vctrl(t) = level + slope t' + fast e^(-fast_rate t') + slow e^(-slow_rate t')
  output real  slope,
  output real  fast,
  output real  fast_rate,
  output real  slow,
  output real  slow_rate,
  output real  vctrl,     // V, sampled for monitors
  output real  vc1
);

  function automatic real now();   // s
    return $realtime * 1.0e-9;
  endfunction

  real r, c1, c2, hold_r, hold_r1, hold_across, sample;
  real level1, slope1, fast1, slow1;   // the same for vc1
  real window_low, window_high;        // V, ends of the ring table
  int  clamp;                          // 1 at the top of the window, -1 at the bottom, 0 inside
  real watch_time;                     // s, next clamp or release of this segment, negative for none

  localparam real CLAMP_SLACK = 1.0e-6;   // V, a start this near a limit counts as on it
  localparam real HORIZON = 1.0e-3;       // s, longest look ahead for a crossing

  // TRAJECTORY
  function automatic real wave(input real t, input real a, input real b, input real c, input real d);
    real elapsed;
    elapsed = t - start;
    return a + b * elapsed + c * $exp(-fast_rate * elapsed) + d * $exp(-slow_rate * elapsed);
  endfunction

  function automatic real area_at(input real t);
    real elapsed;
    elapsed = t - start;
    return area0 + level * elapsed + slope * elapsed * elapsed / 2.0
         + fast * (1.0 - $exp(-fast_rate * elapsed)) / fast_rate
         + slow * (1.0 - $exp(-slow_rate * elapsed)) / slow_rate;
  endfunction

  // WINDOW CROSSINGS
  // With the pump driving, vctrl is a ramp and one exponential, so it has at most one turning
  // point and two monotone pieces to search.
  function automatic real v_after(input real elapsed);
    return level + slope * elapsed + fast * $exp(-fast_rate * elapsed) + slow * $exp(-slow_rate * elapsed);
  endfunction

  function automatic bit outside(input real v);
    return v > window_high || v < window_low;
  endfunction

  function automatic real bisect(input real lo, input real hi, input real limit, input bit rising);
    real middle;
    repeat (80) begin
      middle = (lo + hi) / 2.0;
      if ((v_after(middle) > limit) == rising) hi = middle;
      else lo = middle;
    end
    return hi;
  endfunction

  function automatic real exit_after();   // s after start, negative for none
    real turn, ratio, from, to, v_from, v_to;
    turn = -1.0;
    if (slope != 0.0 && fast != 0.0) begin
      ratio = fast_rate * fast / slope;
      if (ratio > 1.0) turn = $ln(ratio) / fast_rate;
    end
    for (int piece = 0; piece < 2; piece++) begin
      if (piece == 0 && turn < 0.0) continue;
      from = (piece == 0 || turn < 0.0) ? 0.0 : turn;
      if (piece == 0) to = turn;
      else begin
        to = from + 1.0e-9;
        while (!outside(v_after(to)) && to - from < HORIZON) to = from + 2.0 * (to - from);
      end
      v_from = v_after(from);
      v_to = v_after(to);
      if (v_to > window_high && v_from <= window_high) return bisect(from, to, window_high, 1'b1);
      if (v_to < window_low && v_from >= window_low) return bisect(from, to, window_low, 1'b0);
    end
    return -1.0;
  endfunction

  // NEW SEGMENT FROM STATE (v, v1) AT TIME t
  // At a limit the clamp takes whatever current would push vctrl further out, as the pump's
  // compliance would, and vc1 follows vctrl through R.
  task automatic begin_segment(input real t, input real v, input real v1);
    real g, gx, gh, gh1, total, charge, diff, diff_final, tau;
    real m00, m01, m10, m11, u0, u1, det, x0, x1, trace, root, l1, l2, e0, e1;
    real limit, pushed, lag;

    g = 1.0 / r;
    total = c1 + c2;
    clamp = 0;
    watch_time = -1.0;
    if (!hold) begin
      if (v > window_high) v = window_high;
      if (v < window_low) v = window_low;
      if (v >= window_high - CLAMP_SLACK && current - (window_high - v1) * g >= 0.0) clamp = 1;
      if (v <= window_low + CLAMP_SLACK && current - (window_low - v1) * g <= 0.0) clamp = -1;
    end
    if (clamp != 0) begin
      // vc1 settles to the limit with R C1. The clamp lets go once the current into C1 exceeds
      // the pump's, which happens only when the pump already pushes inward.
      limit = clamp > 0 ? window_high : window_low;
      lag = (v1 - limit) * g;
      level = limit;
      level1 = limit;
      slope = 0.0;
      slope1 = 0.0;
      fast = 0.0;
      fast1 = v1 - limit;
      fast_rate = 1.0 / (r * c1);
      slow = 0.0;
      slow1 = 0.0;
      slow_rate = 1.0;
      v = limit;
      pushed = clamp * current;
      if (pushed < 0.0 && clamp * lag > -pushed)
        watch_time = t + $ln(clamp * lag / -pushed) * r * c1 + 1.0e-15;
    end else if (!hold) begin
      // Charge on C1 + C2 ramps with the current, and vctrl - vc1 settles with tau.
      charge = c2 * v + c1 * v1;
      diff = v - v1;
      tau = r * c1 * c2 / total;
      diff_final = current * r * c1 / total;
      level  = (charge + c1 * diff_final) / total;
      level1 = (charge - c2 * diff_final) / total;
      slope  = current / total;
      slope1 = slope;
      fast   = c1 * (diff - diff_final) / total;
      fast1  = -c2 * (diff - diff_final) / total;
      fast_rate = 1.0 / tau;
      slow = 0.0;
      slow1 = 0.0;
      slow_rate = 1.0;
    end else begin
      // dx/dt = M x + u, with both eigenvalues real and negative
      gx = g + 1.0 / hold_across;
      gh = 1.0 / hold_r;
      gh1 = 1.0 / hold_r1;
      m00 = -(gx + gh) / c2;  m01 = gx / c2;
      m10 = gx / c1;          m11 = -(gx + gh1) / c1;
      u0 = (current + gh * vmid) / c2;
      u1 = gh1 * vmid / c1;
      det = m00 * m11 - m01 * m10;
      x0 = -(m11 * u0 - m01 * u1) / det;
      x1 = -(-m10 * u0 + m00 * u1) / det;
      trace = m00 + m11;
      root = $sqrt(trace * trace / 4.0 - det);
      l1 = trace / 2.0 - root;
      l2 = trace / 2.0 + root;
      e0 = v - x0;
      e1 = v1 - x1;
      // projections (M - l2)/(l1 - l2) and (M - l1)/(l2 - l1)
      fast  = ((m00 - l2) * e0 + m01 * e1) / (l1 - l2);
      fast1 = (m10 * e0 + (m11 - l2) * e1) / (l1 - l2);
      slow  = ((m00 - l1) * e0 + m01 * e1) / (l2 - l1);
      slow1 = (m10 * e0 + (m11 - l1) * e1) / (l2 - l1);
      level = x0;
      level1 = x1;
      slope = 0.0;
      slope1 = 0.0;
      fast_rate = -l1;
      slow_rate = -l2;
    end
    start = t;
    if (clamp == 0 && !hold) begin
      lag = exit_after();
      if (lag >= 0.0) watch_time = t + lag;
    end
    vctrl = v;
    vc1 = v1;
    segment = segment + 1;
  endtask

  real t, v, v1, area;
  bit loaded = 1'b0;

  initial begin
    r = model_params::get("filter_r");
    c1 = model_params::get("filter_c1");
    c2 = model_params::get("filter_c2");
    hold_r = model_params::get("hold_r_vctrl");
    hold_r1 = model_params::get("hold_r_vc1");
    hold_across = model_params::get("hold_r_across");   // the switches and the vmid buffer as a delta
    window_low = model_params::get("ring_vctrl_0");
    window_high = model_params::get($sformatf("ring_vctrl_%0d", model_params::get_count("ring_points") - 1));
    sample = 0.5e-9;
    if (!$value$plusargs("vctrl0=%f", v)) v = 0.0;
    if (!$value$plusargs("vc10=%f", v1)) v1 = v;
    segment = 0;
    area0 = 0.0;
    begin_segment(0.0, v, v1);
    loaded = 1'b1;
  end

  // INPUT CHANGES
  always @(current or hold or vmid) begin
    wait (loaded);
    new_state_now();
  end

  // CLAMP AND RELEASE
  task automatic new_state_now();
    t = now();
    if (t > start) begin
      v = wave(t, level, slope, fast, slow);
      v1 = wave(t, level1, slope1, fast1, slow1);
      area = area_at(t);
      area0 = area;
    end else begin
      v = vctrl;
      v1 = vc1;
    end
    begin_segment(t, v, v1);
  endtask

  int watched;

  initial forever begin
    wait (loaded);
    watched = segment;
    if (watch_time < 0.0)
      @(segment);
    else begin
      fork
        #((watch_time > now() ? watch_time - now() : 0.0) * 1.0e9);
        @(segment);
      join_any
      disable fork;
      if (segment == watched) new_state_now();
    end
  end

  // MONITORS
  initial forever begin
    wait (loaded);
    #(sample * 1.0e9);
    vctrl = wave(now(), level, slope, fast, slow);
    vc1 = wave(now(), level1, slope1, fast1, slow1);
  end

endmodule
