.subckt filter vctrl vc1 vss

R1 vctrl vc1 {5.2k*res_scale}
C1 vc1 vss {19.4p*cap_scale}

* C2 assumes the ring adds 0.02 pF at vctrl, for 0.78 pF in all.
C2 vctrl vss {0.76p*cap_scale}

.ends filter
