gate enable and disable at every request phase
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../spice/gate.sp
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1

* STIMULUS TIMING
* The request period is 8.032 clock periods, so each event steps 3.2% of a clock period
* later and the 34 enable and 34 disable events sweep the whole clock period.
.param clock_period={1/4.75g} edge=10p
.param request_period=1.691n first_request=5n

* SUPPLIES
Vsupply vdd 0 {vdd}
Vgate_supply vdd_gate 0 {vdd}

* CLOCK DRIVERS
Vclkp_source clkp_source 0 pulse(0 {vdd} 0 {edge} {edge} {clock_period/2-edge} {clock_period})
Vclkn_source clkn_source 0 pulse({vdd} 0 0 {edge} {edge} {clock_period/2-edge} {clock_period})
Npclkp1 clkp_drive clkp_source vdd vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nnclkp1 clkp_drive clkp_source 0 0 nmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Npclkp2 clkp clkp_drive vdd vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nnclkp2 clkp clkp_drive 0 0 nmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Npclkn1 clkn_drive clkn_source vdd vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nnclkn1 clkn_drive clkn_source 0 0 nmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Npclkn2 clkn clkn_drive vdd vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nnclkn2 clkn clkn_drive 0 0 nmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7

* ENABLE REQUEST
* out_en is high from the start and first drops at first_request.
Vrequest request 0 pulse(0 {vdd} {first_request} {edge} {edge} {request_period/2-edge} {request_period})
Nprequest out_en request vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nnrequest out_en request 0 0 nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

Xgate vdd_gate 0 clkp clkn out_en clkout gate
Cload clkout 0 20f

* ROUTING
Cwclkp clkp 0 {0.15f*wire_scale}
Cwclkn clkn 0 {0.15f*wire_scale}

.options method=trap
.tran 0.5p 63n 0 2p

.control
run
set wr_singlescale
set wr_vecnames
wrdata gate_waves.txt v(clkp) v(clkout) v(out_en) v(vdd_gate) i(Vgate_supply)

* SAMPLING EDGE
* The first synchroniser flop samples out_en on the rising edge of fck. Its phase and the delay
* from request to out_en are taken from the run above, at this corner.
let half = v(vdd)[0] / 2
meas tran clock_first when v(clkp)=$&half rise=10
meas tran clock_last when v(clkp)=$&half rise=30
meas tran sample_edge when v(xgate.fck)=$&half rise=1 td=2n
meas tran enable_drop when v(out_en)=$&half fall=1
let period = (clock_last - clock_first) / 20
let request_delay = enable_drop - 5n - 5p

* FINE SWEEP
* The request period is 8 clock periods and 1 ps, so 40 enables and 40 disables step in 1 ps from
* 24 ps before the sampling edge to 15 ps after it. The window reaches further before the edge
* because the flop's setup time moves its decision earlier than the fck edge.
let first = sample_edge - 24p - 5p - request_delay
let first = 5n + (first - 5n) - period * floor((first - 5n) / period)
let width = 4 * period - 10p
let repeat = 8 * period + 1p
let stop = first + 40 * repeat + 1n
let supply = v(vdd)[0]
alter @Vrequest[pulse] = [ 0 $&supply $&first 10p 10p $&width $&repeat ]
tran 0.5p $&stop 0 2p
wrdata gate_fine.txt v(clkp) v(clkout) v(out_en) v(vdd_gate) i(Vgate_supply)
.endc

.end
