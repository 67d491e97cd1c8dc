bias start-up and operating point
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../spice/bias.sp
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1

* SUPPLY RAMP
Vsupply vdd 0 pwl(0 0 10n {vdd})

Xbias vdd 0 ibias_pump ibias_ring vmid bias

* ROUTING
Cwibias_pump ibias_pump 0 {0.15f*wire_scale}
Cwibias_ring ibias_ring 0 {0.15f*wire_scale}
Cwvmid vmid 0 {0.15f*wire_scale}

* RECEIVER DIODES
Vsense_pump ibias_pump pump_diode 0
Vsense_ring ibias_ring ring_diode 0
Npump_diode pump_diode pump_diode 0 0 nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nring_diode ring_diode ring_diode 0 0 nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7

* LOOP FILTER C1 THROUGH A HOLD SWITCH
Rhold vmid hold_node 1k
Chold hold_node 0 {19.4p*cap_scale}

.options method=trap
.tran 20p 1u 0 100p

.control
run

* FINAL VALUES
let last = length(time) - 1
let ipump_end = i(Vsense_pump)[last]
let iring_end = i(Vsense_ring)[last]
let vmid_end = v(vmid)[last]

* LAST SAMPLE OUTSIDE 5 PERCENT
* A dead reference gives no meaningful band, so it is reported as never settling.
let settle_ns = 1000
if (ipump_end > 1u) & (iring_end > 1u)
  let pump_out = abs(i(Vsense_pump) / ipump_end - 1) gt 0.05
  let ring_out = abs(i(Vsense_ring) / iring_end - 1) gt 0.05
  let outside = pump_out | ring_out
  let settle_ns = vecmax(time * outside) * 1e9
end

let ipump_ua = ipump_end * 1e6
let iring_ua = iring_end * 1e6
echo "start_ns = $&settle_ns"
echo "ipump_ua = $&ipump_ua"
echo "iring_ua = $&iring_ua"
echo "vmid_v = $&vmid_end"
.endc

.end
