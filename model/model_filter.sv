// Loop filter: R from vctrl to vc1, C1 on vc1, C2 on vctrl, and the hold switches to vmid.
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

  // NEW SEGMENT FROM STATE (v, v1) AT TIME t
  task automatic begin_segment(input real t, input real v, input real v1);
    real g, gx, gh, gh1, total, charge, diff, diff_final, tau;
    real m00, m01, m10, m11, u0, u1, det, x0, x1, trace, root, l1, l2, e0, e1;

    g = 1.0 / r;
    total = c1 + c2;
    if (!hold) begin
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
  end

  // MONITORS
  initial forever begin
    wait (loaded);
    #(sample * 1.0e9);
    vctrl = wave(now(), level, slope, fast, slow);
    vc1 = wave(now(), level1, slope1, fast1, slow1);
  end

endmodule
