power at 4.75 GHz with the loop near lock
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../spice/pfd.sp
.include ../spice/pump.sp
.include ../spice/filter.sp
.include ../spice/ring.sp
.include ../spice/prescaler.sp
.include ../spice/counters.sp
.include ../spice/bias.sp
.include ../spice/gate.sp
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1

* OPERATING POINT
* N = 19 (P = 9, S = 1) in band 1. vctrl and vc1 start at vstart, which the search in the control
* block sets to where the free-running ring runs at 4.75 GHz at this run's wire load.
.param vstart=0.283 pump_on=1 $ both set by the control block before every run
.param ref_period=4n edge=10p
* The reference edges were lined up with the first feedback edge (4.59 ns at tt) of an earlier
* start that held a ring stage off balance at full supply. They have not been moved for the
* supply ramp.
.param ref_delay=0.57n

* SUPPLIES
* The PLL has its own source so that the reference driver stays out of the figure.
Vpll vdd_pll 0 pwl(0 0 1n {vdd})
Vdrive vdd 0 {vdd}

* REFERENCE
Vref_source ref_source 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {ref_period/2-edge} {ref_period})
Rref_source ref_source ref_in 200
Npref1 ref_mid ref_in vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nnref1 ref_mid ref_in 0 0 nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Npref2 ref ref_mid vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nnref2 ref ref_mid 0 0 nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7

* CONTROLS
* Static levels through 1 kOhm: band 1, P = 9, S = 1, hold low, lock and out_en high. pump_en
* follows pump_on, which the search holds low.
Rband0 vdd band0 1k
Rband1 0 band1 1k
Rband2 0 band2 1k
Rband3 0 band3 1k
Rp0 vdd p0 1k
Rp1 0 p1 1k
Rp2 0 p2 1k
Rp3 vdd p3 1k
Rs vdd s 1k
Rhold 0 hold 1k
Vpump_en pump_en_level 0 {pump_on*vdd}
Rpump_en pump_en_level pump_en 1k
Rlock vdd lock 1k
Rout_en vdd out_en 1k

* PLL
* The blocks are wired as in the pll cell, with a 0 V sense source in each block's supply.
Vsense_pfd vdd_pll vdd_pfd 0
Vsense_pump vdd_pll vdd_pump 0
Vsense_ring vdd_pll vdd_ring 0
Vsense_prescaler vdd_pll vdd_prescaler 0
Vsense_counters vdd_pll vdd_counters 0
Vsense_bias vdd_pll vdd_bias 0
Vsense_gate vdd_pll vdd_gate 0

Xpfd vdd_pfd 0 ref fb up upb dn dnb pfd
Xpump vdd_pump 0 up upb dn dnb pump_en hold lock pclk ref ibias_pump vmid vctrl vc1 pump
Xfilter vctrl vc1 0 filter
Xring vdd_ring 0 vctrl ibias_ring band0 band1 band2 band3 clkp clkn ring
Xprescaler vdd_prescaler 0 clkp clkn mc pclk prescaler
Xcounters vdd_counters 0 pclk p0 p1 p2 p3 s mc fb counters
Xbias vdd_bias 0 ibias_pump ibias_ring vmid bias
Xgate vdd_gate 0 clkp clkn out_en clkout gate

Cwup up 0 {0.15f*wire_scale}
Cwupb upb 0 {0.15f*wire_scale}
Cwdn dn 0 {0.15f*wire_scale}
Cwdnb dnb 0 {0.15f*wire_scale}
Cwvctrl vctrl 0 {0.15f*wire_scale}
Cwvc1 vc1 0 {0.15f*wire_scale}
Cwvmid vmid 0 {0.15f*wire_scale}
Cwibias_pump ibias_pump 0 {0.15f*wire_scale}
Cwibias_ring ibias_ring 0 {0.15f*wire_scale}
Cwclkp clkp 0 {0.15f*wire_scale}
Cwclkn clkn 0 {0.15f*wire_scale}
Cwpclk pclk 0 {0.15f*wire_scale}
Cwmc mc 0 {0.15f*wire_scale}

* LOADS
Cclkout clkout 0 20f
Cfb fb 0 0.5f

* START
* The PLL supply rises from zero in 1 ns, so the ring starts by itself with no stage held off
* balance. Held at the ring's balanced point or in its latch state at full supply, the operating
* point of the whole PLL does not converge. The ring's vref starts at its final 0.325 V, because
* its divider and 200 fF settle in about 11 ns and would speed the ring up by 15% meanwhile.
.ic v(vctrl)={vstart} v(vc1)={vstart} v(xring.vref)=0.325

.options method=trap
* The operating point of the whole PLL does not converge at reltol 1e-4, so this deck runs at
* the ngspice default. A mean power over 32 ns does not need the tighter tolerance.
.options reltol=1e-3
.tran 1p 40.5n 0 2p

.control
* START POINT
* Secant search on vstart with the pump off, so vctrl and vc1 stay where .ic puts them. The
* wire load moves the ring by a few percent, so the point is found at this run's own wire_scale.
* Each try runs 8 ns from the supply ramp and times 8 ring periods from 5 ns. The closed loop's
* window then reads about 0.2% lower, well inside its 1%. The first step is 10 mV toward 4.75 GHz.
let target = 4.75e9
let tolerance = 2e-3
let tries = 0
let found = 0
let failed = 0
let vtry = 0.283 $ first try, the point at wire_scale = 1 and tt
let vlast = 0
let flast = 0
let frequency = 0
while tries < 6 and found = 0 and failed = 0
  alterparam vstart = $&vtry
  alterparam pump_on = 0
  reset
  tran 1p 8n 0 2p
  let half = v(vdd_pll)[length(v(vdd_pll)) - 1] / 2
  * A failed meas keeps the value it had, so both are cleared first.
  let first = -1
  let last = -1
  meas tran first when v(clkp)=$&half rise=1 td=5n
  meas tran last when v(clkp)=$&half rise=9 td=5n
  let tries = tries + 1
  if first > 0 and last > first
    let frequency = 8 / (last - first)
    echo power search: ring at $&frequency Hz with vctrl at $&vtry V
  else
    echo power search: the ring made no 8 periods after 5 ns at vctrl $&vtry V
    let failed = 1
  end
  if failed = 0 and abs(frequency / target - 1) < tolerance
    let found = 1
  end
  if failed = 0 and found = 0
    if tries = 1
      let vnext = vtry + 0.01
      if frequency > target
        let vnext = vtry - 0.01
      end
    else
      if frequency = flast
        echo power search: no change of frequency between $&vlast V and $&vtry V
        let failed = 1
        let vnext = vtry
      else
        let vnext = vtry + (target - frequency) * (vtry - vlast) / (frequency - flast)
      end
    end
    let vlast = vtry
    let flast = frequency
    let vtry = vnext
    if vtry < 0 or vtry > 2 * half
      echo power search: the next try at $&vtry V is outside the supply
      let failed = 1
    end
  end
end

* POWER WINDOW
* Without a start point the deck writes no waves and no start file, so the post script fails.
* The post script takes the mean power over the last 8 reference cycles. It prints no power
* unless clkp and clkout both run at 4.75 GHz within 1% over that window, and it fails when the
* block powers do not add up to the total within 1%, as they would not with a block fed past its
* sense source.
if found = 1
  alterparam vstart = $&vtry
  alterparam pump_on = 1
  reset
  run
  set wr_singlescale
  set wr_vecnames
  wrdata power_waves.txt v(vdd_pll) i(Vpll) v(clkp) v(clkout) i(Vsense_pfd) i(Vsense_pump) i(Vsense_ring) i(Vsense_prescaler) i(Vsense_counters) i(Vsense_bias) i(Vsense_gate)
  echo vstart = $&vtry > power_start.txt
  echo frequency = $&frequency >> power_start.txt
  echo tries = $&tries >> power_start.txt
else
  echo power search: no start point within $&tries tries
end
.endc

.end
