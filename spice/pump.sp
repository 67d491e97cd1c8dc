.subckt pump vdd vss up upb dn dnb pump_en hold lock pclk ref ibias vmid vctrl vc1

* CURRENT REFERENCE
* ibias takes 10 uA sourced by the bias block. It is the gate of every NMOS current source.
* Each reference stack carries always-on copies of its branch's two series switches.
Nrn1 ibias ibias rn1 vss nmos_rvt l=42n nfin=5 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07
Nrn2 rn1 ibias rn2 vss nmos_rvt l=42n nfin=5 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07
Nrn3 rn2 vdd rn3 vss nmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nrn4 rn3 vdd vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
* keeps the gates still while the branch switches move the sources
Cbn ibias vss {0.5p*cap_scale}

* PMOS GATE LEG
* 10 uA copied from ibias into a diode-connected PMOS stack
Nfn1 vbp ibias fn1 vss nmos_rvt l=42n nfin=5 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07
Nfn2 fn1 ibias fn2 vss nmos_rvt l=42n nfin=5 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07
Nfn3 fn2 vdd fn3 vss nmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nfn4 fn3 vdd vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nrp1 vbp vbp rp1 vdd pmos_rvt l=42n nfin=10 asej=1.46e-14 adej=1.46e-14 psej=1.08e-06 pdej=1.08e-06
Nrp2 rp1 vbp rp2 vdd pmos_rvt l=42n nfin=10 asej=1.46e-14 adej=1.46e-14 psej=1.08e-06 pdej=1.08e-06
Nrp3 rp2 vss rp3 vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Nrp4 rp3 vss vdd vdd pmos_rvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Cbp vbp vdd {0.5p*cap_scale}

* DOWN BRANCH
* Two stacked 42 nm devices keep the current within a few percent over the window. Four of 21 nm
* matched as well but left three internal nodes that recharged from vctrl for ns after each pulse.
Nsn1 vctrl ibias sn1 vss nmos_rvt l=42n nfin=20 asej=2.92e-14 adej=2.92e-14 psej=2.16e-06 pdej=2.16e-06
Nsn2 sn1 ibias ns vss nmos_rvt l=42n nfin=20 asej=2.92e-14 adej=2.92e-14 psej=2.16e-06 pdej=2.16e-06
* signal and enable switches drop about 13 mV each at 40 uA
Nwn ns dn ne vss nmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Nen ne en_n vss vss nmos_rvt l=21n nfin=20 asej=2.92e-14 adej=2.92e-14 psej=2.16e-06 pdej=2.16e-06
* dnb kicks ns up as the switch opens, so the stack stops at once instead of trailing off
Ckn ns dnb {2f*cap_scale}

* UP BRANCH
* 39 fins against 10 in the reference, slightly under 4:1, centers the up current between 0.665 V and 0.7 V.
Nsp1 vctrl vbp sp1 vdd pmos_rvt l=42n nfin=39 asej=5.694e-14 adej=5.694e-14 psej=4.212e-06 pdej=4.212e-06
Nsp2 sp1 vbp ps vdd pmos_rvt l=42n nfin=39 asej=5.694e-14 adej=5.694e-14 psej=4.212e-06 pdej=4.212e-06
* about 9 mV each, since the up branch has the least headroom at the top of the window
Nwp ps upb pe vdd pmos_lvt l=21n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=3.456e-06 pdej=3.456e-06
Nep pe en_pb vdd vdd pmos_rvt l=21n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=4.32e-06 pdej=4.32e-06
* up switches after upb, so the kick lands once the switch is open and pulls ps towards its off level
Ckp ps up {10f*cap_scale} $ 10 fF, since up is a runt of about 0.4 V on a branch that just fires

* HOLD SWITCHES
* Low-threshold devices, because each gate has only about 0.34 V of drive at vmid with a 0.665 V supply
Nhi1 holdb hold vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nhi2 holdb hold vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nhi3 holdn holdb vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nhi4 holdn holdb vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nhn1 vctrl holdn vmid vss nmos_slvt l=21n nfin=12 asej=1.752e-14 adej=1.752e-14 psej=1.296e-06 pdej=1.296e-06
Nhp1 vctrl holdb vmid vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Nhn2 vc1 holdn vmid vss nmos_slvt l=21n nfin=12 asej=1.752e-14 adej=1.752e-14 psej=1.296e-06 pdej=1.296e-06
Nhp2 vc1 holdb vmid vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06

* ENABLE
* pump_en low or kill high opens the enable switch of both branches.
Nei1 pump_enb pump_en vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nei2 pump_enb pump_en vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nen1 en pump_enb vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nen2 en kill vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nen3 en kill enx vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nen4 enx pump_enb vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nei3 en_pb en vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nei4 en_pb en vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nei5 en_n en_pb vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nei6 en_n en_pb vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07

* GUARD SENSE AND CLOCK
* on is high while either branch is asked for
Nse1 on_b up vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nse2 on_b dn vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nse3 on_b dn sex vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nse4 sex up vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nse5 on on_b vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nse6 on on_b vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nck1 clkb pclk vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nck2 clkb pclk vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nck3 clk clkb vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nck4 clk clkb vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* GUARD CLEAR
* rst is held high while lock is low and pulses for five inverter delays on each rising edge of ref.
Nrd1 rd1 ref vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrd2 rd1 ref vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrd3 rd2 rd1 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrd4 rd2 rd1 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrd5 rd3 rd2 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrd6 rd3 rd2 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrd7 rd4 rd3 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrd8 rd4 rd3 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrd9 rd5 rd4 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrd10 rd5 rd4 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrp7 edge_b ref rpx vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrp8 rpx rd5 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrp9 edge_b ref vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrp10 edge_b rd5 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrs1 rst lock rsx vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrs2 rsx edge_b vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrs3 rst lock vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrs4 rst edge_b vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrs5 rstb rst vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrs6 rstb rst vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* GUARD FLIP-FLOP
* Samples the net on at the falling edge of pclk, half a period after the counters launch fb.
* kill stays high until rst clears it.
Nma1 on clk ma vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nma2 on clkb ma vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nma3 mb ma mbx vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nma4 mbx rstb vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nma5 mb ma vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nma6 mb rstb vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nma7 mf mb vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nma8 mf mb vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nma9 mf clkb ma vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nma10 mf clk ma vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsl1 mb clkb sa vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsl2 mb clk sa vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsl3 kill sa vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsl4 kill rst vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsl5 kill rst slx vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsl6 slx sa vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsl7 sf kill vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsl8 sf kill vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsl9 sf clk sa vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsl10 sf clkb sa vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* WIRE LOADS
Cwrn1 rn1 vss {0.15f*wire_scale}
Cwrn2 rn2 vss {0.15f*wire_scale}
Cwrn3 rn3 vss {0.15f*wire_scale}
Cwvbp vbp vss {0.15f*wire_scale}
Cwfn1 fn1 vss {0.15f*wire_scale}
Cwfn2 fn2 vss {0.15f*wire_scale}
Cwfn3 fn3 vss {0.15f*wire_scale}
Cwrp1 rp1 vss {0.15f*wire_scale}
Cwrp2 rp2 vss {0.15f*wire_scale}
Cwrp3 rp3 vss {0.15f*wire_scale}
Cwsn1 sn1 vss {0.15f*wire_scale}
Cwns ns vss {0.15f*wire_scale}
Cwne ne vss {0.15f*wire_scale}
Cwen_n en_n vss {0.15f*wire_scale}
Cwsp1 sp1 vss {0.15f*wire_scale}
Cwps ps vss {0.15f*wire_scale}
Cwpe pe vss {0.15f*wire_scale}
Cwen_pb en_pb vss {0.15f*wire_scale}
Cwholdb holdb vss {0.15f*wire_scale}
Cwholdn holdn vss {0.15f*wire_scale}
Cwpump_enb pump_enb vss {0.15f*wire_scale}
Cwen en vss {0.15f*wire_scale}
Cwkill kill vss {0.15f*wire_scale}
Cwenx enx vss {0.15f*wire_scale}
Cwon_b on_b vss {0.15f*wire_scale}
Cwsex sex vss {0.15f*wire_scale}
Cwon on vss {0.15f*wire_scale}
Cwclkb clkb vss {0.15f*wire_scale}
Cwclk clk vss {0.15f*wire_scale}
Cwrd1 rd1 vss {0.15f*wire_scale}
Cwrd2 rd2 vss {0.15f*wire_scale}
Cwrd3 rd3 vss {0.15f*wire_scale}
Cwrd4 rd4 vss {0.15f*wire_scale}
Cwrd5 rd5 vss {0.15f*wire_scale}
Cwedge_b edge_b vss {0.15f*wire_scale}
Cwrpx rpx vss {0.15f*wire_scale}
Cwrst rst vss {0.15f*wire_scale}
Cwrsx rsx vss {0.15f*wire_scale}
Cwrstb rstb vss {0.15f*wire_scale}
Cwma ma vss {0.15f*wire_scale}
Cwmb mb vss {0.15f*wire_scale}
Cwmbx mbx vss {0.15f*wire_scale}
Cwmf mf vss {0.15f*wire_scale}
Cwsa sa vss {0.15f*wire_scale}
Cwslx slx vss {0.15f*wire_scale}
Cwsf sf vss {0.15f*wire_scale}
Cwvctrl vctrl vss {0.15f*wire_scale}
Cwvc1 vc1 vss {0.15f*wire_scale}
.ends pump
