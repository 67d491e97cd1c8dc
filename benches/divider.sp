Divider bench: prescaler and counters on the ring at its top frequency, N = 10 to 19, static and changed at every fb edge
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1
.include ../spice/bias.sp
.include ../spice/ring.sp
.include ../spice/prescaler.sp
.include ../spice/counters.sp

* SUPPLIES
* The divider has its own supply, ramped from zero in every run, and every node gets 1 GOhm
* to ground (0.7 nA at most). Without both, ngspice finds no operating point for the dynamic
* counter nodes at reltol=1e-4. 10 GOhm missed N = 14 at ff once the ring core was widened.
.option rshunt=1e9
Vdd vdd 0 {vdd}
Vdiv vdiv 0 pwl(0 0 100p {vdd})
Vss vss 0 0
Rhalf1 vdd half 10k
Rhalf2 half 0 10k

* BIAS
* The diode stands in for the pump's current input.
Xbias vdd vss ibias_pump ibias_ring vmid bias
Npump ibias_pump ibias_pump vss vss nmos_rvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

* RING
* Band code 0 with vctrl at the supply is the top frequency.
Vctrl vctrlsrc 0 {vdd}
Rctrl vctrlsrc vctrl 1k
Cctrl vctrl 0 {0.78p*cap_scale}
Rband0 band0 vss 1k
Rband1 band1 vss 1k
Rband2 band2 vss 1k
Rband3 band3 vss 1k
Xring vdd vss vctrl ibias_ring band0 band1 band2 band3 clkp clkn ring
Cwibias_ring ibias_ring vss {0.15f*wire_scale}
Cwclkp clkp vss {0.15f*wire_scale}
Cwclkn clkn vss {0.15f*wire_scale}

* GATE LOAD
* Synchroniser inputs of the output gate.
Np1 gateloadp clkp vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn1 gateloadp clkp vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np2 gateloadn clkn vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn2 gateloadn clkn vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

* DIVIDE RATIO
* Levels are set by alter in the sweep below. The spread sequence adds its own levels in series,
* and they stay at zero outside the spread run.
Vp0 p0src p0spread 0
Vp1 p1src p1spread 0
Vp2 p2src p2spread 0
Vp3 p3src p3spread 0
Vs ssrc sspread 0
Rp0 p0src p0 1k
Rp1 p1src p1 1k
Rp2 p2src p2 1k
Rp3 p3src p3 1k
Rs ssrc s 1k

* SPREAD SEQUENCE
* Stands in for the logic's fb-domain register of P and S. Entry k of the tables is driven once
* the k-th fb rising edge after power-up has come, at a time set by the tables: picoseconds after
* that edge (early entries), or clock periods after the following fb falling edge less the
* pclk-to-fb delay and the fb high time when the last table says so (late entries). The period,
* the delay and the high time come from the sweep by alter. Entry 0 is driven at power-up.
*  k    0    1    2    3    4    5    6
*  N   10   12   15   16   19   14   10
Venable enable 0 0
Varm arm 0 pwl(0 0 200p 0 201p 1)
Vperiod period 0 0
Vphi phi 0 0
Vhigh high 0 0

* ramps of 1 V/ns since the last fb rising and falling edges
* Everything here is gated by enable, because ramps that restart and digital events on fb would
* add time steps to the runs of the sweep. The ramps also wait for arm, so that the operating
* point finds both at zero while fb is low.
Bfbhigh fbhigh 0 V = (1 + tanh(200 * (v(fb) - v(half)))) / 2
Bfbsense fbsense 0 V = v(enable) * v(fb)
Brisencharge 0 risen I = 1m * v(enable) * v(arm)
Crisen risen 0 1p
Bclearrisen risen 0 I = 10 * v(risen) * (1 - v(fbhigh))
Bfallencharge 0 fallen I = 1m * v(enable) * v(arm)
Cfallen fallen 0 1p
Bclearfallen fallen 0 I = 10 * v(fallen) * v(fbhigh)

* change time of the entry due; 8 ps covers the detection and half the 10 ps edge
Bindex index 0 V = v(index0) + 2 * v(index1) + 4 * v(index2) + 8 * v(index3) + 16 * v(index4)
Bdelay delay 0 V = pwl(v(index), 0,0.002, 1,0.002, 2,-0.008, 3,0.002, 4,-0.008, 5,0.012, 6,0.002, 7,0.002, 8,-0.008, 31,-0.008)
+ + v(period) * pwl(v(index), 0,0, 1,0, 2,11, 3,0, 4,15.5, 5,0, 7,0, 8,40, 31,40)
+ - (v(phi) + v(high)) * pwl(v(index), 0,0, 1,0, 2,1, 3,0, 4,1, 5,0, 31,0)
Bearly early 0 V = pwl(v(index), 0,0, 1,1, 2,0, 3,1, 4,0, 5,1, 7,1, 8,0, 31,0)
Bfire fire 0 V = v(enable) * (v(early) * v(fbhigh) * (1 + tanh(1000 * (v(risen) - v(delay))))
+ + (1 - v(early)) * (1 - v(fbhigh)) * (1 + tanh(1000 * (v(fallen) - v(delay))))) / 2

* one change per fb edge
* The register fires only once armed by an fb edge after the supply ramp, which raises fb once
* before the divider runs.
asense [fbsense fire arm] [fbd fired armd] sense
anotfb fbd fbdn fast
areadyclk [armd fbdn] readyclk and
apull logic1 pull
aready logic1 readyclk null null ready null flop
aarmclk [fbd ready] armclk and
aarmed logic1 armclk null clear armed null armedflop
achange [fired armed] change and
aclear change clear slow

* entry count, table and register
acount0 countn0 change null null count0 countn0 flop
acount1 countn1 countn0 null null count1 countn1 flop
acount2 countn2 countn1 null null count2 countn2 flop
acount3 countn3 countn2 null null count3 countn3 flop
acount4 countn4 countn3 null null count4 countn4 flop
aindex [count0 count1 count2 count3 count4] [index0 index1 index2 index3 index4] unit
anext0 [count0 count1 count2 count3 count4] next0 table_p0
anext1 [count0 count1 count2 count3 count4] next1 table_p1
anext2 [count0 count1 count2 count3 count4] next2 table_p2
anext3 [count0 count1 count2 count3 count4] next3 table_p3
anexts [count0 count1 count2 count3 count4] nexts table_s
areg0 next0 change null null reg0 null flop
areg1 next1 change null null reg1 null flop
areg2 next2 change null null reg2 null flop
areg3 next3 change null null reg3 null flop
aregs nexts change null null regs null flop
adrive [reg0 reg1 reg2 reg3 regs] [p0spread p1spread p2spread p3spread sspread] drive

.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model fast d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model slow d_buffer(rise_delay=2e-12 fall_delay=2e-12)
.model and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model pull d_pullup(load=0)
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model armedflop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=1)
.model unit dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model table_p0 d_lut(table_values="10101111111111111111111111111111" rise_delay=1e-12 fall_delay=1e-12)
.model table_p1 d_lut(table_values="01100100000000000000000000000000" rise_delay=1e-12 fall_delay=1e-12)
.model table_p2 d_lut(table_values="11100111111111111111111111111111" rise_delay=1e-12 fall_delay=1e-12)
.model table_p3 d_lut(table_values="00011000000000000000000000000000" rise_delay=1e-12 fall_delay=1e-12)
.model table_s d_lut(table_values="00101000000000000000000000000000" rise_delay=1e-12 fall_delay=1e-12)

* DIVIDER
Xprescaler vdiv vss clkp clkn mc pclk prescaler
Xcounters vdiv vss pclk p0 p1 p2 p3 s mc fb counters
Cwpclk pclk vss {0.15f*wire_scale}
Cwmc mc vss {0.15f*wire_scale}

* LOADS
* pclk clocks the pump guard flop, fb the two input gates of the detector.
Np3 pclkload pclk vdiv vdiv pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn3 pclkload pclk vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np4 pclkload2 pclk vdiv vdiv pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn4 pclkload2 pclk vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np5 fbload fb vdiv vdiv pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn5 fbload fb vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np6 fbload2 fb vdiv vdiv pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn6 fbload2 fb vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

.control
save v(clkp) v(fb) v(half) v(vdd) v(pclk) v(p0) v(p1) v(p2) v(p3) v(s) v(index)
set wr_singlescale
set wr_vecnames
let ratio = 10

* CLOCK PERIOD
* The ring starts from its balanced operating point and is settled by 1.5 ns.
tran 2p 3n
meas tran clock_start when v(clkp)=v(half) rise=1 td=1.5n
meas tran clock_stop when v(clkp)=v(half) rise=7 td=1.5n
let period_found = (clock_stop - clock_start) / 6
let supply_found = vecmax(v(vdd))
set period = $&period_found
set supply = $&supply_found
let step_found = period_found / 50
set step = $&step_found

* SWEEP OF N
* Each run covers the ring start, 24 clock periods for the counters to reach their first
* load, and five feedback periods. The step is a fiftieth of the clock period.
while ratio < 20
  let program = floor(ratio / 2)
  let bit0 = $supply * (program - 2 * floor(program / 2))
  let bit1 = $supply * (floor(program / 2) - 2 * floor(program / 4))
  let bit2 = $supply * (floor(program / 4) - 2 * floor(program / 8))
  let bit3 = $supply * floor(program / 8)
  let swallow = $supply * (ratio - 2 * program)
  alter vp0 dc = $&bit0
  alter vp1 dc = $&bit1
  alter vp2 dc = $&bit2
  alter vp3 dc = $&bit3
  alter vs dc = $&swallow
  let stop = 0.5n + (24 + 5 * ratio) * $period
  tran $step $&stop
  wrdata divider_$&ratio v(clkp) v(fb) v(half)
  let ratio = ratio + 1
end

* PCLK TO FB
* From the last run of the sweep, on its third fb edge. The pclk edge that loads comes within
* 200 ps before that edge, and the pclk edge before it at least two clock periods earlier.
meas tran load_fb when v(fb)=v(half) rise=3
meas tran load_fb_fall when v(fb)=v(half) fall=1 td=$&load_fb
let load_window = load_fb - 200p
meas tran load_pclk when v(pclk)=v(half) rise=1 td=$&load_window
let phi_ns = (load_fb - load_pclk) * 1e9
let high_ns = (load_fb_fall - load_fb) * 1e9
let period_ns = $period * 1e9

* SPREAD RUN
* At most the ring start, 24 clock periods to the first load, the power-up entry (N = 10) and
* the five judged entries after it (76 clock periods). The run stops once entry 7 is driven,
* 10 ps after the fb edge that ends the last judged period. ngspice may report the stop as
* too many iterations without convergence, which does not mark an error here.
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = 0
alter vp3 dc = 0
alter vs dc = 0
alter venable dc = 1
alter vperiod dc = $&period_ns
alter vphi dc = $&phi_ns
alter vhigh dc = $&high_ns
let stop = 0.5n + 112 * $period
stop when v(index) > 7.5
tran $step $&stop
wrdata divider_spread v(clkp) v(fb) v(half) v(pclk) v(p0) v(p1) v(p2) v(p3) v(s)
.endc

.end
