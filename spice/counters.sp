.subckt counters vdd vss pclk p0 p1 p2 p3 s mc fb

* STATE FLOP 0
* Positive-edge TSPC flops. The one-fin, 42 nm keepers hold x, y and the output while pclk
* stands still.
Npf0a f0xp nb0 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf0b f0x pclk f0xp vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf0a f0x nb0 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf0c f0y pclk vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf0b f0y f0x f0yn vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf0c f0yn pclk vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf0d c0 f0y vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf0d c0 pclk f0on vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf0e f0on f0y vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf0k f0y c0 vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npf0j f0x f0y vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npic0 c0b c0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnic0 c0b c0 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npk0 c0 c0b vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnk0 c0 c0b vss vss nmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* STATE FLOP 1
Npf1a f1xp nb1 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf1b f1x pclk f1xp vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf1a f1x nb1 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf1c f1y pclk vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf1b f1y f1x f1yn vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf1c f1yn pclk vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf1d c1 f1y vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf1d c1 pclk f1on vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf1e f1on f1y vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf1k f1y c1 vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npf1j f1x f1y vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npic1 c1b c1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnic1 c1b c1 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npk1 c1 c1b vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnk1 c1 c1b vss vss nmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* STATE FLOP 2
Npf2a f2xp nb2 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf2b f2x pclk f2xp vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf2a f2x nb2 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf2c f2y pclk vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf2b f2y f2x f2yn vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf2c f2yn pclk vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf2d c2 f2y vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf2d c2 pclk f2on vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf2e f2on f2y vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf2k f2y c2 vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npf2j f2x f2y vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npic2 c2b c2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnic2 c2b c2 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npk2 c2 c2b vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnk2 c2 c2b vss vss nmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* STATE FLOP 3
Npf3a f3xp nb3 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf3b f3x pclk f3xp vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf3a f3x nb3 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf3c f3y pclk vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf3b f3y f3x f3yn vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf3c f3yn pclk vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf3d c3 f3y vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf3d c3 pclk f3on vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnf3e f3on f3y vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npf3k f3y c3 vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npf3j f3x f3y vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npic3 c3b c3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnic3 c3b c3 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npk3 c3 c3b vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnk3 c3 c3b vss vss nmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* SWALLOW FLOP
* mc is high for the one pclk cycle after a load when s is high.
Npfsa fsxp swd vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npfsb fsx pclk fsxp vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnfsa fsx swd vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npfsc fsy pclk vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnfsb fsy fsx fsyn vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnfsc fsyn pclk vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npfsd mcr fsy vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnfsd mcr pclk fson vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnfse fson fsy vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npfsk fsy mcr vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npfsj fsx fsy vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* FEEDBACK FLOP
* fb rises on the pclk edge that loads p. The flop stores tc and not its inverse, because a
* TSPC output that stays high dips while y discharges, and tc is never high on two edges in a row.
Npffa ffxp tcb vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npffb ffx pclk ffxp vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnffa ffx tcb vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npffc ffy pclk vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnffb ffy ffx ffyn vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnffc ffyn pclk vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npffd fbr ffy vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnffd fbr pclk ffon vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnffe ffon ffy vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npffk ffy fbr vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npffj ffx ffy vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* TERMINAL COUNT
* tc is high in state 1 and also in the unused states 0 and 10 to 15, so the counters leave
* any power-up state within nine pclk cycles.
Npua low12s c1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npub low12 c2 low12s vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnua low12 c1 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnub low12 c2 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npiu high12 low12 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nniu high12 low12 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npta tcp c3 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nptb tcp low12 vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nptc tc c3b tcp vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nptd tc high12 tcp vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnta tc c3 tcn1 vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nntb tcn1 low12 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nntc tc c3b tcn2 vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nntd tcn2 high12 vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npitc tcb tc vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: four next-state gates and the feedback flop
Nnitc tcb tc vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* DECREMENT
Npz1a z01s c0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npz1b z01 c1 z01s vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnz1a z01 c0 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnz1b z01 c1 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npiz1 z01b z01 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nniz1 z01b z01 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npz2a z012s z01b vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npz2b z012 c2 z012s vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnz2a z012 z01b vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnz2b z012 c2 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npiz2 z012b z012 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nniz2 z012b z012 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npa1a d1p c1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npa1b d1p c0b vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npa1c d1 c1b d1p vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npa1d d1 c0 d1p vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nna1a d1 c1 d1n1 vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nna1b d1n1 c0b vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nna1c d1 c1b d1n2 vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nna1d d1n2 c0 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npa2a d2p c2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npa2b d2p z01 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npa2c d2 c2b d2p vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npa2d d2 z01b d2p vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nna2a d2 c2 d2n1 vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nna2b d2n1 z01 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nna2c d2 c2b d2n2 vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nna2d d2n2 z01b vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npa3a d3p c3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npa3b d3p z012 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npa3c d3 c3b d3p vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npa3d d3 z012b d3p vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nna3a d3 c3 d3n1 vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nna3b d3n1 z012 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nna3c d3 c3b d3n2 vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nna3d d3n2 z012b vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* NEXT STATE
* nb is the inverse of p at terminal count, else of the decremented state.
Npm0a nb0p tc vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npm0b nb0p p0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npm0c nb0 tcb nb0p vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npm0d nb0 c0b nb0p vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm0a nb0 tc nb0n1 vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm0b nb0n1 p0 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm0c nb0 tcb nb0n2 vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm0d nb0n2 c0b vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npm1a nb1p tc vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npm1b nb1p p1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npm1c nb1 tcb nb1p vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npm1d nb1 d1 nb1p vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm1a nb1 tc nb1n1 vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm1b nb1n1 p1 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm1c nb1 tcb nb1n2 vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm1d nb1n2 d1 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npm2a nb2p tc vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npm2b nb2p p2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npm2c nb2 tcb nb2p vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npm2d nb2 d2 nb2p vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm2a nb2 tc nb2n1 vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm2b nb2n1 p2 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm2c nb2 tcb nb2n2 vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm2d nb2n2 d2 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npm3a nb3p tc vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npm3b nb3p p3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npm3c nb3 tcb nb3p vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npm3d nb3 d3 nb3p vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm3a nb3 tc nb3n1 vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm3b nb3n1 p3 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm3c nb3 tcb nb3n2 vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnm3d nb3n2 d3 vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npwa swd tc vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npwb swd s vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnwa swd tc swds vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnwb swds s vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* OUTPUTS
Npimb mcb mcr vdd vdd pmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnimb mcb mcr vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npkm mcr mcb vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnkm mcr mcb vss vss nmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npimc mc mcb vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnimc mc mcb vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npifbb fbb fbr vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnifbb fbb fbr vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npkf fbr fbb vdd vdd pmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnkf fbr fbb vss vss nmos_rvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Npifb fb fbb vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: detector input stage and wire
Nnifb fb fbb vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07

* WIRE LOADS
Cwf0xp f0xp vss {0.15f*wire_scale}
Cwf0x f0x vss {0.15f*wire_scale}
Cwf0y f0y vss {0.15f*wire_scale}
Cwf0yn f0yn vss {0.15f*wire_scale}
Cwc0 c0 vss {0.15f*wire_scale}
Cwf0on f0on vss {0.15f*wire_scale}
Cwc0b c0b vss {0.15f*wire_scale}
Cwf1xp f1xp vss {0.15f*wire_scale}
Cwf1x f1x vss {0.15f*wire_scale}
Cwf1y f1y vss {0.15f*wire_scale}
Cwf1yn f1yn vss {0.15f*wire_scale}
Cwc1 c1 vss {0.15f*wire_scale}
Cwf1on f1on vss {0.15f*wire_scale}
Cwc1b c1b vss {0.15f*wire_scale}
Cwf2xp f2xp vss {0.15f*wire_scale}
Cwf2x f2x vss {0.15f*wire_scale}
Cwf2y f2y vss {0.15f*wire_scale}
Cwf2yn f2yn vss {0.15f*wire_scale}
Cwc2 c2 vss {0.15f*wire_scale}
Cwf2on f2on vss {0.15f*wire_scale}
Cwc2b c2b vss {0.15f*wire_scale}
Cwf3xp f3xp vss {0.15f*wire_scale}
Cwf3x f3x vss {0.15f*wire_scale}
Cwf3y f3y vss {0.15f*wire_scale}
Cwf3yn f3yn vss {0.15f*wire_scale}
Cwc3 c3 vss {0.15f*wire_scale}
Cwf3on f3on vss {0.15f*wire_scale}
Cwc3b c3b vss {0.15f*wire_scale}
Cwfsxp fsxp vss {0.15f*wire_scale}
Cwfsx fsx vss {0.15f*wire_scale}
Cwfsy fsy vss {0.15f*wire_scale}
Cwfsyn fsyn vss {0.15f*wire_scale}
Cwmcr mcr vss {0.15f*wire_scale}
Cwfson fson vss {0.15f*wire_scale}
Cwffxp ffxp vss {0.15f*wire_scale}
Cwffx ffx vss {0.15f*wire_scale}
Cwffy ffy vss {0.15f*wire_scale}
Cwffyn ffyn vss {0.15f*wire_scale}
Cwfbr fbr vss {0.15f*wire_scale}
Cwffon ffon vss {0.15f*wire_scale}
Cwlow12 low12 vss {0.15f*wire_scale}
Cwlow12s low12s vss {0.15f*wire_scale}
Cwhigh12 high12 vss {0.15f*wire_scale}
Cwtc tc vss {0.15f*wire_scale}
Cwtcp tcp vss {0.15f*wire_scale}
Cwtcn1 tcn1 vss {0.15f*wire_scale}
Cwtcn2 tcn2 vss {0.15f*wire_scale}
Cwtcb tcb vss {0.15f*wire_scale}
Cwz01 z01 vss {0.15f*wire_scale}
Cwz01s z01s vss {0.15f*wire_scale}
Cwz01b z01b vss {0.15f*wire_scale}
Cwz012 z012 vss {0.15f*wire_scale}
Cwz012s z012s vss {0.15f*wire_scale}
Cwz012b z012b vss {0.15f*wire_scale}
Cwd1 d1 vss {0.15f*wire_scale}
Cwd1p d1p vss {0.15f*wire_scale}
Cwd1n1 d1n1 vss {0.15f*wire_scale}
Cwd1n2 d1n2 vss {0.15f*wire_scale}
Cwd2 d2 vss {0.15f*wire_scale}
Cwd2p d2p vss {0.15f*wire_scale}
Cwd2n1 d2n1 vss {0.15f*wire_scale}
Cwd2n2 d2n2 vss {0.15f*wire_scale}
Cwd3 d3 vss {0.15f*wire_scale}
Cwd3p d3p vss {0.15f*wire_scale}
Cwd3n1 d3n1 vss {0.15f*wire_scale}
Cwd3n2 d3n2 vss {0.15f*wire_scale}
Cwnb0 nb0 vss {0.15f*wire_scale}
Cwnb0p nb0p vss {0.15f*wire_scale}
Cwnb0n1 nb0n1 vss {0.15f*wire_scale}
Cwnb0n2 nb0n2 vss {0.15f*wire_scale}
Cwnb1 nb1 vss {0.15f*wire_scale}
Cwnb1p nb1p vss {0.15f*wire_scale}
Cwnb1n1 nb1n1 vss {0.15f*wire_scale}
Cwnb1n2 nb1n2 vss {0.15f*wire_scale}
Cwnb2 nb2 vss {0.15f*wire_scale}
Cwnb2p nb2p vss {0.15f*wire_scale}
Cwnb2n1 nb2n1 vss {0.15f*wire_scale}
Cwnb2n2 nb2n2 vss {0.15f*wire_scale}
Cwnb3 nb3 vss {0.15f*wire_scale}
Cwnb3p nb3p vss {0.15f*wire_scale}
Cwnb3n1 nb3n1 vss {0.15f*wire_scale}
Cwnb3n2 nb3n2 vss {0.15f*wire_scale}
Cwswd swd vss {0.15f*wire_scale}
Cwswds swds vss {0.15f*wire_scale}
Cwmcb mcb vss {0.15f*wire_scale}
Cwmc mc vss {0.15f*wire_scale}
Cwfbb fbb vss {0.15f*wire_scale}
Cwfb fb vss {0.15f*wire_scale}

.ends counters
