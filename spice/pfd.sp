.subckt pfd vdd vss ref fb up upb dn dnb

* PRECHARGED STAGES
* pre_* charges while its clock is low and is emptied by reset. Nreset_* outdrives Npre_* so that
* a reset still lands when the other input arrives after this clock has fallen.
Npre_up pre_up ref vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nreset_up pre_up reset vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Ncore_up_p core_upb pre_up vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Ncore_up_n1 core_upb ref stack_up vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Ncore_up_n2 stack_up pre_up vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nkeep_up core_upb level_up vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ holds core_upb high between edges

Npre_dn pre_dn fb vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nreset_dn pre_dn reset vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Ncore_dn_p core_dnb pre_dn vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Ncore_dn_n1 core_dnb fb stack_dn vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Ncore_dn_n2 stack_dn pre_dn vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nkeep_dn core_dnb level_dn vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7

* RESET NOR
Nnor_p1 reset_mid core_upb vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nnor_p2 reset core_dnb reset_mid vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nnor_n1 reset core_upb vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nnor_n2 reset core_dnb vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7

* MODIFIED INVERTERS AND DIVIDER STACKS
* The series pull-up fights the two-NMOS stack while the branch's own input is high, so level_*
* rises slowly towards a divided level. The in-phase pulse ends while level_* has been above the
* trip point of buffer_* for only a few ps, and the runt dies in the buffer chain. Longer pulses
* get through and are restored to full swing.
* Both sides are set so that the in-phase pulse just fails at tt, ss and ff. Every length is 21 nm, so
* the threshold is placed with fins and flavours. The knee is steep: one fin in the up pull-up
* moves the up threshold by 1 to 2 ps at tt and by up to 2.5 ps at ff.
Nmod_up_p1 series_up core_upb vdd vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nmod_up_p2 level_up core_upb series_up vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07 $ 4 and 6 fins, 5 and 5 fire in phase at tt
Nmod_up_n level_up core_upb vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Ndiv_up1 level_up ref divider_up vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ lvt over rvt narrows the up spread over corners
Ndiv_up2 divider_up ref vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

Nmod_dn_p1 series_dn core_dnb vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07
Nmod_dn_p2 level_dn core_dnb series_dn vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07
Nmod_dn_n level_dn core_dnb vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Ndiv_dn1 level_dn fb divider_dn vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two in series, four thresholds do not fit in 0.665 V
Ndiv_dn2 divider_dn fb vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* BUFFERS
* The first inverter of each chain sets the trip point. Five stages let a runt that just fails die
* out before the pump. The up chain has a sixth stage so that up switches after upb, which lets the
* pump's up kick capacitor remove charge as the switch opens instead of adding it. The dn pull-up of
* the first stage is sram, which lowers that trip point by less than a fin would.
Nbuf_up1_p buffer_upb level_up vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nbuf_up1_n buffer_upb level_up vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nbuf_up2_p buffer_up2 buffer_upb vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nbuf_up2_n buffer_up2 buffer_upb vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nbuf_up3_p buffer_up3b buffer_up2 vdd vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nbuf_up3_n buffer_up3b buffer_up2 vss vss nmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nbuf_up4_p buffer_up4 buffer_up3b vdd vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Nbuf_up4_n buffer_up4 buffer_up3b vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Nbuf_up5_p upb buffer_up4 vdd vdd pmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ 32-fin pump switch
Nbuf_up5_n upb buffer_up4 vss vss nmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Nbuf_up6_p up upb vdd vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07 $ guard sense and 10 fF kick capacitor
Nbuf_up6_n up upb vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07

Nbuf_dn1_p buffer_dnb level_dn vdd vdd pmos_sram l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nbuf_dn1_n buffer_dnb level_dn vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nbuf_dn2_p buffer_dn2 buffer_dnb vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nbuf_dn2_n buffer_dn2 buffer_dnb vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nbuf_dn3_p buffer_dn3b buffer_dn2 vdd vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nbuf_dn3_n buffer_dn3b buffer_dn2 vss vss nmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nbuf_dn4_p dn buffer_dn3b vdd vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07 $ 16-fin pump switch and guard sense
Nbuf_dn4_n dn buffer_dn3b vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Nbuf_dn5_p dnb dn vdd vdd pmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Nbuf_dn5_n dnb dn vss vss nmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07

* WIRE LOADS
Cwpre_up pre_up vss {0.15f*wire_scale}
Cwcore_upb core_upb vss {0.15f*wire_scale}
Cwstack_up stack_up vss {0.15f*wire_scale}
Cwseries_up series_up vss {0.15f*wire_scale}
Cwlevel_up level_up vss {0.15f*wire_scale}
Cwdivider_up divider_up vss {0.15f*wire_scale}
Cwbuffer_upb buffer_upb vss {0.15f*wire_scale}
Cwbuffer_up2 buffer_up2 vss {0.15f*wire_scale}
Cwbuffer_up3b buffer_up3b vss {0.15f*wire_scale}
Cwbuffer_up4 buffer_up4 vss {0.15f*wire_scale}
Cwpre_dn pre_dn vss {0.15f*wire_scale}
Cwcore_dnb core_dnb vss {0.15f*wire_scale}
Cwstack_dn stack_dn vss {0.15f*wire_scale}
Cwseries_dn series_dn vss {0.15f*wire_scale}
Cwlevel_dn level_dn vss {0.15f*wire_scale}
Cwdivider_dn divider_dn vss {0.15f*wire_scale}
Cwbuffer_dnb buffer_dnb vss {0.15f*wire_scale}
Cwbuffer_dn2 buffer_dn2 vss {0.15f*wire_scale}
Cwbuffer_dn3b buffer_dn3b vss {0.15f*wire_scale}
Cwreset reset vss {0.15f*wire_scale}
Cwreset_mid reset_mid vss {0.15f*wire_scale}
Cwup up vss {0.15f*wire_scale}
Cwupb upb vss {0.15f*wire_scale}
Cwdn dn vss {0.15f*wire_scale}
Cwdnb dnb vss {0.15f*wire_scale}

.ends pfd
