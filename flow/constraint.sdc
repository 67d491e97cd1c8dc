current_design pll_logic

# CLOCKS
# The reference is 250 MHz. The feedback domain runs on the divider's output, which during the band
# search reaches the ring's top frequency over N. The ring's fastest is band 0 at ff at the top of the
# control window, 7.65 GHz (ring_f_0_4 of the ff characterisation), and the smallest N is 10, so the
# fb clock is constrained at 1300 ps (769 MHz).
set ref_period 4000   ;# ps, the unit of the ASAP7 libraries
set fb_period  1300

create_clock -name ref -period $ref_period [get_ports ref_clk]
create_clock -name fb  -period $fb_period  [get_ports fb_clk]

# Sign-off timing of the logic carries a 5% derate on every delay, late and early.
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# INPUTS AND OUTPUTS
# The register bus comes from the die's configuration logic on the reference; the controls go to the
# analog blocks, read on the reference, and P and S go to the feedback counters, loaded on the fb edge.
# Each port is given a fifth of its clock's period outside the block.
set ref_io [expr {$ref_period * 0.2}]
set fb_io  [expr {$fb_period * 0.2}]

set_input_delay  $ref_io -clock ref [get_ports {reg_wr reg_addr[*] reg_wdata[*]}]
set_output_delay $ref_io -clock ref [get_ports {reg_rdata[*] band[*] hold pump_en lock out_en cal_fail}]
set_output_delay $fb_io  -clock fb  [get_ports {p[*] s lor}]
set_load 2 [all_outputs]

# The power-on reset asserts at once; each domain releases it through its own synchroniser.
set_false_path -from [get_ports rst_n]

# CROSSINGS
# Every signal between the domains passes a two-flop synchroniser, a handshake whose data is held
# through the transfer, or a Gray count, so each path is held to one fb period, the shorter one,
# and not timed for hold.
set_max_delay $fb_period -from [get_clocks ref] -to [get_clocks fb]
set_max_delay $fb_period -from [get_clocks fb]  -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb]  -to [get_clocks ref]

# The loss-of-reference detector compares its echo of the fb phase, copied on the reference's falling
# edge, with the phase itself, unsynchronised by design: the echo changes half a reference period away
# from the fb edge when locked, and a late echo only delays the flag by one fb edge.
set_false_path -from [get_cells {lor_detect_i.echo*}] -to [get_clocks fb]
