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
* The 1 GOhm shunt on every node serves only the first solve of each operating point, without
* which Newton fails at ff and -40 C. Keep it out of the runs. It loads nbf and the two bypass
* switch nodes beside it, and 1.3 nA through the 4 MOhm filter resistor holds the mirror gates
* 4 to 6 mV low and the ring 2 to 5% slow.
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

* DETECTOR SHUNTS
* An off detector stack or aid tap sits on leakage alone, and without a path to ground Newton
* fails on it even from a good start. 1 GOhm holds each of them, away from nbf and the stages.
Rstack1a xring.stack1a 0 1g
Rstack1b xring.stack1b 0 1g
Rstack1c xring.stack1c 0 1g
Rstack2a xring.stack2a 0 1g
Rstack2b xring.stack2b 0 1g
Rstack2c xring.stack2c 0 1g
Raid1x xring.aid1x 0 1g
Raid2x xring.aid2x 0 1g

* OPERATING POINT START
* With guided = 1 every node that no source drives starts Newton at its guess, which the control
* section copies from the shunted solve of the same case. The first solve runs with guided = 0,
* because guesses left from another case, or all at zero, made it fail at ff and at ss, -40 C.
.param guided=0
.param guess_band0=0 guess_band1=0 guess_band2=0 guess_band3=0 guess_clkn=0 guess_clkp=0 guess_ibias=0
+ guess_ibias_pump=0 guess_ln=0 guess_lp=0 guess_vctrl=0 guess_vmid=0 guess_xbias_mirror=0
+ guess_xbias_nbias=0 guess_xbias_ndeg=0 guess_xbias_pbias=0 guess_xbias_start=0
+ guess_xbias_tail=0 guess_xbias_vref=0 guess_xring_aid1x=0 guess_xring_aid2x=0 guess_xring_bn=0
+ guess_xring_bp=0 guess_xring_fast=0 guess_xring_fastb=0 guess_xring_held1=0 guess_xring_held2=0
+ guess_xring_lk1n0=0 guess_xring_lk1n1=0 guess_xring_lk1n2=0 guess_xring_lk1n3=0
+ guess_xring_lk1p0=0 guess_xring_lk1p1=0 guess_xring_lk1p2=0 guess_xring_lk1p3=0
+ guess_xring_lk2n0=0 guess_xring_lk2n1=0 guess_xring_lk2n2=0 guess_xring_lk2n3=0
+ guess_xring_lk2p0=0 guess_xring_lk2p1=0 guess_xring_lk2p2=0 guess_xring_lk2p3=0
+ guess_xring_lk3n0=0 guess_xring_lk3n1=0 guess_xring_lk3n2=0 guess_xring_lk3n3=0
+ guess_xring_lk3p0=0 guess_xring_lk3p1=0 guess_xring_lk3p2=0 guess_xring_lk3p3=0
+ guess_xring_lk4n0=0 guess_xring_lk4n1=0 guess_xring_lk4n2=0 guess_xring_lk4n3=0
+ guess_xring_lk4p0=0 guess_xring_lk4p1=0 guess_xring_lk4p2=0 guess_xring_lk4p3=0
+ guess_xring_nbf=0 guess_xring_pref=0 guess_xring_rep=0 guess_xring_repsup=0 guess_xring_s1n=0
+ guess_xring_s1nx0=0 guess_xring_s1nx1=0 guess_xring_s1nx2=0 guess_xring_s1nx3=0
+ guess_xring_s1p=0 guess_xring_s1px0=0 guess_xring_s1px1=0 guess_xring_s1px2=0
+ guess_xring_s1px3=0 guess_xring_s2n=0 guess_xring_s2nx0=0 guess_xring_s2nx1=0
+ guess_xring_s2nx2=0 guess_xring_s2nx3=0 guess_xring_s2p=0 guess_xring_s2px0=0
+ guess_xring_s2px1=0 guess_xring_s2px2=0 guess_xring_s2px3=0 guess_xring_s3n=0
+ guess_xring_s3nx0=0 guess_xring_s3nx1=0 guess_xring_s3nx2=0 guess_xring_s3nx3=0
+ guess_xring_s3p=0 guess_xring_s3px0=0 guess_xring_s3px1=0 guess_xring_s3px2=0
+ guess_xring_s3px3=0 guess_xring_s4n=0 guess_xring_s4nx0=0 guess_xring_s4nx1=0
+ guess_xring_s4nx2=0 guess_xring_s4nx3=0 guess_xring_s4p=0 guess_xring_s4px0=0
+ guess_xring_s4px1=0 guess_xring_s4px2=0 guess_xring_s4px3=0 guess_xring_sense1=0
+ guess_xring_sense2=0 guess_xring_slow=0 guess_xring_slowb=0 guess_xring_stack1a=0
+ guess_xring_stack1b=0 guess_xring_stack1c=0 guess_xring_stack2a=0 guess_xring_stack2b=0
+ guess_xring_stack2c=0 guess_xring_tailc=0 guess_xring_tailr=0 guess_xring_tfast=0
+ guess_xring_tslow=0 guess_xring_vbot=0 guess_xring_vref=0
.if (guided == 1)
.nodeset v(band0)={guess_band0} v(band1)={guess_band1} v(band2)={guess_band2} v(band3)={guess_band3}
+ v(clkn)={guess_clkn} v(clkp)={guess_clkp} v(ibias)={guess_ibias}
+ v(ibias_pump)={guess_ibias_pump} v(ln)={guess_ln} v(lp)={guess_lp} v(vctrl)={guess_vctrl}
+ v(vmid)={guess_vmid} v(xbias.mirror)={guess_xbias_mirror} v(xbias.nbias)={guess_xbias_nbias}
+ v(xbias.ndeg)={guess_xbias_ndeg} v(xbias.pbias)={guess_xbias_pbias}
+ v(xbias.start)={guess_xbias_start} v(xbias.tail)={guess_xbias_tail}
+ v(xbias.vref)={guess_xbias_vref} v(xring.aid1x)={guess_xring_aid1x}
+ v(xring.aid2x)={guess_xring_aid2x} v(xring.bn)={guess_xring_bn} v(xring.bp)={guess_xring_bp}
+ v(xring.fast)={guess_xring_fast} v(xring.fastb)={guess_xring_fastb}
+ v(xring.held1)={guess_xring_held1} v(xring.held2)={guess_xring_held2}
+ v(xring.lk1n0)={guess_xring_lk1n0} v(xring.lk1n1)={guess_xring_lk1n1}
+ v(xring.lk1n2)={guess_xring_lk1n2} v(xring.lk1n3)={guess_xring_lk1n3}
+ v(xring.lk1p0)={guess_xring_lk1p0} v(xring.lk1p1)={guess_xring_lk1p1}
+ v(xring.lk1p2)={guess_xring_lk1p2} v(xring.lk1p3)={guess_xring_lk1p3}
+ v(xring.lk2n0)={guess_xring_lk2n0} v(xring.lk2n1)={guess_xring_lk2n1}
+ v(xring.lk2n2)={guess_xring_lk2n2} v(xring.lk2n3)={guess_xring_lk2n3}
+ v(xring.lk2p0)={guess_xring_lk2p0} v(xring.lk2p1)={guess_xring_lk2p1}
+ v(xring.lk2p2)={guess_xring_lk2p2} v(xring.lk2p3)={guess_xring_lk2p3}
+ v(xring.lk3n0)={guess_xring_lk3n0} v(xring.lk3n1)={guess_xring_lk3n1}
+ v(xring.lk3n2)={guess_xring_lk3n2} v(xring.lk3n3)={guess_xring_lk3n3}
+ v(xring.lk3p0)={guess_xring_lk3p0} v(xring.lk3p1)={guess_xring_lk3p1}
+ v(xring.lk3p2)={guess_xring_lk3p2} v(xring.lk3p3)={guess_xring_lk3p3}
+ v(xring.lk4n0)={guess_xring_lk4n0} v(xring.lk4n1)={guess_xring_lk4n1}
+ v(xring.lk4n2)={guess_xring_lk4n2} v(xring.lk4n3)={guess_xring_lk4n3}
+ v(xring.lk4p0)={guess_xring_lk4p0} v(xring.lk4p1)={guess_xring_lk4p1}
+ v(xring.lk4p2)={guess_xring_lk4p2} v(xring.lk4p3)={guess_xring_lk4p3}
+ v(xring.nbf)={guess_xring_nbf} v(xring.pref)={guess_xring_pref} v(xring.rep)={guess_xring_rep}
+ v(xring.repsup)={guess_xring_repsup} v(xring.s1n)={guess_xring_s1n}
+ v(xring.s1nx0)={guess_xring_s1nx0} v(xring.s1nx1)={guess_xring_s1nx1}
+ v(xring.s1nx2)={guess_xring_s1nx2} v(xring.s1nx3)={guess_xring_s1nx3}
+ v(xring.s1p)={guess_xring_s1p} v(xring.s1px0)={guess_xring_s1px0}
+ v(xring.s1px1)={guess_xring_s1px1} v(xring.s1px2)={guess_xring_s1px2}
+ v(xring.s1px3)={guess_xring_s1px3} v(xring.s2n)={guess_xring_s2n}
+ v(xring.s2nx0)={guess_xring_s2nx0} v(xring.s2nx1)={guess_xring_s2nx1}
+ v(xring.s2nx2)={guess_xring_s2nx2} v(xring.s2nx3)={guess_xring_s2nx3}
+ v(xring.s2p)={guess_xring_s2p} v(xring.s2px0)={guess_xring_s2px0}
+ v(xring.s2px1)={guess_xring_s2px1} v(xring.s2px2)={guess_xring_s2px2}
+ v(xring.s2px3)={guess_xring_s2px3} v(xring.s3n)={guess_xring_s3n}
+ v(xring.s3nx0)={guess_xring_s3nx0} v(xring.s3nx1)={guess_xring_s3nx1}
+ v(xring.s3nx2)={guess_xring_s3nx2} v(xring.s3nx3)={guess_xring_s3nx3}
+ v(xring.s3p)={guess_xring_s3p} v(xring.s3px0)={guess_xring_s3px0}
+ v(xring.s3px1)={guess_xring_s3px1} v(xring.s3px2)={guess_xring_s3px2}
+ v(xring.s3px3)={guess_xring_s3px3} v(xring.s4n)={guess_xring_s4n}
+ v(xring.s4nx0)={guess_xring_s4nx0} v(xring.s4nx1)={guess_xring_s4nx1}
+ v(xring.s4nx2)={guess_xring_s4nx2} v(xring.s4nx3)={guess_xring_s4nx3}
+ v(xring.s4p)={guess_xring_s4p} v(xring.s4px0)={guess_xring_s4px0}
+ v(xring.s4px1)={guess_xring_s4px1} v(xring.s4px2)={guess_xring_s4px2}
+ v(xring.s4px3)={guess_xring_s4px3} v(xring.sense1)={guess_xring_sense1}
+ v(xring.sense2)={guess_xring_sense2} v(xring.slow)={guess_xring_slow}
+ v(xring.slowb)={guess_xring_slowb} v(xring.stack1a)={guess_xring_stack1a}
+ v(xring.stack1b)={guess_xring_stack1b} v(xring.stack1c)={guess_xring_stack1c}
+ v(xring.stack2a)={guess_xring_stack2a} v(xring.stack2b)={guess_xring_stack2b}
+ v(xring.stack2c)={guess_xring_stack2c} v(xring.tailc)={guess_xring_tailc}
+ v(xring.tailr)={guess_xring_tailr} v(xring.tfast)={guess_xring_tfast}
+ v(xring.tslow)={guess_xring_tslow} v(xring.vbot)={guess_xring_vbot}
+ v(xring.vref)={guess_xring_vref}
.endif

.option method=trap noinit

.control
* Every run writes its waveforms for benches/ring_tuning.py, which makes every figure.
* Trap needs about 50 steps a period for the frequency, so codes 0 to 7 (up to 7.5 GHz at ff)
* take 3 ps and codes 8 to 15 (up to 4.3 GHz) take 5 ps. A 1 ps step moves no figure by more
* than 0.2%.
echo "kind,code,vctrl,file" > ring_runs.csv
echo "kind,code,vctrl,shunted,run" > ring_nbf.csv
set wr_singlescale
set wr_vecnames

* GUESSED NODES
set guessed = ( band0 band1 band2 band3 clkn clkp ibias ibias_pump ln lp vctrl vmid xbias.mirror xbias.nbias
+ xbias.ndeg xbias.pbias xbias.start xbias.tail xbias.vref xring.aid1x xring.aid2x xring.bn
+ xring.bp xring.fast xring.fastb xring.held1 xring.held2 xring.lk1n0 xring.lk1n1 xring.lk1n2
+ xring.lk1n3 xring.lk1p0 xring.lk1p1 xring.lk1p2 xring.lk1p3 xring.lk2n0 xring.lk2n1 xring.lk2n2
+ xring.lk2n3 xring.lk2p0 xring.lk2p1 xring.lk2p2 xring.lk2p3 xring.lk3n0 xring.lk3n1 xring.lk3n2
+ xring.lk3n3 xring.lk3p0 xring.lk3p1 xring.lk3p2 xring.lk3p3 xring.lk4n0 xring.lk4n1 xring.lk4n2
+ xring.lk4n3 xring.lk4p0 xring.lk4p1 xring.lk4p2 xring.lk4p3 xring.nbf xring.pref xring.rep
+ xring.repsup xring.s1n xring.s1nx0 xring.s1nx1 xring.s1nx2 xring.s1nx3 xring.s1p xring.s1px0
+ xring.s1px1 xring.s1px2 xring.s1px3 xring.s2n xring.s2nx0 xring.s2nx1 xring.s2nx2 xring.s2nx3
+ xring.s2p xring.s2px0 xring.s2px1 xring.s2px2 xring.s2px3 xring.s3n xring.s3nx0 xring.s3nx1
+ xring.s3nx2 xring.s3nx3 xring.s3p xring.s3px0 xring.s3px1 xring.s3px2 xring.s3px3 xring.s4n
+ xring.s4nx0 xring.s4nx1 xring.s4nx2 xring.s4nx3 xring.s4p xring.s4px0 xring.s4px1 xring.s4px2
+ xring.s4px3 xring.sense1 xring.sense2 xring.slow xring.slowb xring.stack1a xring.stack1b
+ xring.stack1c xring.stack2a xring.stack2b xring.stack2c xring.tailc xring.tailr xring.tfast
+ xring.tslow xring.vbot xring.vref )
* A parameter name cannot hold a dot, so xring.nbf has guess_xring_nbf.
set names = ( )
foreach node $guessed
 set name = $node
 strstr dot $node .
 if $dot > 0
  strslice cell $node 0 $dot
  let after = $dot + 1
  strslice local $node $&after 20
  set name = {$cell}_$local
 end
 set names = ( $names $name )
end
save v(clkp) v(vdd) v(xring.held1) v(xring.held2) $guessed

* TWO SOLVES
* Every case below solves its operating point twice. The first solve, a 1 ps run with the 1 GOhm
* shunt and no guesses, converges as the bench always did. Its nodes become the guesses, and the
* run itself starts from them with the shunt at 10 TOhm. Newton fails from a cold start at
* 10 TOhm, and still fails at tt from the guesses at 100 GOhm and above without the detector
* shunts. ring_nbf.csv keeps nbf from both solves for the post script's check.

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
     alterparam guided = 0
     reset
     tran 1p 1p
     let index = 0
     foreach node $guessed
      let index = index + 1
      let guess = v($node)[0]
      alterparam guess_$names[$&index] = $&guess
     end
     let nbf = v(xring.nbf)[0]
     set shunted = "$&nbf"
     destroy all
     alterparam guided = 1
     reset
     option rshunt=1e13
     tran $step $stop 0 $step
     let nbf = v(xring.nbf)[0]
     set file = ring_tune_{$code}_{$vc}.txt
     wrdata $file v(clkp) v(vdd) v(xring.held1) v(xring.held2)
     echo "tune,$code,$vc,$file" >> ring_runs.csv
     echo "tune,$code,$vc,$shunted,$&nbf" >> ring_nbf.csv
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
  alterparam guided = 0
  reset
  tran 1p 1p
  let index = 0
  foreach node $guessed
   let index = index + 1
   let guess = v($node)[0]
   alterparam guess_$names[$&index] = $&guess
  end
  let nbf = v(xring.nbf)[0]
  set shunted = "$&nbf"
  destroy all
  alterparam guided = 1
  reset
  option rshunt=1e13
  tran $step 8n 0 $step
  let nbf = v(xring.nbf)[0]
  set file = ring_latch{$state}_{$code}.txt
  wrdata $file v(clkp) v(vdd)
  echo "latch$state,$code,0.325,$file" >> ring_runs.csv
  echo "latch$state,$code,0.325,$shunted,$&nbf" >> ring_nbf.csv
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
 alterparam guided = 0
 reset
 tran 1p 1p
 let index = 0
 foreach node $guessed
  let index = index + 1
  let guess = v($node)[0]
  alterparam guess_$names[$&index] = $&guess
 end
 let nbf = v(xring.nbf)[0]
 set shunted = "$&nbf"
 destroy all
 alterparam guided = 1
 reset
 option rshunt=1e13
 tran $step 10n 0 $step
 let nbf = v(xring.nbf)[0]
 set file = ring_ramp_{$code}.txt
 wrdata $file v(clkp) v(vdd)
 echo "ramp,$code,0.325,$file" >> ring_runs.csv
 echo "ramp,$code,0.325,$shunted,$&nbf" >> ring_nbf.csv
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
 alterparam guided = 0
 reset
 tran 1p 1p
 let index = 0
 foreach node $guessed
  let index = index + 1
  let guess = v($node)[0]
  alterparam guess_$names[$&index] = $&guess
 end
 let nbf = v(xring.nbf)[0]
 set shunted = "$&nbf"
 destroy all
 alterparam guided = 1
 reset
 option rshunt=1e13
 tran 5p 60n 0 5p
 let nbf = v(xring.nbf)[0]
 set file = ring_drift_{$code}.txt
 wrdata $file v(clkp) v(vdd)
 echo "drift,$code,0.325,$file" >> ring_runs.csv
 echo "drift,$code,0.325,$shunted,$&nbf" >> ring_nbf.csv
 destroy all
end
quit 0
.endc

.end
