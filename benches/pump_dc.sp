Charge pump branch currents, tri-state leakage, hold switches and in-lock guard
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../spice/pump.sp
.include ../spice/filter.sp
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1

* Tri-state leaves nodes that carry next to no current, and the operating points then fail at reltol=1e-4.
* A 1 GOhm shunt on every node cures this. Through the floating nodes of the pump it draws up to about 15 nA
* from vctrl, which leak_ua includes, so leak_ua is an upper bound.
.option rshunt=1e9

* INPUT DRIVER
.subckt driver in out outb vdd vss
Nn1 outb in vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Np1 outb in vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nn2 out outb vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Np2 out outb vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
.ends driver

* SUPPLIES AND BIAS
* The 10 uA sources stand in for the bias block, which feeds ibias from vdd.
Vsup vdd 0 {vdd}
Vmid vmid 0 0.325
Ibias vdd ibias 10u
.nodeset v(ibias)=0.48 v(xpump.vbp)=0.24

* STIMULUS
* dn rises with pclk at 1.005 ns and ref never rises again, as after a lost reference edge.
* pclk runs at 2 GHz, the prescaler output at N = 16.
Vup up_in 0 0
Vdn dn_in 0 pwl(0 0 1n 0 1.01n {vdd})
Vpclk pclk_in 0 pulse(0 {vdd} 0.5n 10p 10p 240p 500p)
Vref ref_in 0 pwl(0 0 0.3n 0 0.31n {vdd})
Ven en_in 0 {vdd}
Vhold hold_in 0 0
Vlock lock_in 0 {vdd}
Xup up_in up upb vdd 0 driver
Xdn dn_in dn dnb vdd 0 driver
Xpclk pclk_in pclk pclkb vdd 0 driver
Xref ref_in ref refb vdd 0 driver
Xen en_in pump_en pump_enb vdd 0 driver
Xhold hold_in hold holdb vdd 0 driver
Xlock lock_in lock lockb vdd 0 driver

* PUMP UNDER TEST
* Vc holds vctrl, and vc1 follows it through the filter.
Vc vctrl 0 0.325
Xpump vdd 0 up upb dn dnb pump_en hold lock pclk ref ibias vmid vctrl vc1 pump
Xfilter vctrl vc1 0 filter

* WIRE LOADS
* the pll cell's loads on the nets that it wires to the pump
Cwup up 0 {0.15f*wire_scale}
Cwupb upb 0 {0.15f*wire_scale}
Cwdn dn 0 {0.15f*wire_scale}
Cwdnb dnb 0 {0.15f*wire_scale}
Cwvc1 vc1 0 {0.15f*wire_scale}
Cwvmid vmid 0 {0.15f*wire_scale}
Cwibias ibias 0 {0.15f*wire_scale}

.control
set noaskquit
save all @r.xfilter.r1[i]
op
let half = v(vdd)/2
let full = v(vdd)
set vhalf = "$&half"
set vfull = "$&full"

* GUARD
* Time from dn on to the pump current falling below a tenth of its on value
tran 0.5p 2n 0 1p
meas tran t_dn when v(dn)=$vhalf rise=1 td=0.9n
meas tran i_on avg i(Vc) from=1.1n to=1.2n
let i_cut = 0.1*i_on
meas tran t_cut when i(Vc)=$&i_cut rise=1 td=1.1n
let cut = (t_cut - t_dn)*1e12
set guard_cut = "$&cut"

* BRANCH CURRENTS
* Static inputs, and lock low to keep the guard cleared
alter Vlock dc=0
alter Vpclk dc=0
alter Vref dc=0
alter Vup dc=$vfull
alter Vdn dc=0
dc Vc 0.45 0.2 -0.0125
let up_ua = i(Vc)*1e6
set up_plot = $curplot
alter Vup dc=0
alter Vdn dc=$vfull
dc Vc 0.45 0.2 -0.0125
let dn_ua = -i(Vc)*1e6
let up_ua = {$up_plot}.up_ua
let mismatch = 200*abs(up_ua - dn_ua)/(up_ua + dn_ua)
let up_min = vecmin(up_ua)
let up_max = vecmax(up_ua)
let dn_min = vecmin(dn_ua)
let dn_max = vecmax(dn_ua)
let mismatch_max = vecmax(mismatch)
set up_ua_min = "$&up_min"
set up_ua_max = "$&up_max"
set dn_ua_min = "$&dn_min"
set dn_ua_max = "$&dn_max"
set mismatch_pct = "$&mismatch_max"

* TRI-STATE LEAKAGE
* Operating points found from scratch in tri-state often fail, so at every vctrl the sweep solves
* the enabled pump first and then drops pump_en. The post script keeps the points with pump_en
* low and fails where one is missing.
set en_step = "-$vfull"
set wr_singlescale
set wr_vecnames
alter Vdn dc=0
dc Ven $vfull 0 $en_step Vc 0.45 0.2 -0.0625
let point = vector(length(v(vctrl)))
setscale point
wrdata pump_leak_none.txt v(vctrl) i(Vc) v(pump_en) v(vdd)
alter Vup dc=$vfull
dc Ven $vfull 0 $en_step Vc 0.45 0.2 -0.0625
let point = vector(length(v(vctrl)))
setscale point
wrdata pump_leak_up.txt v(vctrl) i(Vc) v(pump_en) v(vdd)
alter Vup dc=0
alter Vdn dc=$vfull
dc Ven $vfull 0 $en_step Vc 0.45 0.2 -0.0625
let point = vector(length(v(vctrl)))
setscale point
wrdata pump_leak_dn.txt v(vctrl) i(Vc) v(pump_en) v(vdd)

* HOLD RESISTANCE
* The vc1 switch current is the current in R1, read from the resistor itself, and the vctrl switch
* takes the rest of Vc's current.
* The pump stays enabled, and each sweep starts with dn on and then turns it off, for the same reason as above.
* Chord resistance from vmid to each window end, then slope at vmid
alter Vup dc=0
alter Ven dc=$vfull
alter Vhold dc=$vfull
set dn_step = "-$vfull"
dc Vdn $vfull 0 $dn_step Vc 0.45 0.2 -0.125
let i_r1 = @r.xfilter.r1[i]
let r_vctrl = abs((v(vctrl) - 0.325)/(-i(Vc) - i_r1))
let r_vc1 = abs((v(vc1) - 0.325)/i_r1)
let r_low = r_vctrl[1]
let r_high = r_vctrl[5]
set r_vctrl_low = "$&r_low"
set r_vctrl_high = "$&r_high"
let r_low = r_vc1[1]
let r_high = r_vc1[5]
set r_vc1_low = "$&r_low"
set r_vc1_high = "$&r_high"
dc Vdn $vfull 0 $dn_step Vc 0.33 0.32 -0.01
let i_r1 = @r.xfilter.r1[i]
let i_vctrl = -i(Vc) - i_r1
let r_vctrl = abs(0.01/(i_vctrl[3] - i_vctrl[1]))
let r_vc1 = abs((v(vc1)[3] - v(vc1)[1])/(i_r1[3] - i_r1[1]))
set r_vctrl_mid = "$&r_vctrl"
set r_vc1_mid = "$&r_vc1"
echo hold switches in ohms $r_vctrl_low $r_vctrl_high $r_vctrl_mid $r_vc1_low $r_vc1_high $r_vc1_mid
compose hold_r values $r_vctrl_low $r_vctrl_high $r_vctrl_mid $r_vc1_low $r_vc1_high $r_vc1_mid
let hold_max = vecmax(hold_r)/1000
set hold_kohm = "$&hold_max"

* FIGURES
echo up_ua_min = $up_ua_min
echo up_ua_max = $up_ua_max
echo dn_ua_min = $dn_ua_min
echo dn_ua_max = $dn_ua_max
echo mismatch_pct = $mismatch_pct
echo hold_kohm = $hold_kohm
echo guard_cut_ps = $guard_cut
.endc
.end
