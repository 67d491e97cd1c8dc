.subckt area_cell vdd vss in out

* INVERTER
Np1 out in vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn1 out in vss vss nmos_rvt l=42n
+ nfin=3 asej=4.38e-15 adej=4.38e-15 psej=3.24e-7 pdej=3.24e-7 $ continued line

* PASSIVES
Chold out vss {1.5p*cap_scale} $ 1.5 pF
Cload out vss 100f
Rbias vdd in {10k * res_scale}

* WIRE LOADS
Cwout out vss {0.15f*wire_scale}
Cwin in vss {0.15f*wire_scale}

.ends area_cell
