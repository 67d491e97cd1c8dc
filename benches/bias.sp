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
Chold hold_node 0 {27.5p*cap_scale}

.options method=trap
.tran 20p 1u 0 100p

.control
run
set wr_singlescale
set wr_vecnames
wrdata bias_waves.txt i(Vsense_pump) i(Vsense_ring) v(vmid) v(vdd)
.endc

.end
