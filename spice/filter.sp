* Second-order passive loop filter.
.subckt filter vctrl vc1 vss

R1 vctrl vc1 {5.2k*res_scale}
C1 vc1 vss {19.4p*cap_scale}

* The ring's own vctrl input is taken as 0.02 pF of the 0.78 pF at this node. Change C2 when the ring's figure is known.
C2 vctrl vss {0.76p*cap_scale}

.ends filter
