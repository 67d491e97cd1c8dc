.subckt gate vdd vss clkp clkn out_en clkout

* GATING CLOCK FROM CLKP
Npin0 ckb0 clkp vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: light load on the ring output
Nnin0 ckb0 clkp vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npin1 ck ckb0 vdd vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nnin1 ck ckb0 vss vss nmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07

* LATCH CLOCKS
* Taken after ck so that the latch opens only once the NAND has seen ck fall.
Nplc0 lckb ck vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnlc0 lckb ck vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nplc1 lck lckb vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnlc1 lck lckb vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* FLOP CLOCKS FROM CLKN
* Three inversions of delay so that the second flop changes its output only after the latch has closed.
Npfc0 fa clkn vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ matches the clkp load on the ring
Nnfc0 fa clkn vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npfc1 fb fa vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnfc1 fb fa vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npfc2 fck fb vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnfc2 fck fb vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npfc3 fckb fck vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnfc3 fckb fck vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* SYNCHRONISER FLOP 1
Nn1mt out_en fckb m1 vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Np1mt out_en fck m1 vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Np1mi m1b m1 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nn1mi m1b m1 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Np1mk m1k m1b vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nn1mk m1k m1b vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ 1 fin keeper
Nn1mf m1k fck m1 vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Np1mf m1k fckb m1 vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nn1st m1b fck s1 vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Np1st m1b fckb s1 vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Np1si q1 s1 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nn1si q1 s1 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Np1sk s1k q1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nn1sk s1k q1 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nn1sf s1k fckb s1 vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Np1sf s1k fck s1 vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* SYNCHRONISER FLOP 2
Nn2mt q1 fckb m2 vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Np2mt q1 fck m2 vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Np2mi m2b m2 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nn2mi m2b m2 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Np2mk m2k m2b vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nn2mk m2k m2b vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nn2mf m2k fck m2 vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Np2mf m2k fckb m2 vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nn2st m2b fck s2 vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Np2st m2b fckb s2 vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Np2si q2 s2 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nn2si q2 s2 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Np2sk s2k q2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nn2sk s2k q2 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nn2sf s2k fckb s2 vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Np2sf s2k fck s2 vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* ENABLE LATCH
Nnlt q2 lckb lx vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nplt q2 lck lx vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npli lxb lx vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnli lxb lx vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nplk lk lxb vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnlk lk lxb vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnlf lk lck lx vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nplf lk lckb lx vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nplo enl lxb vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnlo enl lxb vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* CLOCK AND
Npa0 nd ck vdd vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ one on PMOS matches two series NMOS of 6 fins
Npa1 nd enl vdd vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nna0 nd ck nx vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07 $ ck nearest the output for the faster edge
Nna1 nx enl vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07

* OUTPUT BUFFER
Npb0 o1 nd vdd vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07 $ fanout of about 3 a stage
Nnb0 o1 nd vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Npb1 o2 o1 vdd vdd pmos_lvt l=21n nfin=14 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nnb1 o2 o1 vss vss nmos_lvt l=21n nfin=14 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Npb2 clkout o2 vdd vdd pmos_lvt l=21n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=3.456e-06 pdej=3.456e-06 $ drives 20 fF
Nnb2 clkout o2 vss vss nmos_lvt l=21n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=3.456e-06 pdej=3.456e-06

* WIRE LOADS
Cwckb0 ckb0 vss {0.15f*wire_scale}
Cwck ck vss {0.15f*wire_scale}
Cwlckb lckb vss {0.15f*wire_scale}
Cwlck lck vss {0.15f*wire_scale}
Cwfa fa vss {0.15f*wire_scale}
Cwfb fb vss {0.15f*wire_scale}
Cwfck fck vss {0.15f*wire_scale}
Cwfckb fckb vss {0.15f*wire_scale}
Cwm1 m1 vss {0.15f*wire_scale}
Cwm1b m1b vss {0.15f*wire_scale}
Cwm1k m1k vss {0.15f*wire_scale}
Cws1 s1 vss {0.15f*wire_scale}
Cwq1 q1 vss {0.15f*wire_scale}
Cws1k s1k vss {0.15f*wire_scale}
Cwm2 m2 vss {0.15f*wire_scale}
Cwm2b m2b vss {0.15f*wire_scale}
Cwm2k m2k vss {0.15f*wire_scale}
Cws2 s2 vss {0.15f*wire_scale}
Cwq2 q2 vss {0.15f*wire_scale}
Cws2k s2k vss {0.15f*wire_scale}
Cwlx lx vss {0.15f*wire_scale}
Cwlxb lxb vss {0.15f*wire_scale}
Cwlk lk vss {0.15f*wire_scale}
Cwenl enl vss {0.15f*wire_scale}
Cwnd nd vss {0.15f*wire_scale}
Cwnx nx vss {0.15f*wire_scale}
Cwo1 o1 vss {0.15f*wire_scale}
Cwo2 o2 vss {0.15f*wire_scale}
Cwclkout clkout vss {0.15f*wire_scale}

.ends gate
