// Detector and pump: tri-state detector driving the branch currents, with the measured net charge.
`timescale 1ns / 1fs

module model_detector_pump (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic pump_en,
  input  logic lock,      // arms the in-lock guard
  input  logic pclk,      // guard samples on its falling edge
  input  logic ready,     // bias up
  input  real  vctrl,     // V, for the tri-state leakage
  output real  current    // A into vctrl
);

  function automatic real now();   // s
    return $realtime * 1.0e-9;
  endfunction

  localparam int MAX_POINTS = 64;
  localparam int LEAK_POINTS = 3;

  real up_current, down_current;        // A, branch currents from the slopes of the net charge
  int  points;
  real phase [MAX_POINTS];              // s, fb lag behind ref
  real charge [MAX_POINTS];             // C a reference cycle
  real leak_vctrl [LEAK_POINTS];        // V
  real leak [3][LEAK_POINTS];           // A into vctrl, tri-stated, with no branch, up or down asked for
  real guard_delay;                     // s, pclk falling edge to the pump cut
  real deficit_full [2];                // C a branch's first pulse after a long idle time lacks, up and down
  real deficit_off [2];                 // C the same while the pump is disabled
  real recovery [2];                    // s, time constant of the deficit's return
  real deficit [2];                     // C, at the branch's last pulse
  real pulse_end [2];                   // s
  real tail_full [2];                   // C a pulse delivers after its own cycle, up and down
  real tail_counted [2];                // C of that in the next cycle, which the table counts
  real tail_time [2];                   // s
  real tail_start;                      // s, reference edge to the start of the tail
  real tail_left [2] = '{0.0, 0.0};     // C
  real tail = 0.0;                      // A

  // NET CHARGE
  // The branches carry the linear part of the measured curve while they are on. What the curve
  // holds beyond that (dead zone, fixed charge) follows the reset as a pulse at branch current.
  function automatic real measured(input real error);
    int k;
    if (error <= phase[0]) return charge[0] + down_current * (error - phase[0]);
    if (error >= phase[points - 1]) return charge[points - 1] + up_current * (error - phase[points - 1]);
    k = 0;
    while (error > phase[k + 1]) k++;
    return charge[k] + (charge[k + 1] - charge[k]) * (error - phase[k]) / (phase[k + 1] - phase[k]);
  endfunction

  function automatic real linear(input real error);
    return (error > 0.0) ? up_current * error : down_current * error;
  endfunction

  // TRI-STATE LEAKAGE
  localparam int NONE = 0, UP = 1, DOWN = 2;

  function automatic real leak_at(input int state, input real v);
    int k;
    k = (v > leak_vctrl[1]) ? 1 : 0;
    return leak[state][k] + (leak[state][k + 1] - leak[state][k]) * (v - leak_vctrl[k])
                          / (leak_vctrl[k + 1] - leak_vctrl[k]);
  endfunction

  logic up = 1'b0, down = 1'b0, kill = 1'b0;
  real  up_since, down_since, extra, correction = 0.0, width;
  event correct;

  task automatic drive();
    if (!ready)
      current = 0.0;
    else if (!pump_en || kill) begin
      if (down && !up) current = leak_at(DOWN, vctrl);
      else if (up && !down) current = leak_at(UP, vctrl);
      else current = leak_at(NONE, vctrl);
    end else
      current = (up ? up_current : 0.0) - (down ? down_current : 0.0) + correction;
    if (ready) current = current + tail;
  endtask

  // IDLE DEFICIT
  // A branch's stack nodes drain while it is idle, and a pulse refills them before any charge
  // reaches vctrl. The deficit returns toward its full value with the measured time constant, and
  // it starts from the disabled value when pump_en rises. A negative deficit is a surplus.
  function automatic real deficit_now(input int branch, input real t);
    return deficit_full[branch] - (deficit_full[branch] - deficit[branch])
                                  * $exp(-(t - pulse_end[branch]) / recovery[branch]);
  endfunction

  function automatic real delivered(input real charge_in);
    int branch;
    real owed, taken;
    if (!pump_en || kill || !ready || charge_in == 0.0) return charge_in;
    branch = (charge_in > 0.0) ? 0 : 1;
    owed = deficit_now(branch, now());
    taken = (owed < $abs(charge_in)) ? owed : $abs(charge_in);   // a surplus (owed < 0) comes out whole
    deficit[branch] = owed - taken;
    pulse_end[branch] = now();
    // The other branch was on until the reset as well, so its stack is that of a steady train,
    // as in the table. The deficits are measured as net charge and already hold its share.
    deficit[1 - branch] = 0.0;
    pulse_end[1 - branch] = now();
    return (charge_in > 0.0) ? charge_in - taken : charge_in + taken;
  endfunction

  // TAIL
  // The stack nodes recharge through the stack for several cycles after a pulse. The table, taken
  // on the second of two equal pulses, counts the first cycle of the earlier pulse's tail, so that
  // much is held back and the whole tail is released from the end of the pulse's own cycle.
  function automatic real tail_scale(input real charge_in, input int branch);
    real scale;
    scale = (tail_counted[branch] == 0.0) ? 0.0 : $abs(charge_in) / $abs(tail_counted[branch]);
    return (scale < 1.0) ? scale : 1.0;
  endfunction

  task automatic hold_tail(input int branch, input real share, input real wait_for);
    fork
      begin
        #(wait_for * 1.0e9);
        tail_left[branch] = tail_left[branch] + share;
      end
    join_none
  endtask

  localparam real TAIL_TICK = 0.5e-9;   // s

  real next_tail, piece;

  initial forever begin
    #(TAIL_TICK * 1.0e9);
    next_tail = 0.0;
    for (int branch = 0; branch < 2; branch++)
      if (tail_left[branch] != 0.0) begin
        piece = tail_left[branch] * (1.0 - $exp(-TAIL_TICK / tail_time[branch]));
        if ($abs(tail_left[branch]) < 1.0e-20) piece = tail_left[branch];
        tail_left[branch] = tail_left[branch] - piece;
        next_tail = next_tail + piece / TAIL_TICK;
      end
    if (next_tail != tail) begin
      tail = next_tail;
      drive();
    end
  end

  task automatic reset_branches();
    real error, charge_out, share, scale;
    int branch;
    error = down_since - up_since;
    up = 1'b0;
    down = 1'b0;
    charge_out = delivered(measured(error));
    share = 0.0;
    if (pump_en && !kill && ready && charge_out != 0.0) begin
      branch = (charge_out > 0.0) ? 0 : 1;
      scale = tail_scale(charge_out, branch);
      share = scale * tail_counted[branch];
      hold_tail(branch, scale * tail_full[branch], up_since + tail_start - now());
    end
    extra = charge_out - share - linear(error);
    if (extra != 0.0) -> correct;
  endtask

  initial begin
    up_current = model_params::get("pump_up_current");
    down_current = model_params::get("pump_down_current");
    points = model_params::get_count("pump_points");
    if (points < 2 || points > MAX_POINTS) $fatal(1, "model: pump_points must be 2 to %0d", MAX_POINTS);
    for (int k = 0; k < points; k++) begin
      phase[k] = model_params::get($sformatf("pump_phase_%0d", k));
      charge[k] = model_params::get($sformatf("pump_charge_%0d", k));
      if (k > 0 && phase[k] <= phase[k - 1]) $fatal(1, "model: pump_phase_* must rise");
    end
    for (int k = 0; k < LEAK_POINTS; k++) begin
      leak_vctrl[k] = model_params::get($sformatf("leak_vctrl_%0d", k));
      if (k > 0 && leak_vctrl[k] <= leak_vctrl[k - 1]) $fatal(1, "model: leak_vctrl_* must rise");
      leak[NONE][k] = model_params::get($sformatf("leak_none_%0d", k));
      leak[UP][k] = model_params::get($sformatf("leak_up_%0d", k));
      leak[DOWN][k] = model_params::get($sformatf("leak_down_%0d", k));
    end
    guard_delay = model_params::get("guard_delay");
    deficit_full[0] = model_params::get("pump_deficit_up");
    deficit_full[1] = model_params::get("pump_deficit_down");
    deficit_off[0] = model_params::get("pump_deficit_off_up");
    deficit_off[1] = model_params::get("pump_deficit_off_down");
    tail_full[0] = model_params::get("pump_tail_up");
    tail_full[1] = model_params::get("pump_tail_down");
    tail_counted[0] = model_params::get("pump_tail_counted_up");
    tail_counted[1] = model_params::get("pump_tail_counted_down");
    tail_time[0] = model_params::get("pump_tail_time_up");
    tail_time[1] = model_params::get("pump_tail_time_down");
    tail_start = model_params::get("pump_tail_start");
    recovery[0] = model_params::get("pump_recovery_up");
    recovery[1] = model_params::get("pump_recovery_down");
    for (int branch = 0; branch < 2; branch++) begin
      if (recovery[branch] <= 0.0 || tail_time[branch] <= 0.0)
        $fatal(1, "model: pump_recovery_* and pump_tail_time_* must be positive");
      deficit[branch] = deficit_off[branch];
      pulse_end[branch] = 0.0;
    end
    if (up_current <= 0.0 || down_current <= 0.0) $fatal(1, "model: pump currents must be positive");
    drive();
  end

  // DETECTOR
  always @(posedge ref_clk) begin
    kill = 1'b0;
    if (!up) up_since = now();
    up = 1'b1;
    if (down) reset_branches();
    drive();
  end

  always @(posedge fb_clk) begin
    if (!down) down_since = now();
    down = 1'b1;
    if (up) reset_branches();
    drive();
  end

  // FIXED CHARGE AND DEAD ZONE
  always @(correct) begin
    width = (extra > 0.0) ? extra / up_current : -extra / down_current;
    correction = (extra > 0.0) ? up_current : -down_current;
    drive();
    #(width * 1.0e9);
    correction = 0.0;
    drive();
  end

  // IN-LOCK GUARD
  // A branch still on at the falling pclk edge tri-states the pump until the next reference edge.
  always @(negedge pclk)
    if (lock && (up || down) && !kill) begin
      #(guard_delay * 1.0e9);
      if (lock) kill = 1'b1;
      drive();
    end

  always @(negedge lock) begin
    kill = 1'b0;
    drive();
  end

  logic enabled = 1'b0;

  always @(pump_en or ready) begin
    if (!(pump_en && ready) || !enabled)
      for (int branch = 0; branch < 2; branch++) begin
        deficit[branch] = deficit_off[branch];
        pulse_end[branch] = now();
      end
    enabled = pump_en && ready;
    drive();
  end

endmodule
