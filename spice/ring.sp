* Four-stage pseudo-differential ring with a 4-bit capacitor band bank.

.subckt ring vdd vss vctrl ibias band0 band1 band2 band3 clkp clkn

* STARVING SINK
* ibias takes 10 uA from the bias block into the diode Nbias.
Nbias ibias ibias vss vss nmos_rvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nfix vbot ibias vss vss nmos_rvt l=42n nfin=12 asej=17.52e-15 adej=17.52e-15 psej=12.96e-7 pdej=12.96e-7  $ 6x mirror, sets the floor at vctrl 0.2 V
Ntune vbot vctrl vss vss nmos_slvt l=42n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7  $ transconductor, slvt for gain over 0.2..0.45 V
Cdec vbot vss {100f*cap_scale}

* STAGE 1 (inputs crossed to close the ring)
Np1a s1n s4n vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nn1a s1n s4n vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Np1b s1p s4p vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nn1b s1p s4p vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Np1c s1n s1p vdd vdd pmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn1c s1n s1p vbot vss nmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np1d s1p s1n vdd vdd pmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn1d s1p s1n vbot vss nmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

* STAGE 2
Np2a s2n s1p vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nn2a s2n s1p vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Np2b s2p s1n vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nn2b s2p s1n vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Np2c s2n s2p vdd vdd pmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn2c s2n s2p vbot vss nmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np2d s2p s2n vdd vdd pmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn2d s2p s2n vbot vss nmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

* STAGE 3
Np3a s3n s2p vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nn3a s3n s2p vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Np3b s3p s2n vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nn3b s3p s2n vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Np3c s3n s3p vdd vdd pmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn3c s3n s3p vbot vss nmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np3d s3p s3n vdd vdd pmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn3d s3p s3n vbot vss nmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

* STAGE 4
Np4a s4n s3p vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nn4a s4n s3p vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Np4b s4p s3n vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nn4b s4p s3n vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Np4c s4n s4p vdd vdd pmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn4c s4n s4p vbot vss nmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Np4d s4p s4n vdd vdd pmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nn4d s4p s4n vbot vss nmos_slvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

* BAND BANK
* The switch sits at the bottom plate so that it always sees a grounded source and full gate drive.
Cs1p0 s1p s1px0 {0.55f*cap_scale}
Nsws1p0 s1px0 band0 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs1p1 s1p s1px1 {1.1f*cap_scale}
Nsws1p1 s1px1 band1 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Cs1p2 s1p s1px2 {2.2f*cap_scale}
Nsws1p2 s1px2 band2 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Cs1p3 s1p s1px3 {4.4f*cap_scale}
Nsws1p3 s1px3 band3 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7
Cs1n0 s1n s1nx0 {0.55f*cap_scale}
Nsws1n0 s1nx0 band0 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs1n1 s1n s1nx1 {1.1f*cap_scale}
Nsws1n1 s1nx1 band1 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Cs1n2 s1n s1nx2 {2.2f*cap_scale}
Nsws1n2 s1nx2 band2 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Cs1n3 s1n s1nx3 {4.4f*cap_scale}
Nsws1n3 s1nx3 band3 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7
Cs2p0 s2p s2px0 {0.55f*cap_scale}
Nsws2p0 s2px0 band0 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs2p1 s2p s2px1 {1.1f*cap_scale}
Nsws2p1 s2px1 band1 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Cs2p2 s2p s2px2 {2.2f*cap_scale}
Nsws2p2 s2px2 band2 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Cs2p3 s2p s2px3 {4.4f*cap_scale}
Nsws2p3 s2px3 band3 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7
Cs2n0 s2n s2nx0 {0.55f*cap_scale}
Nsws2n0 s2nx0 band0 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs2n1 s2n s2nx1 {1.1f*cap_scale}
Nsws2n1 s2nx1 band1 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Cs2n2 s2n s2nx2 {2.2f*cap_scale}
Nsws2n2 s2nx2 band2 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Cs2n3 s2n s2nx3 {4.4f*cap_scale}
Nsws2n3 s2nx3 band3 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7
Cs3p0 s3p s3px0 {0.55f*cap_scale}
Nsws3p0 s3px0 band0 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs3p1 s3p s3px1 {1.1f*cap_scale}
Nsws3p1 s3px1 band1 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Cs3p2 s3p s3px2 {2.2f*cap_scale}
Nsws3p2 s3px2 band2 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Cs3p3 s3p s3px3 {4.4f*cap_scale}
Nsws3p3 s3px3 band3 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7
Cs3n0 s3n s3nx0 {0.55f*cap_scale}
Nsws3n0 s3nx0 band0 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs3n1 s3n s3nx1 {1.1f*cap_scale}
Nsws3n1 s3nx1 band1 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Cs3n2 s3n s3nx2 {2.2f*cap_scale}
Nsws3n2 s3nx2 band2 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Cs3n3 s3n s3nx3 {4.4f*cap_scale}
Nsws3n3 s3nx3 band3 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7
Cs4p0 s4p s4px0 {0.55f*cap_scale}
Nsws4p0 s4px0 band0 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs4p1 s4p s4px1 {1.1f*cap_scale}
Nsws4p1 s4px1 band1 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Cs4p2 s4p s4px2 {2.2f*cap_scale}
Nsws4p2 s4px2 band2 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Cs4p3 s4p s4px3 {4.4f*cap_scale}
Nsws4p3 s4px3 band3 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7
Cs4n0 s4n s4nx0 {0.55f*cap_scale}
Nsws4n0 s4nx0 band0 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs4n1 s4n s4nx1 {1.1f*cap_scale}
Nsws4n1 s4nx1 band1 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Cs4n2 s4n s4nx2 {2.2f*cap_scale}
Nsws4n2 s4nx2 band2 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Cs4n3 s4n s4nx3 {4.4f*cap_scale}
Nsws4n3 s4nx3 band3 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7

* OUTPUT BUFFERS
* The first inverters switch high because the ring swings only from vbot to vdd.
Npbp bp s4p vdd vdd pmos_slvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nnbp bp s4p vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Npbn bn s4n vdd vdd pmos_slvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nnbn bn s4n vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Npxp bp bn vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nnxp bp bn vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Npxn bn bp vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nnxn bn bp vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Npcp clkp bn vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nncp clkp bn vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Npcn clkn bp vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nncn clkn bp vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7

* WIRE LOADS
Cwvbot vbot vss {0.15f*wire_scale}
Cws1p s1p vss {0.15f*wire_scale}
Cws1n s1n vss {0.15f*wire_scale}
Cws2p s2p vss {0.15f*wire_scale}
Cws2n s2n vss {0.15f*wire_scale}
Cws3p s3p vss {0.15f*wire_scale}
Cws3n s3n vss {0.15f*wire_scale}
Cws4p s4p vss {0.15f*wire_scale}
Cws4n s4n vss {0.15f*wire_scale}
Cws1px0 s1px0 vss {0.15f*wire_scale}
Cws1px1 s1px1 vss {0.15f*wire_scale}
Cws1px2 s1px2 vss {0.15f*wire_scale}
Cws1px3 s1px3 vss {0.15f*wire_scale}
Cws1nx0 s1nx0 vss {0.15f*wire_scale}
Cws1nx1 s1nx1 vss {0.15f*wire_scale}
Cws1nx2 s1nx2 vss {0.15f*wire_scale}
Cws1nx3 s1nx3 vss {0.15f*wire_scale}
Cws2px0 s2px0 vss {0.15f*wire_scale}
Cws2px1 s2px1 vss {0.15f*wire_scale}
Cws2px2 s2px2 vss {0.15f*wire_scale}
Cws2px3 s2px3 vss {0.15f*wire_scale}
Cws2nx0 s2nx0 vss {0.15f*wire_scale}
Cws2nx1 s2nx1 vss {0.15f*wire_scale}
Cws2nx2 s2nx2 vss {0.15f*wire_scale}
Cws2nx3 s2nx3 vss {0.15f*wire_scale}
Cws3px0 s3px0 vss {0.15f*wire_scale}
Cws3px1 s3px1 vss {0.15f*wire_scale}
Cws3px2 s3px2 vss {0.15f*wire_scale}
Cws3px3 s3px3 vss {0.15f*wire_scale}
Cws3nx0 s3nx0 vss {0.15f*wire_scale}
Cws3nx1 s3nx1 vss {0.15f*wire_scale}
Cws3nx2 s3nx2 vss {0.15f*wire_scale}
Cws3nx3 s3nx3 vss {0.15f*wire_scale}
Cws4px0 s4px0 vss {0.15f*wire_scale}
Cws4px1 s4px1 vss {0.15f*wire_scale}
Cws4px2 s4px2 vss {0.15f*wire_scale}
Cws4px3 s4px3 vss {0.15f*wire_scale}
Cws4nx0 s4nx0 vss {0.15f*wire_scale}
Cws4nx1 s4nx1 vss {0.15f*wire_scale}
Cws4nx2 s4nx2 vss {0.15f*wire_scale}
Cws4nx3 s4nx3 vss {0.15f*wire_scale}
Cwbp bp vss {0.15f*wire_scale}
Cwbn bn vss {0.15f*wire_scale}
Cwclkp clkp vss {0.15f*wire_scale}
Cwclkn clkn vss {0.15f*wire_scale}

.ends ring
