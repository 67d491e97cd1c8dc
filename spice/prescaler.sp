.subckt prescaler vdd vss clkp clkn mc pclk

* FLOP 1 MASTER
* The next q1 is nor(q1, q2). The clocked nand of q1b and q2b gives its inverse on m1.
Np1a m1p q1b vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np1b m1p q2b vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np1c m1 clkp m1p vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn1c m1 clkn m1n vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn1b m1n q2b m1s vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn1a m1s q1b vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

Np1d m1b m1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 1 fin: feedback only holds the node
Nn1d m1b m1 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Np1e m1fp m1b vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Np1f m1 clkn m1fp vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nn1f m1 clkp m1fn vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nn1e m1fn m1b vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7

* FLOP 1 SLAVE
Np1g q1p m1 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np1h q1 clkn q1p vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn1h q1 clkp q1n vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn1g q1n m1 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

Np1i q1b q1 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn1i q1b q1 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np1j q1fp q1b vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Np1k q1 clkp q1fp vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nn1k q1 clkn q1fn vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nn1j q1fn q1b vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7

* FLOP 2 MASTER
* The next q2 is q1 and mc, so mc high inserts one extra state. mc is sampled on the edge that
* ends q1 high, which is the edge that raises pclk. The counters then have two clock periods
* from pclk rising to settle mc, and their own delay covers the hold time.
Np2a m2p q1 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np2b m2p mc vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np2c m2 clkp m2p vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn2c m2 clkn m2n vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn2b m2n q1 m2s vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn2a m2s mc vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

Np2d m2b m2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nn2d m2b m2 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Np2e m2fp m2b vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Np2f m2 clkn m2fp vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nn2f m2 clkp m2fn vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nn2e m2fn m2b vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7

* FLOP 2 SLAVE
Np2g q2p m2 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np2h q2 clkn q2p vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn2h q2 clkp q2n vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn2g q2n m2 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

Np2i q2b q2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nn2i q2b q2 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Np2j q2fp q2b vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Np2k q2 clkp q2fp vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nn2k q2 clkn q2fn vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nn2j q2fn q2b vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7

* OUTPUT BUFFER
* pclk is q1 inverted, low for one clock period in every cycle.
Np3a pclkb q1b vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn3a pclkb q1b vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np3b pclk pclkb vdd vdd pmos_rvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7 $ 6 fins: six counter flops and the pump guard
Nn3b pclk pclkb vss vss nmos_rvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7

* WIRE LOADS
Cwm1 m1 vss {0.15f*wire_scale}
Cwm1p m1p vss {0.15f*wire_scale}
Cwm1n m1n vss {0.15f*wire_scale}
Cwm1s m1s vss {0.15f*wire_scale}
Cwm1b m1b vss {0.15f*wire_scale}
Cwm1fp m1fp vss {0.15f*wire_scale}
Cwm1fn m1fn vss {0.15f*wire_scale}
Cwq1 q1 vss {0.15f*wire_scale}
Cwq1p q1p vss {0.15f*wire_scale}
Cwq1n q1n vss {0.15f*wire_scale}
Cwq1b q1b vss {0.15f*wire_scale}
Cwq1fp q1fp vss {0.15f*wire_scale}
Cwq1fn q1fn vss {0.15f*wire_scale}
Cwm2 m2 vss {0.15f*wire_scale}
Cwm2p m2p vss {0.15f*wire_scale}
Cwm2n m2n vss {0.15f*wire_scale}
Cwm2s m2s vss {0.15f*wire_scale}
Cwm2b m2b vss {0.15f*wire_scale}
Cwm2fp m2fp vss {0.15f*wire_scale}
Cwm2fn m2fn vss {0.15f*wire_scale}
Cwq2 q2 vss {0.15f*wire_scale}
Cwq2p q2p vss {0.15f*wire_scale}
Cwq2n q2n vss {0.15f*wire_scale}
Cwq2b q2b vss {0.15f*wire_scale}
Cwq2fp q2fp vss {0.15f*wire_scale}
Cwq2fn q2fn vss {0.15f*wire_scale}
Cwpclkb pclkb vss {0.15f*wire_scale}
Cwpclk pclk vss {0.15f*wire_scale}

.ends prescaler
