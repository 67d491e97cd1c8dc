* Behavioural prescaler and counters for the loop settling run (N = 16).
.subckt divider_model clk vss pclk fb params: pclk_delay=20p fb_delay=30p edge=10p rout=1k

* DIVIDE BY 2, THEN BY 8
* The second stage starts at count 5, so fb is low at the operating point
* and its first rising edge comes four pclk periods after the start.
Apre clk pclk_d divider_model_pre
.model divider_model_pre d_fdiv(div_factor=2 high_cycles=1 i_count=0
+ rise_delay={pclk_delay} fall_delay={pclk_delay})
Acount pclk_d fb_d divider_model_count
.model divider_model_count d_fdiv(div_factor=8 high_cycles=4 i_count=5
+ rise_delay={fb_delay} fall_delay={fb_delay})

* OUTPUT DRIVE
Aout [pclk_d fb_d] [pclk_s fb_s] divider_model_out
.model divider_model_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={edge} t_fall={edge})
Rpclk pclk_s pclk {rout}
Rfb fb_s fb {rout}
.ends divider_model
