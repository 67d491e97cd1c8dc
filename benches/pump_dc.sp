Charge pump branch currents, tri-state leakage, hold switches and in-lock guard
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../spice/pump.sp
.include ../spice/filter.sp
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1

* Device nodes that carry no current leave the matrix singular, and the operating points after each alter then fail
* at reltol=1e-4, worst at ff. A 10 GOhm shunt on every node cures this and adds at most 45 pA at a node.
.option rshunt=1e10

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
.nodeset v(ibias)=0.48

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

* FILTER RESISTOR SCALE
* The hold figures need R1, so its corner scale is brought out as a node voltage.
Vres_scale rscale 0 {res_scale}

.control
set noaskquit
op
let half = v(vdd)/2
let full = v(vdd)
set vhalf = "$&half"
set vfull = "$&full"

* GUARD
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
dc Vc 0.2 0.45 0.0125
let up_ua = i(Vc)*1e6
set up_plot = $curplot
alter Vup dc=0
alter Vdn dc=$vfull
dc Vc 0.2 0.45 0.0125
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
* pump_en low with neither branch asked for, then with up held, then with dn held
alter Ven dc=0
alter Vdn dc=0
dc Vc 0.2 0.45 0.0125
let leak = vecmax(abs(i(Vc)))
set leak_none = "$&leak"
alter Vup dc=$vfull
dc Vc 0.2 0.45 0.0125
let leak = vecmax(abs(i(Vc)))
set leak_up = "$&leak"
alter Vup dc=0
alter Vdn dc=$vfull
dc Vc 0.2 0.45 0.0125
let leak = vecmax(abs(i(Vc)))
set leak_dn = "$&leak"
echo leaks none up dn $leak_none $leak_up $leak_dn
compose leaks values $leak_none $leak_up $leak_dn
let leak_max = 1e6*vecmax(leaks)
set leak_ua = "$&leak_max"

* HOLD RESISTANCE
* The vc1 switch current is the current in R1, and the vctrl switch takes the rest of Vc's current.
* Chord resistance from vmid to each window end, then slope at vmid
alter Vup dc=0
alter Vdn dc=0
alter Vhold dc=$vfull
dc Vc 0.2 0.45 0.125
let r1 = 5200*v(rscale)
let i_r1 = (v(vctrl) - v(vc1))/r1
let r_vctrl = abs((v(vctrl) - 0.325)/(-i(Vc) - i_r1))
let r_vc1 = abs((v(vc1) - 0.325)/i_r1)
let r_low = r_vctrl[0]
let r_high = r_vctrl[2]
set r_vctrl_low = "$&r_low"
set r_vctrl_high = "$&r_high"
let r_low = r_vc1[0]
let r_high = r_vc1[2]
set r_vc1_low = "$&r_low"
set r_vc1_high = "$&r_high"
dc Vc 0.32 0.33 0.01
let r1 = 5200*v(rscale)
let i_r1 = (v(vctrl) - v(vc1))/r1
let i_vctrl = -i(Vc) - i_r1
let r_vctrl = abs(0.01/(i_vctrl[1] - i_vctrl[0]))
let r_vc1 = abs((v(vc1)[1] - v(vc1)[0])/(i_r1[1] - i_r1[0]))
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
echo leak_ua = $leak_ua
echo hold_kohm = $hold_kohm
echo guard_cut_ps = $guard_cut
.endc
.end
