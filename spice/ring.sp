.subckt ring vdd vss vctrl ibias band0 band1 band2 band3 clkp clkn

* BIAS MIRROR
* ibias is 10 uA at 25 C sourced by the bias block into the diode Nbias.
Nbias ibias ibias vss vss nmos_rvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

* BIAS FILTER
* The mirror gates sit on nbf behind 4 MOhm and 2 pF (20 kHz), which keeps the bias block's
* noise out of vbot above the loop bandwidth. Put no switch in series with Cfilt or the gates,
* since its channel noise would reach vbot unfiltered.
Rfilt ibias nbf {4meg*res_scale}
Cfilt nbf vss {2p*cap_scale}

* MIRROR OUTPUTS
* The sink returns the whole tail into vbot, less the reference side that Npret hands back,
* so vbot carries the floor plus the vctrl side of the pair.
Nsink vbot nbf vss vss nmos_rvt l=42n nfin=48 asej=70.08e-15 adej=70.08e-15 psej=51.84e-7 pdej=51.84e-7
* Keep the floor slvt. From the rvt diode's gate voltage it sinks about 160 uA at tt, and its
* change with temperature is small, where an rvt mirror would follow the bias block's PTAT current.
Nfloor vbot nbf vss vss nmos_slvt l=42n nfin=12 asej=17.52e-15 adej=17.52e-15 psej=12.96e-7 pdej=12.96e-7
* two 90 uA tails at tt
Ntailc tailc nbf vss vss nmos_rvt l=42n nfin=24 asej=35.04e-15 adej=35.04e-15 psej=25.92e-7 pdej=25.92e-7
Ntailr tailr nbf vss vss nmos_rvt l=42n nfin=24 asej=35.04e-15 adej=35.04e-15 psej=25.92e-7 pdej=25.92e-7

* FILTER PRECHARGE
* Until fast falls, a 160-fin replica of Nbias at about 5 uA a fin holds ibias and charges Cfilt
* through the bypass, so the ring starts within a few ns of the supply. The replica current
* follows the supply and the corner, so the bypass stays closed until slow falls and Nbias alone
* trims nbf meanwhile.
Nrepsup repsup fastb vdd vdd pmos_slvt l=21n nfin=64 asej=93.44e-15 adej=93.44e-15 psej=69.12e-7 pdej=69.12e-7
Rrep repsup rep {233*res_scale}
Nrep rep rep vss vss nmos_rvt l=42n nfin=160 asej=233.6e-15 adej=233.6e-15 psej=172.8e-7 pdej=172.8e-7 $ same device as Nbias; Rrep sets 5 uA a fin at tt
Nrepn rep fast ibias vss nmos_slvt l=21n nfin=48 asej=70.08e-15 adej=70.08e-15 psej=51.84e-7 pdej=51.84e-7
Nrepp rep fastb ibias vdd pmos_slvt l=21n nfin=48 asej=70.08e-15 adej=70.08e-15 psej=51.84e-7 pdej=51.84e-7
Nbypn ibias slow nbf vss nmos_slvt l=21n nfin=48 asej=70.08e-15 adej=70.08e-15 psej=51.84e-7 pdej=51.84e-7
Nbypp ibias slowb nbf vdd pmos_slvt l=21n nfin=48 asej=70.08e-15 adej=70.08e-15 psej=51.84e-7 pdej=51.84e-7 $ both ends sit at the diode voltage when open, so nothing leaks into nbf

* START TIMERS
* Both timer nodes rise from zero with the supply. fast falls after about 25 ns at tt and slow
* after about 150 ns. Keep slow below 180 ns at tt, because the bias must be settled before the
* band search starts 256 ns after the supply, and the passives may be 44% slower.
Rfast vdd tfast {360k*res_scale}
Cfast tfast vss {100f*cap_scale}
Npfast fast tfast vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nnfast fast tfast vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Npfastb fastb fast vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nnfastb fastb fast vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Rslow vdd tslow {2.2meg*res_scale}
Cslow tslow vss {100f*cap_scale}
Npslow slow tslow vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nnslow slow tslow vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Npslowb slowb slow vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nnslowb slowb slow vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

* CONTROL PAIR
* vref sits at the middle of the window (0.325 V at 0.7 V). Rdeg spreads the steering over
* the window and sets the gain. The divider draws 31 uA, because at 3 uA its thermal noise on
* vref gave 2.9 ps of output jitter.
Rref1 vdd vref {12k*res_scale}
Rref2 vref vss {10.4k*res_scale}
Cref vref vss {200f*cap_scale}
Nctl vdd vctrl tailc vss nmos_slvt l=42n nfin=192 asej=280.32e-15 adej=280.32e-15 psej=207.36e-7 pdej=207.36e-7
Nref pref vref tailr vss nmos_slvt l=42n nfin=192 asej=280.32e-15 adej=280.32e-15 psej=207.36e-7 pdej=207.36e-7
Rdeg tailc tailr {580*res_scale} $ scaled down with the tail current to keep the ring's gain
Npref pref pref vdd vdd pmos_lvt l=42n nfin=48 asej=70.08e-15 adej=70.08e-15 psej=51.84e-7 pdej=51.84e-7
Npret vbot pref vdd vdd pmos_lvt l=42n nfin=48 asej=70.08e-15 adej=70.08e-15 psej=51.84e-7 pdej=51.84e-7
Cdec vbot vss {300f*cap_scale}

* STAGE 1
* inputs crossed to close the ring with one inversion
Np1n s1n s4n vdd vdd pmos_slvt l=42n nfin=24 asej=35.04e-15 adej=35.04e-15 psej=25.92e-7 pdej=25.92e-7
Nn1n s1n s4n vbot vss nmos_slvt l=42n nfin=18 asej=26.28e-15 adej=26.28e-15 psej=19.44e-7 pdej=19.44e-7
Npx1n s1n s1p vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nnx1n s1n s1p vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Np1p s1p s4p vdd vdd pmos_slvt l=42n nfin=24 asej=35.04e-15 adej=35.04e-15 psej=25.92e-7 pdej=25.92e-7
Nn1p s1p s4p vbot vss nmos_slvt l=42n nfin=18 asej=26.28e-15 adej=26.28e-15 psej=19.44e-7 pdej=19.44e-7
Npx1p s1p s1n vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nnx1p s1p s1n vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7

* STAGE 2
Np2n s2n s1p vdd vdd pmos_slvt l=42n nfin=24 asej=35.04e-15 adej=35.04e-15 psej=25.92e-7 pdej=25.92e-7
Nn2n s2n s1p vbot vss nmos_slvt l=42n nfin=18 asej=26.28e-15 adej=26.28e-15 psej=19.44e-7 pdej=19.44e-7
Npx2n s2n s2p vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nnx2n s2n s2p vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Np2p s2p s1n vdd vdd pmos_slvt l=42n nfin=24 asej=35.04e-15 adej=35.04e-15 psej=25.92e-7 pdej=25.92e-7
Nn2p s2p s1n vbot vss nmos_slvt l=42n nfin=18 asej=26.28e-15 adej=26.28e-15 psej=19.44e-7 pdej=19.44e-7
Npx2p s2p s2n vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nnx2p s2p s2n vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7

* STAGE 3
Np3n s3n s2p vdd vdd pmos_slvt l=42n nfin=24 asej=35.04e-15 adej=35.04e-15 psej=25.92e-7 pdej=25.92e-7
Nn3n s3n s2p vbot vss nmos_slvt l=42n nfin=18 asej=26.28e-15 adej=26.28e-15 psej=19.44e-7 pdej=19.44e-7
Npx3n s3n s3p vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nnx3n s3n s3p vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Np3p s3p s2n vdd vdd pmos_slvt l=42n nfin=24 asej=35.04e-15 adej=35.04e-15 psej=25.92e-7 pdej=25.92e-7
Nn3p s3p s2n vbot vss nmos_slvt l=42n nfin=18 asej=26.28e-15 adej=26.28e-15 psej=19.44e-7 pdej=19.44e-7
Npx3p s3p s3n vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nnx3p s3p s3n vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7

* STAGE 4
Np4n s4n s3p vdd vdd pmos_slvt l=42n nfin=24 asej=35.04e-15 adej=35.04e-15 psej=25.92e-7 pdej=25.92e-7
Nn4n s4n s3p vbot vss nmos_slvt l=42n nfin=18 asej=26.28e-15 adej=26.28e-15 psej=19.44e-7 pdej=19.44e-7
Npx4n s4n s4p vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nnx4n s4n s4p vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Np4p s4p s3n vdd vdd pmos_slvt l=42n nfin=24 asej=35.04e-15 adej=35.04e-15 psej=25.92e-7 pdej=25.92e-7
Nn4p s4p s3n vbot vss nmos_slvt l=42n nfin=18 asej=26.28e-15 adej=26.28e-15 psej=19.44e-7 pdej=19.44e-7
Npx4p s4p s4n vdd vdd pmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Nnx4p s4p s4n vbot vss nmos_slvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7

* START-UP AID
* The common mode of the four stages is a latch. Each four-high stack conducts fully only in
* the latch state that holds its two alternate stages high, because while the ring runs one
* output of the later stage is low whenever the earlier stage crosses. The aid pulls the way the
* cross-coupled pair already pulls, so it can never stop a running ring.
Ndet1a sense1 s1p stack1a vss nmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ rvt, 2x length: the off gate sits at vbot, not ground
Ndet1b stack1a s1n stack1b vss nmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Ndet1c stack1b s3p stack1c vss nmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Ndet1d stack1c s3n vss vss nmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Rdet1 vdd sense1 {200k*res_scale} $ the stack sinks several uA when latched, far above its leak
Npheld1 held1 sense1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ minimum inverter, threshold near mid-supply
Nnheld1 held1 sense1 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Ndet2a sense2 s2p stack2a vss nmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Ndet2b stack2a s2n stack2b vss nmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Ndet2c stack2b s4p stack2c vss nmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Ndet2d stack2c s4n vss vss nmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Rdet2 vdd sense2 {200k*res_scale}
Npheld2 held2 sense2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nnheld2 held2 sense2 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Naid1a s1p held1 aid1x vss nmos_slvt l=42n nfin=12 asej=17.52e-15 adej=17.52e-15 psej=12.96e-7 pdej=12.96e-7 $ 12 fins beat the 24-fin stage PMOS, whose gate rests near vbot
Naid1b aid1x s1n vss vss nmos_slvt l=42n nfin=12 asej=17.52e-15 adej=17.52e-15 psej=12.96e-7 pdej=12.96e-7
Naid2a s2p held2 aid2x vss nmos_slvt l=42n nfin=12 asej=17.52e-15 adej=17.52e-15 psej=12.96e-7 pdej=12.96e-7
Naid2b aid2x s2n vss vss nmos_slvt l=42n nfin=12 asej=17.52e-15 adej=17.52e-15 psej=12.96e-7 pdej=12.96e-7
* dummies give s1n and s2n the aid's load on s1p and s2p
Ndum1 s1n vss vss vss nmos_slvt l=42n nfin=12 asej=17.52e-15 adej=17.52e-15 psej=12.96e-7 pdej=12.96e-7
Ndum2 s2n vss vss vss nmos_slvt l=42n nfin=12 asej=17.52e-15 adej=17.52e-15 psej=12.96e-7 pdej=12.96e-7

* BAND BANK
* The switch sits at the bottom plate so it always has full gate drive. An off plate is held
* at vdd through a resistor and a PMOS gated by the band bit, so its swing stays above ground,
* the off switch never conducts and its junction stays reverse-biased. The PMOS turns off with
* the switch on, so an on plate draws no current from vdd. The resistor falls with the capacitor so
* that every plate settles within about 1 ns at ss. A start or a band change moves the plate,
* and a slower leak lets the ring creep for tens of ns.
* The two smallest capacitors are 0.90 and 0.95 of binary and the largest 1.02, so the step
* between codes 0, 1 and 2 shrinks at ss while code 15 keeps its total.
Cs1p0 s1p s1px0 {1.97f*cap_scale}
Nsws1p0 s1px0 band0 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Rls1p0 s1px0 lk1p0 {160k*res_scale}
Nls1p0 lk1p0 band0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs1p1 s1p s1px1 {4.15f*cap_scale}
Nsws1p1 s1px1 band1 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7
Rls1p1 s1px1 lk1p1 {80k*res_scale}
Nls1p1 lk1p1 band1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs1p2 s1p s1px2 {8.72f*cap_scale}
Nsws1p2 s1px2 band2 vss vss nmos_rvt l=21n nfin=16 asej=23.36e-15 adej=23.36e-15 psej=17.28e-7 pdej=17.28e-7
Rls1p2 s1px2 lk1p2 {40k*res_scale}
Nls1p2 lk1p2 band2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs1p3 s1p s1px3 {17.75f*cap_scale}
Nsws1p3 s1px3 band3 vss vss nmos_rvt l=21n nfin=32 asej=46.72e-15 adej=46.72e-15 psej=34.56e-7 pdej=34.56e-7
Rls1p3 s1px3 lk1p3 {20k*res_scale}
Nls1p3 lk1p3 band3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs1n0 s1n s1nx0 {1.97f*cap_scale}
Nsws1n0 s1nx0 band0 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Rls1n0 s1nx0 lk1n0 {160k*res_scale}
Nls1n0 lk1n0 band0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs1n1 s1n s1nx1 {4.15f*cap_scale}
Nsws1n1 s1nx1 band1 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7
Rls1n1 s1nx1 lk1n1 {80k*res_scale}
Nls1n1 lk1n1 band1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs1n2 s1n s1nx2 {8.72f*cap_scale}
Nsws1n2 s1nx2 band2 vss vss nmos_rvt l=21n nfin=16 asej=23.36e-15 adej=23.36e-15 psej=17.28e-7 pdej=17.28e-7
Rls1n2 s1nx2 lk1n2 {40k*res_scale}
Nls1n2 lk1n2 band2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs1n3 s1n s1nx3 {17.75f*cap_scale}
Nsws1n3 s1nx3 band3 vss vss nmos_rvt l=21n nfin=32 asej=46.72e-15 adej=46.72e-15 psej=34.56e-7 pdej=34.56e-7
Rls1n3 s1nx3 lk1n3 {20k*res_scale}
Nls1n3 lk1n3 band3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs2p0 s2p s2px0 {1.97f*cap_scale}
Nsws2p0 s2px0 band0 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Rls2p0 s2px0 lk2p0 {160k*res_scale}
Nls2p0 lk2p0 band0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs2p1 s2p s2px1 {4.15f*cap_scale}
Nsws2p1 s2px1 band1 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7
Rls2p1 s2px1 lk2p1 {80k*res_scale}
Nls2p1 lk2p1 band1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs2p2 s2p s2px2 {8.72f*cap_scale}
Nsws2p2 s2px2 band2 vss vss nmos_rvt l=21n nfin=16 asej=23.36e-15 adej=23.36e-15 psej=17.28e-7 pdej=17.28e-7
Rls2p2 s2px2 lk2p2 {40k*res_scale}
Nls2p2 lk2p2 band2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs2p3 s2p s2px3 {17.75f*cap_scale}
Nsws2p3 s2px3 band3 vss vss nmos_rvt l=21n nfin=32 asej=46.72e-15 adej=46.72e-15 psej=34.56e-7 pdej=34.56e-7
Rls2p3 s2px3 lk2p3 {20k*res_scale}
Nls2p3 lk2p3 band3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs2n0 s2n s2nx0 {1.97f*cap_scale}
Nsws2n0 s2nx0 band0 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Rls2n0 s2nx0 lk2n0 {160k*res_scale}
Nls2n0 lk2n0 band0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs2n1 s2n s2nx1 {4.15f*cap_scale}
Nsws2n1 s2nx1 band1 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7
Rls2n1 s2nx1 lk2n1 {80k*res_scale}
Nls2n1 lk2n1 band1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs2n2 s2n s2nx2 {8.72f*cap_scale}
Nsws2n2 s2nx2 band2 vss vss nmos_rvt l=21n nfin=16 asej=23.36e-15 adej=23.36e-15 psej=17.28e-7 pdej=17.28e-7
Rls2n2 s2nx2 lk2n2 {40k*res_scale}
Nls2n2 lk2n2 band2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs2n3 s2n s2nx3 {17.75f*cap_scale}
Nsws2n3 s2nx3 band3 vss vss nmos_rvt l=21n nfin=32 asej=46.72e-15 adej=46.72e-15 psej=34.56e-7 pdej=34.56e-7
Rls2n3 s2nx3 lk2n3 {20k*res_scale}
Nls2n3 lk2n3 band3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs3p0 s3p s3px0 {1.97f*cap_scale}
Nsws3p0 s3px0 band0 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Rls3p0 s3px0 lk3p0 {160k*res_scale}
Nls3p0 lk3p0 band0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs3p1 s3p s3px1 {4.15f*cap_scale}
Nsws3p1 s3px1 band1 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7
Rls3p1 s3px1 lk3p1 {80k*res_scale}
Nls3p1 lk3p1 band1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs3p2 s3p s3px2 {8.72f*cap_scale}
Nsws3p2 s3px2 band2 vss vss nmos_rvt l=21n nfin=16 asej=23.36e-15 adej=23.36e-15 psej=17.28e-7 pdej=17.28e-7
Rls3p2 s3px2 lk3p2 {40k*res_scale}
Nls3p2 lk3p2 band2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs3p3 s3p s3px3 {17.75f*cap_scale}
Nsws3p3 s3px3 band3 vss vss nmos_rvt l=21n nfin=32 asej=46.72e-15 adej=46.72e-15 psej=34.56e-7 pdej=34.56e-7
Rls3p3 s3px3 lk3p3 {20k*res_scale}
Nls3p3 lk3p3 band3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs3n0 s3n s3nx0 {1.97f*cap_scale}
Nsws3n0 s3nx0 band0 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Rls3n0 s3nx0 lk3n0 {160k*res_scale}
Nls3n0 lk3n0 band0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs3n1 s3n s3nx1 {4.15f*cap_scale}
Nsws3n1 s3nx1 band1 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7
Rls3n1 s3nx1 lk3n1 {80k*res_scale}
Nls3n1 lk3n1 band1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs3n2 s3n s3nx2 {8.72f*cap_scale}
Nsws3n2 s3nx2 band2 vss vss nmos_rvt l=21n nfin=16 asej=23.36e-15 adej=23.36e-15 psej=17.28e-7 pdej=17.28e-7
Rls3n2 s3nx2 lk3n2 {40k*res_scale}
Nls3n2 lk3n2 band2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs3n3 s3n s3nx3 {17.75f*cap_scale}
Nsws3n3 s3nx3 band3 vss vss nmos_rvt l=21n nfin=32 asej=46.72e-15 adej=46.72e-15 psej=34.56e-7 pdej=34.56e-7
Rls3n3 s3nx3 lk3n3 {20k*res_scale}
Nls3n3 lk3n3 band3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs4p0 s4p s4px0 {1.97f*cap_scale}
Nsws4p0 s4px0 band0 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Rls4p0 s4px0 lk4p0 {160k*res_scale}
Nls4p0 lk4p0 band0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs4p1 s4p s4px1 {4.15f*cap_scale}
Nsws4p1 s4px1 band1 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7
Rls4p1 s4px1 lk4p1 {80k*res_scale}
Nls4p1 lk4p1 band1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs4p2 s4p s4px2 {8.72f*cap_scale}
Nsws4p2 s4px2 band2 vss vss nmos_rvt l=21n nfin=16 asej=23.36e-15 adej=23.36e-15 psej=17.28e-7 pdej=17.28e-7
Rls4p2 s4px2 lk4p2 {40k*res_scale}
Nls4p2 lk4p2 band2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs4p3 s4p s4px3 {17.75f*cap_scale}
Nsws4p3 s4px3 band3 vss vss nmos_rvt l=21n nfin=32 asej=46.72e-15 adej=46.72e-15 psej=34.56e-7 pdej=34.56e-7
Rls4p3 s4px3 lk4p3 {20k*res_scale}
Nls4p3 lk4p3 band3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs4n0 s4n s4nx0 {1.97f*cap_scale}
Nsws4n0 s4nx0 band0 vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Rls4n0 s4nx0 lk4n0 {160k*res_scale}
Nls4n0 lk4n0 band0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs4n1 s4n s4nx1 {4.15f*cap_scale}
Nsws4n1 s4nx1 band1 vss vss nmos_rvt l=21n nfin=8 asej=11.68e-15 adej=11.68e-15 psej=8.64e-7 pdej=8.64e-7
Rls4n1 s4nx1 lk4n1 {80k*res_scale}
Nls4n1 lk4n1 band1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs4n2 s4n s4nx2 {8.72f*cap_scale}
Nsws4n2 s4nx2 band2 vss vss nmos_rvt l=21n nfin=16 asej=23.36e-15 adej=23.36e-15 psej=17.28e-7 pdej=17.28e-7
Rls4n2 s4nx2 lk4n2 {40k*res_scale}
Nls4n2 lk4n2 band2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Cs4n3 s4n s4nx3 {17.75f*cap_scale}
Nsws4n3 s4nx3 band3 vss vss nmos_rvt l=21n nfin=32 asej=46.72e-15 adej=46.72e-15 psej=34.56e-7 pdej=34.56e-7
Rls4n3 s4nx3 lk4n3 {20k*res_scale}
Nls4n3 lk4n3 band3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7

* OUTPUT BUFFERS
* The first inverters are skewed high because the stages swing from vbot to vdd.
Npbp bp s4p vdd vdd pmos_slvt l=21n nfin=12 asej=17.52e-15 adej=17.52e-15 psej=12.96e-7 pdej=12.96e-7 $ sized with the stages so that s4 carries the same share of fixed load
Nnbp bp s4p vss vss nmos_rvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
Npbn bn s4n vdd vdd pmos_slvt l=21n nfin=12 asej=17.52e-15 adej=17.52e-15 psej=12.96e-7 pdej=12.96e-7
Nnbn bn s4n vss vss nmos_rvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7
* cross-coupled pair keeps bp and bn complementary
Npxp bp bn vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nnxp bp bn vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Npxn bn bp vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Nnxn bn bp vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
Npcp clkp bn vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nncp clkp bn vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Npcn clkn bp vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
Nncn clkn bp vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7

* WIRE LOADS
Cwvbot vbot vss {0.15f*wire_scale}
Cwnbf nbf vss {0.15f*wire_scale}
Cwrepsup repsup vss {0.15f*wire_scale}
Cwrep rep vss {0.15f*wire_scale}
Cwtfast tfast vss {0.15f*wire_scale}
Cwfast fast vss {0.15f*wire_scale}
Cwfastb fastb vss {0.15f*wire_scale}
Cwtslow tslow vss {0.15f*wire_scale}
Cwslow slow vss {0.15f*wire_scale}
Cwslowb slowb vss {0.15f*wire_scale}
Cwtailc tailc vss {0.15f*wire_scale}
Cwtailr tailr vss {0.15f*wire_scale}
Cwvref vref vss {0.15f*wire_scale}
Cwpref pref vss {0.15f*wire_scale}
Cwheld1 held1 vss {0.15f*wire_scale}
Cwheld2 held2 vss {0.15f*wire_scale}
Cwsense1 sense1 vss {0.15f*wire_scale}
Cwsense2 sense2 vss {0.15f*wire_scale}
Cwstack1a stack1a vss {0.15f*wire_scale}
Cwstack1b stack1b vss {0.15f*wire_scale}
Cwstack1c stack1c vss {0.15f*wire_scale}
Cwstack2a stack2a vss {0.15f*wire_scale}
Cwstack2b stack2b vss {0.15f*wire_scale}
Cwstack2c stack2c vss {0.15f*wire_scale}
Cwaid1x aid1x vss {0.15f*wire_scale}
Cwaid2x aid2x vss {0.15f*wire_scale}
Cwbp bp vss {0.15f*wire_scale}
Cwbn bn vss {0.15f*wire_scale}
Cwclkp clkp vss {0.15f*wire_scale}
Cwclkn clkn vss {0.15f*wire_scale}
Cws1p s1p vss {0.15f*wire_scale}
Cws1px0 s1px0 vss {0.15f*wire_scale}
Cws1px1 s1px1 vss {0.15f*wire_scale}
Cws1px2 s1px2 vss {0.15f*wire_scale}
Cws1px3 s1px3 vss {0.15f*wire_scale}
Cws1n s1n vss {0.15f*wire_scale}
Cws1nx0 s1nx0 vss {0.15f*wire_scale}
Cws1nx1 s1nx1 vss {0.15f*wire_scale}
Cws1nx2 s1nx2 vss {0.15f*wire_scale}
Cws1nx3 s1nx3 vss {0.15f*wire_scale}
Cws2p s2p vss {0.15f*wire_scale}
Cws2px0 s2px0 vss {0.15f*wire_scale}
Cws2px1 s2px1 vss {0.15f*wire_scale}
Cws2px2 s2px2 vss {0.15f*wire_scale}
Cws2px3 s2px3 vss {0.15f*wire_scale}
Cws2n s2n vss {0.15f*wire_scale}
Cws2nx0 s2nx0 vss {0.15f*wire_scale}
Cws2nx1 s2nx1 vss {0.15f*wire_scale}
Cws2nx2 s2nx2 vss {0.15f*wire_scale}
Cws2nx3 s2nx3 vss {0.15f*wire_scale}
Cws3p s3p vss {0.15f*wire_scale}
Cws3px0 s3px0 vss {0.15f*wire_scale}
Cws3px1 s3px1 vss {0.15f*wire_scale}
Cws3px2 s3px2 vss {0.15f*wire_scale}
Cws3px3 s3px3 vss {0.15f*wire_scale}
Cws3n s3n vss {0.15f*wire_scale}
Cws3nx0 s3nx0 vss {0.15f*wire_scale}
Cws3nx1 s3nx1 vss {0.15f*wire_scale}
Cws3nx2 s3nx2 vss {0.15f*wire_scale}
Cws3nx3 s3nx3 vss {0.15f*wire_scale}
Cws4p s4p vss {0.15f*wire_scale}
Cws4px0 s4px0 vss {0.15f*wire_scale}
Cws4px1 s4px1 vss {0.15f*wire_scale}
Cws4px2 s4px2 vss {0.15f*wire_scale}
Cws4px3 s4px3 vss {0.15f*wire_scale}
Cws4n s4n vss {0.15f*wire_scale}
Cws4nx0 s4nx0 vss {0.15f*wire_scale}
Cws4nx1 s4nx1 vss {0.15f*wire_scale}
Cws4nx2 s4nx2 vss {0.15f*wire_scale}
Cws4nx3 s4nx3 vss {0.15f*wire_scale}
Cwlk1p0 lk1p0 vss {0.15f*wire_scale}
Cwlk1p1 lk1p1 vss {0.15f*wire_scale}
Cwlk1p2 lk1p2 vss {0.15f*wire_scale}
Cwlk1p3 lk1p3 vss {0.15f*wire_scale}
Cwlk1n0 lk1n0 vss {0.15f*wire_scale}
Cwlk1n1 lk1n1 vss {0.15f*wire_scale}
Cwlk1n2 lk1n2 vss {0.15f*wire_scale}
Cwlk1n3 lk1n3 vss {0.15f*wire_scale}
Cwlk2p0 lk2p0 vss {0.15f*wire_scale}
Cwlk2p1 lk2p1 vss {0.15f*wire_scale}
Cwlk2p2 lk2p2 vss {0.15f*wire_scale}
Cwlk2p3 lk2p3 vss {0.15f*wire_scale}
Cwlk2n0 lk2n0 vss {0.15f*wire_scale}
Cwlk2n1 lk2n1 vss {0.15f*wire_scale}
Cwlk2n2 lk2n2 vss {0.15f*wire_scale}
Cwlk2n3 lk2n3 vss {0.15f*wire_scale}
Cwlk3p0 lk3p0 vss {0.15f*wire_scale}
Cwlk3p1 lk3p1 vss {0.15f*wire_scale}
Cwlk3p2 lk3p2 vss {0.15f*wire_scale}
Cwlk3p3 lk3p3 vss {0.15f*wire_scale}
Cwlk3n0 lk3n0 vss {0.15f*wire_scale}
Cwlk3n1 lk3n1 vss {0.15f*wire_scale}
Cwlk3n2 lk3n2 vss {0.15f*wire_scale}
Cwlk3n3 lk3n3 vss {0.15f*wire_scale}
Cwlk4p0 lk4p0 vss {0.15f*wire_scale}
Cwlk4p1 lk4p1 vss {0.15f*wire_scale}
Cwlk4p2 lk4p2 vss {0.15f*wire_scale}
Cwlk4p3 lk4p3 vss {0.15f*wire_scale}
Cwlk4n0 lk4n0 vss {0.15f*wire_scale}
Cwlk4n1 lk4n1 vss {0.15f*wire_scale}
Cwlk4n2 lk4n2 vss {0.15f*wire_scale}
Cwlk4n3 lk4n3 vss {0.15f*wire_scale}

.ends ring
