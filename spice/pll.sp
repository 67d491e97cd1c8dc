* Fabric clock PLL top level.
.subckt pll vdd vss ref band0 band1 band2 band3 p0 p1 p2 p3 s hold pump_en lock out_en clkout fb

* DETECTOR AND PUMP
Xpfd vdd vss ref fb up upb dn dnb pfd
Xpump vdd vss up upb dn dnb pump_en hold lock pclk ref ibias_pump vmid vctrl vc1 pump
Xfilter vctrl vc1 vss filter

* OSCILLATOR AND DIVIDER
Xring vdd vss vctrl ibias_ring band0 band1 band2 band3 clkp clkn ring
Xprescaler vdd vss clkp clkn mc pclk prescaler
Xcounters vdd vss pclk p0 p1 p2 p3 s mc fb counters

* BIAS AND OUTPUT
Xbias vdd vss ibias_pump ibias_ring vmid bias
Xgate vdd vss clkp clkn out_en clkout gate

* ROUTING BETWEEN BLOCKS
* These come on top of the port loads that each driving block carries.
Cwup up vss {0.15f*wire_scale}
Cwupb upb vss {0.15f*wire_scale}
Cwdn dn vss {0.15f*wire_scale}
Cwdnb dnb vss {0.15f*wire_scale}
Cwvctrl vctrl vss {0.15f*wire_scale}
Cwvc1 vc1 vss {0.15f*wire_scale}
Cwvmid vmid vss {0.15f*wire_scale}
Cwibias_pump ibias_pump vss {0.15f*wire_scale}
Cwibias_ring ibias_ring vss {0.15f*wire_scale}
Cwclkp clkp vss {0.15f*wire_scale}
Cwclkn clkn vss {0.15f*wire_scale}
Cwpclk pclk vss {0.15f*wire_scale}
Cwmc mc vss {0.15f*wire_scale}
.ends pll
