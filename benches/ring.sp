Ring oscillator bench: band coverage and tuning over the control window

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../spice/ring.sp
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1
.param bit0=0 bit1=0 bit2=0 bit3=0 vset=0.2

* SUPPLY AND BIAS
* The resistor stands in for the bias block and gives about 10 uA into the ring's diode.
Vsup vdd 0 {vdd}
Rbias vdd ibias {(vdd-0.45)/10u}

* CONTROL VOLTAGE
Vctl vset 0 {vset}
Rctl vset vctrl 1k
Cctl vctrl 0 {0.78p*cap_scale}

* BAND DRIVERS
Vb0 bin0 0 {vdd*(1-bit0)}
Vb1 bin1 0 {vdd*(1-bit1)}
Vb2 bin2 0 {vdd*(1-bit2)}
Vb3 bin3 0 {vdd*(1-bit3)}
Npd0 band0 bin0 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nnd0 band0 bin0 0 0 nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Npd1 band1 bin1 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nnd1 band1 bin1 0 0 nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Npd2 band2 bin2 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nnd2 band2 bin2 0 0 nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Npd3 band3 bin3 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nnd3 band3 bin3 0 0 nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

* RING
Xring vdd 0 vctrl ibias band0 band1 band2 band3 clkp clkn ring

* OUTPUT LOADS
* Each output carries the prescaler and synchroniser inputs as 4 fF and a 4-fin inverter.
Clp clkp 0 4f
Cln clkn 0 4f
Nplp lp clkp vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nnlp lp clkp 0 0 nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Npln ln clkn vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nnln ln clkn 0 0 nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7

.option method=trap noinit

.control
* The ring starts from its balanced operating point on numerical noise alone, which
* takes up to 1.5 ns (band 15 at ss, 0.20 V). It is timed over three periods after 2 ns.
let flo = vector(16)*0
let fhi = vector(16)*0
let fmid = vector(16)*0
let bad = 0
echo "code,vctrl,f_ghz" > ring_tuning.csv

foreach b3 0 1
 foreach b2 0 1
  foreach b1 0 1
   foreach b0 0 1
    let code = 8*$b3 + 4*$b2 + 2*$b1 + $b0
    set code = "$&code"
    alterparam bit0 = $b0
    alterparam bit1 = $b1
    alterparam bit2 = $b2
    alterparam bit3 = $b3
    set points = ( 0.2 0.45 )
    if ($code = 0) or ($code = 15)
     set points = ( 0.2 0.325 0.45 )
    end
    foreach vc $points
     alterparam vset = $vc
     reset
     tran 1p 5.5n
     let vhalf = v(vdd)[0]/2
     let t1 = 0
     let t2 = 0
     meas tran t1 when v(clkp)=vhalf td=2n rise=1
     meas tran t2 when v(clkp)=vhalf td=2n rise=4
     let freq = 0
     if (t1 > 0) and (t2 > t1)
      let freq = 3/(t2 - t1)/1e9
     end
     if (freq < 0.5) or (freq > 30)
      let bad = bad + 1
      echo ring bench: no steady oscillation at code $code vctrl $vc
     end
     echo "$code,$vc,$&freq" >> ring_tuning.csv
     if $vc = 0.2
      let flo[$code] = freq
     end
     if $vc = 0.45
      let fhi[$code] = freq
     end
     if $vc = 0.325
      let fmid[$code] = freq
     end
     destroy all
    end
   end
  end
 end
end

* SUMMARY
* Overlap of bands k and k+1 is how far the slower band's top end reaches above
* the faster band's bottom end. It is negative where the bands leave a gap.
let overlap = vector(15)*0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
 let next = $k + 1
 let overlap[$k] = 100*(fhi[next] - flo[$k])/flo[$k]
end

* Kvco is the mean slope over the window of the band centred nearest 4.0 GHz.
let centre = abs((flo + fhi)/2 - 4)
let nearest = vecmin(centre)
let kvco = 0
let band4g = -1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
 if (centre[$k] = nearest) and (band4g < 0)
  let band4g = $k
  let kvco = (fhi[$k] - flo[$k])/0.25
 end
end

print flo fhi overlap
if (vecmin(flo) = 0) or (vecmin(fhi) = 0) or (fmid[0] = 0) or (fmid[15] = 0)
 let bad = bad + 1
end
if bad > 0
 echo ring bench: $&bad points failed, no figures printed
 quit 1
end
let fmin = vecmin(flo)
if vecmin(fhi) < fmin
 let fmin = vecmin(fhi)
end
let fmax = vecmax(fhi)
if vecmax(flo) > fmax
 let fmax = vecmax(flo)
end
let ovmin = vecmin(overlap)
echo band at 4.0 GHz: $&band4g
echo fmin_ghz = $&fmin
echo fmax_ghz = $&fmax
echo overlap_pct = $&ovmin
let f0mid = fmid[0]
let f15mid = fmid[15]
echo f0_vmid_ghz = $&f0mid
echo f15_vmid_ghz = $&f15mid
echo kvco_ghz_per_v = $&kvco
quit 0
.endc

.end
