// Ring oscillator: frequency against vctrl for each band, from the transistor ring's table.
`timescale 1ns / 1fs

module model_ring (
  input  logic       enable,     // bias ready
  input  logic [3:0] band,
  input  int         segment,    // vctrl trajectory from the filter
  input  real        start,
  input  real        area0,
  input  real        level,
  input  real        slope,
  input  real        fast,
  input  real        fast_rate,
  input  real        slow,
  input  real        slow_rate,
  output logic       clkp,
  output real        f_out,      // Hz at the present vctrl
  output real        vctrl       // V at the last update
);

  function automatic real now();   // s
    return $realtime * 1.0e-9;
  endfunction

  localparam int MAX_POINTS = 16;

  int  points;
  real control [MAX_POINTS];          // V
  real table_f [16][MAX_POINTS];      // Hz
  real floor_f;                       // Hz, lowest frequency the ring is given

  // VCTRL TRAJECTORY
  function automatic real v_at(input real t);
    real elapsed;
    elapsed = t - start;
    return level + slope * elapsed + fast * $exp(-fast_rate * elapsed) + slow * $exp(-slow_rate * elapsed);
  endfunction

  function automatic real area_at(input real t);
    real elapsed;
    elapsed = t - start;
    return area0 + level * elapsed + slope * elapsed * elapsed / 2.0
         + fast * (1.0 - $exp(-fast_rate * elapsed)) / fast_rate
         + slow * (1.0 - $exp(-slow_rate * elapsed)) / slow_rate;
  endfunction

  // TUNING CURVE
  // Piecewise linear through the table, extended with the end slopes outside it.
  function automatic int span(input real v);
    int k;
    k = 0;
    while (k < points - 2 && v > control[k + 1]) k++;
    return k;
  endfunction

  function automatic real gain(input int code, input real v);
    int k;
    k = span(v);
    return (table_f[code][k + 1] - table_f[code][k]) / (control[k + 1] - control[k]);
  endfunction

  function automatic real frequency(input int code, input real v);
    int k;
    real f;
    k = span(v);
    f = table_f[code][k] + gain(code, v) * (v - control[k]);
    return (f < floor_f) ? floor_f : f;
  endfunction

  // PHASE
  // Phase in cycles since the last half-period edge. Between updates f(v) is taken as linear
  // around the vctrl of the last update, and the integral of vctrl comes from the filter exactly.
  real t_last, v_last, area_last, f_last, k_last, phase;

  function automatic real phase_at(input real t);
    return phase + f_last * (t - t_last) + k_last * (area_at(t) - area_last - v_last * (t - t_last));
  endfunction

  task automatic update(input real t);
    phase = phase_at(t);
    t_last = t;
    v_last = v_at(t);
    area_last = area_at(t);
    f_last = frequency(band, v_last);
    k_last = (f_last > floor_f) ? gain(band, v_last) : 0.0;
    vctrl = v_last;
    f_out = f_last;
  endtask

  function automatic real next_edge();
    real t, rate;
    t = t_last + (0.5 - phase) / f_last;
    repeat (3) begin
      rate = f_last + k_last * (v_at(t) - v_last);
      if (rate < floor_f) rate = floor_f;
      t = t - (phase_at(t) - 0.5) / rate;
    end
    return (t < t_last) ? t_last : t;
  endfunction

  real target;

  initial begin
    points = model_params::get_count("ring_points");
    if (points < 2 || points > MAX_POINTS)
      $fatal(1, "model: ring_points must be 2 to %0d", MAX_POINTS);
    for (int k = 0; k < points; k++)
      control[k] = model_params::get($sformatf("ring_vctrl_%0d", k));
    for (int k = 1; k < points; k++)
      if (control[k] <= control[k - 1]) $fatal(1, "model: ring_vctrl_* must rise");
    floor_f = 0.0;
    for (int code = 0; code < 16; code++)
      for (int k = 0; k < points; k++) begin
        table_f[code][k] = model_params::get($sformatf("ring_f_%0d_%0d", code, k));
        if (table_f[code][k] <= 0.0) $fatal(1, "model: ring_f_%0d_%0d is not positive", code, k);
        if (floor_f == 0.0 || table_f[code][k] < floor_f) floor_f = table_f[code][k];
      end
    floor_f = 0.1 * floor_f;

    clkp = 1'b0;
    f_out = 0.0;
    vctrl = 0.0;
    wait (enable);
    phase = 0.0;
    t_last = now();
    area_last = area_at(t_last);
    v_last = v_at(t_last);
    f_last = frequency(band, v_last);
    k_last = gain(band, v_last);
    update(t_last);

    forever begin
      target = next_edge();
      fork
        #((target - now()) * 1.0e9);
        @(segment);
        @(band);
      join_any
      disable fork;
      update(now());
      if ($realtime >= target * 1.0e9 - 1.0e-6) begin
        clkp = ~clkp;
        phase = phase - 0.5;
      end
    end
  end

endmodule
