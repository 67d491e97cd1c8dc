Divider bench: prescaler and counters on the ring at its top frequency, N = 10 to 19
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
* Levels are set by alter in the sweep below.
Vp0 p0src 0 0
Vp1 p1src 0 0
Vp2 p2src 0 0
Vp3 p3src 0 0
Vs ssrc 0 0
Rp0 p0src p0 1k
Rp1 p1src p1 1k
Rp2 p2src p2 1k
Rp3 p3src p3 1k
Rs ssrc s 1k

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
save v(clkp) v(fb) v(half) v(vdd)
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
.endc

.end
