.subckt bias vdd vss ibias_pump ibias_ring vmid

* BETA MULTIPLIER
Np1 nbias pbias vdd vdd pmos_slvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 2x length for output resistance
Np2 pbias pbias vdd vdd pmos_slvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nn1 nbias nbias vss vss nmos_slvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 2.5 uA a fin, near weak inversion
Nn2 pbias nbias ndeg vss nmos_slvt l=42n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=1.728e-6 pdej=1.728e-6 $ K = 4
Rdeg ndeg vss {6.7k*res_scale} $ sets 10 uA at tt

* START-UP
* start is pulled high while nbias is dead and Nkick then drags pbias down.
* Nkick is rvt so that its leakage at start near 10 mV stays in the pA range.
Rstart vdd start {500k*res_scale}
Nsoff start nbias vss vss nmos_slvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nkick pbias start vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7

* CURRENT OUTPUTS
* Each pin sources 10 uA out of the block into the receiver's own diode-connected NMOS.
Npump ibias_pump pbias vdd vdd pmos_slvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 10 uA
Nring ibias_ring pbias vdd vdd pmos_slvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 10 uA

* VMID DIVIDER
* vmid is 0.4643 of vdd (0.325 V at 0.70 V), so it stays centred in the pump compliance at every supply.
Rtop vdd vref {150k*res_scale}
Rbot vref vss {130k*res_scale}

* VMID BUFFER
* Unity-gain five-transistor amplifier. The 120 uA tail sets the slew current into C1
* through the hold switches, and Cvmid keeps it stable when the hold switches are open.
Ntail tail nbias vss vss nmos_slvt l=42n nfin=48 asej=7.008e-14 adej=7.008e-14 psej=5.184e-6 pdej=5.184e-6 $ 12x core, 120 uA
Ninp mirror vref tail vss nmos_slvt l=21n nfin=24 asej=3.504e-14 adej=3.504e-14 psej=2.592e-6 pdej=2.592e-6 $ wide pair keeps the tail near saturation at 0.665 V
Ninm vmid vmid tail vss nmos_slvt l=21n nfin=24 asej=3.504e-14 adej=3.504e-14 psej=2.592e-6 pdej=2.592e-6
Nmird mirror mirror vdd vdd pmos_slvt l=42n nfin=24 asej=3.504e-14 adej=3.504e-14 psej=2.592e-6 pdej=2.592e-6
Nmiro vmid mirror vdd vdd pmos_slvt l=42n nfin=24 asej=3.504e-14 adej=3.504e-14 psej=2.592e-6 pdej=2.592e-6
Cvmid vmid vss {1p*cap_scale}

* WIRE LOADS
Cwnbias nbias vss {0.15f*wire_scale}
Cwpbias pbias vss {0.15f*wire_scale}
Cwndeg ndeg vss {0.15f*wire_scale}
Cwstart start vss {0.15f*wire_scale}
Cwvref vref vss {0.15f*wire_scale}
Cwtail tail vss {0.15f*wire_scale}
Cwmirror mirror vss {0.15f*wire_scale}
Cwpump ibias_pump vss {0.15f*wire_scale}
Cwring ibias_ring vss {0.15f*wire_scale}
Cwvmid vmid vss {0.15f*wire_scale}

.ends bias
