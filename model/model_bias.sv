// Bias block: reference currents ready after the measured start time, and vmid.
`timescale 1ns / 1fs

module model_bias (
  output logic ready,   // pump and ring currents within 5% of final
  output real  vmid     // V
);

  real start_time;      // s from power-on

  initial begin
    ready = 1'b0;
    vmid = model_params::get("bias_vmid");
    start_time = model_params::get("bias_start");
    #(start_time * 1.0e9) ready = 1'b1;
  end

endmodule
