ring bench

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../spice/ring.sp
.include ../spice/bias.sp
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1
.param bit0=0 bit1=0 bit2=0 bit3=0 vset=0.325
.param supply_start=1 ramp=2n preset=0
.param stage1=0 stage2=0 stage3=0 stage4=0 offset=0 kick=0

* SUPPLY AND BIAS
* The supply ramps from supply_start times vdd to vdd, so supply_start = 1 gives a flat supply.
* Each node gets 1 GOhm to ground (0.7 nA at most), without which the operating point with
* the bias block fails at ff. 10 GOhm missed bands 13 to 15 at 0.2 V at tt and -40 C once the
* ring core was widened.
.option rshunt=1e9
Vsup vdd 0 pwl(0 {vdd*supply_start} {ramp} {vdd})
Xbias vdd 0 ibias_pump ibias vmid bias
Npump ibias_pump ibias_pump 0 0 nmos_rvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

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
Cwlp lp 0 {0.15f*wire_scale}
Cwln ln 0 {0.15f*wire_scale}

* START KICK
* The drift cases start from the balanced operating point, and 2.5 fC into s1p parts the ring.
Ikick 0 xring.s1p pulse(0 {kick} 20p 5p 5p 20p 1)

* STAGE PRESET
* For the start cases, bench switches hold the p side of stage N at stageN times vdd and the
* n side offset lower through the operating point, and let go at 50 ps. preset = 0 leaves
* them open.
.model preset_switch sw vt=0.35 vh=0.05 ron=10 roff=1e13
Vpreset hold 0 pwl(0 {0.7*preset} 50p {0.7*preset} 60p 0)
Vs1p p1p 0 {stage1*vdd}
Vs1n p1n 0 {stage1*vdd-offset}
Vs2p p2p 0 {stage2*vdd}
Vs2n p2n 0 {stage2*vdd-offset}
Vs3p p3p 0 {stage3*vdd}
Vs3n p3n 0 {stage3*vdd-offset}
Vs4p p4p 0 {stage4*vdd}
Vs4n p4n 0 {stage4*vdd-offset}
Sh1p p1p xring.s1p hold 0 preset_switch
Sh1n p1n xring.s1n hold 0 preset_switch
Sh2p p2p xring.s2p hold 0 preset_switch
Sh2n p2n xring.s2n hold 0 preset_switch
Sh3p p3p xring.s3p hold 0 preset_switch
Sh3n p3n xring.s3n hold 0 preset_switch
Sh4p p4p xring.s4p hold 0 preset_switch
Sh4n p4n xring.s4n hold 0 preset_switch

.option method=trap noinit

.control
* Every run writes its waveforms for benches/ring_tuning.py, which makes every figure.
* Trap needs about 50 steps a period for the frequency, so codes 0 to 7 (up to 7.5 GHz at ff)
* take 3 ps and codes 8 to 15 (up to 4.3 GHz) take 5 ps. A 1 ps step moves no figure by more
* than 0.2%.
echo "kind,code,vctrl,file" > ring_runs.csv
save v(clkp) v(vdd) v(xring.held1) v(xring.held2)
set wr_singlescale
set wr_vecnames

* TUNING
* Every tuning run starts from latch state 1 with 1 mV between the sides. From the balanced
* operating point the ring starts only on numerical noise, which took over 1.5 ns at ss and
* -40 C in band 15 and left too few steady periods. The rows need only the window ends.
alterparam preset = 1
alterparam offset = 0.001
alterparam stage1 = 1
alterparam stage3 = 1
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
    set step = 5p
    set stop = 4.5n
    if $b3 = 0
     set step = 3p
     set stop = 3n
    end
    foreach vc 0.2 0.45
     alterparam vset = $vc
     reset
     tran $step $stop 0 $step
     set file = ring_tune_{$code}_{$vc}.txt
     wrdata $file v(clkp) v(vdd) v(xring.held1) v(xring.held2)
     echo "tune,$code,$vc,$file" >> ring_runs.csv
     destroy all
    end
   end
  end
 end
end

* START FROM EITHER LATCH STATE
* State 1 has stages 1 and 3 high, state 2 stages 2 and 4.
alterparam vset = 0.325
foreach code 0 15
 let bit = $code/15
 alterparam bit0 = $&bit
 alterparam bit1 = $&bit
 alterparam bit2 = $&bit
 alterparam bit3 = $&bit
 set step = 3p
 if $code = 15
  set step = 5p
 end
 foreach state 1 2
  let odd = 2 - $state
  let even = $state - 1
  alterparam stage1 = $&odd
  alterparam stage2 = $&even
  alterparam stage3 = $&odd
  alterparam stage4 = $&even
  reset
  tran $step 8n 0 $step
  set file = ring_latch{$state}_{$code}.txt
  wrdata $file v(clkp) v(vdd)
  echo "latch$state,$code,0.325,$file" >> ring_runs.csv
  destroy all
 end
end

* START FROM A SUPPLY RAMP
* The supply rises from zero in 2 ns with every n side held 1 mV above its p side.
alterparam supply_start = 0
alterparam stage1 = 0
alterparam stage2 = 0
alterparam stage3 = 0
alterparam stage4 = 0
alterparam offset = -0.001
foreach code 0 15
 let bit = $code/15
 alterparam bit0 = $&bit
 alterparam bit1 = $&bit
 alterparam bit2 = $&bit
 alterparam bit3 = $&bit
 set step = 3p
 if $code = 15
  set step = 5p
 end
 reset
 tran $step 10n 0 $step
 set file = ring_ramp_{$code}.txt
 wrdata $file v(clkp) v(vdd)
 echo "ramp,$code,0.325,$file" >> ring_runs.csv
 destroy all
end

* DRIFT FROM THE OPERATING POINT
* Codes 0, 7 and 15 run 60 ns at vmid from the balanced operating point, band plates included,
* with the preset switches open. Their step is 5 ps at every code, because the drift is read
* to a few thousandths of a percent: at 8 and 10 ps codes 7 and 15 scattered by up to 0.008%.
alterparam supply_start = 1
alterparam preset = 0
alterparam offset = 0
alterparam kick = 100u
foreach code 0 7 15
 let low = ceil($code/15)
 let high = floor($code/15)
 alterparam bit0 = $&low
 alterparam bit1 = $&low
 alterparam bit2 = $&low
 alterparam bit3 = $&high
 reset
 tran 5p 60n 0 5p
 set file = ring_drift_{$code}.txt
 wrdata $file v(clkp) v(vdd)
 echo "drift,$code,0.325,$file" >> ring_runs.csv
 destroy all
end
quit 0
.endc

.end
