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
  endtask

  task automatic reset_branches();
    real error;
    error = down_since - up_since;
    up = 1'b0;
    down = 1'b0;
    extra = measured(error) - linear(error);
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

  always @(pump_en or ready) drive();

endmodule
