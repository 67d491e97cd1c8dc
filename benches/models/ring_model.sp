* Behavioural ring oscillator for the loop settling run.
.subckt ring_model vctrl vss clk params: v1=0.2 v2=0.2625 v3=0.325 v4=0.3875 v5=0.45
+ f1=3.2e9 f2=3.6e9 f3=4.0e9 f4=4.4e9 f5=4.8e9 cin=1e-18

* The phase is kept in double precision inside d_osc, so it does not drift
* under reltol the way an integrator on a node voltage would over thousands of cycles.
Aosc vctrl clk ring_model_osc
.model ring_model_osc d_osc(cntl_array=[{v1} {v2} {v3} {v4} {v5}]
+ freq_array=[{f1} {f2} {f3} {f4} {f5}]
+ duty_cycle=0.5 init_phase=0 rise_delay=0.1p fall_delay=0.1p)

* vctrl input of the transistor ring
Cin vctrl vss {cin}
.ends ring_model
