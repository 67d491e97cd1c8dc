.subckt filter vctrl vc1 vss

R1 vctrl vc1 {4.3k*res_scale}
C1 vc1 vss {27.5p*cap_scale}

* The ring adds about 1 fF at vctrl, for 0.78 pF in all.
C2 vctrl vss {0.779p*cap_scale}

.ends filter
