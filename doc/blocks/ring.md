# Ring oscillator

## Design

The ring (`spice/ring.sp`) has four pseudo-differential stages. Each stage is two slvt inverters (24-fin PMOS, 18-fin NMOS) and a cross-coupled slvt pair of 6 fins that holds the two outputs complementary. The inputs of stages 2 to 4 are crossed and those of stage 1 are not, so the ring has one differential inversion and oscillates differentially. Every stage device uses l = 42n, since flicker noise sets the ring's phase noise and the stages are fast enough at that length.

The NMOS sources of all stages share the node vbot, which is the starving point. The mirror gates sit on nbf, which is the gate voltage of the ring's 2-fin rvt diode behind a 4 MOhm and 2 pF low-pass (20 kHz), so the bias block's noise is removed above the loop bandwidth. A 12-fin slvt floor device on nbf sinks about 160 uA at tt (130 uA at ss, 210 uA at ff), which changes little with temperature (engineering note "Ring range at the temperature ends"). A differential pair of 192-fin slvt devices compares vctrl with vref (a 31 uA divider at 0.325 V for vdd = 0.7 V) and steers two rvt tails of about 90 uA that are joined by 580 Ohm of degeneration. A 48-fin sink returns both tails into vbot and an lvt PMOS mirror hands the reference side back, so the ring draws the floor plus the vctrl side of the tails, and higher vctrl gives higher frequency (engineering note "Ring gain at the 4.0 GHz band").

Each of the eight stage outputs carries a bank of 1.97, 4.15, 8.72 and 17.75 fF (scaled by `cap_scale`). The two smallest capacitors are 0.90 and 0.95 of binary and the largest 1.02, which raises the two smallest overlaps at ss, of codes 0 and 1 and of codes 1 and 2, and keeps the total of code 15 (engineering note "Ring band overlap at ss"). Each capacitor is switched at its bottom plate by an rvt NMOS of 4, 8, 16 or 32 fins with its gate on the band bit (engineering note "Ring band bank switch and floating plates"). An off plate is held at vdd through 160, 80, 40 or 20 kOhm and a 1-fin rvt PMOS gated by the same bit. Its swing then stays above ground, the off switch never conducts, and the plate settles within about 1 ns at ss after a start or a band change. The PMOS is off with the switch on, so an on plate draws nothing from vdd (engineering note "Ring creep after a start or a band change"). Code 0 switches nothing in and is the fastest band.

The stage-4 outputs drive two skewed inverters (12-fin PMOS, 6-fin NMOS), a small cross-coupled pair and a final inverter of 4 fins on each side, giving full-swing clkp and clkn (engineering note "Ring output buffer and the starved swing").

The core was doubled from its first size so that the 0.15 fF wire loads set a smaller share of the period (engineering note "Ring top frequency with doubled wire loads"). The ring now draws about twice the current.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V nominal |
| vctrl | input | control voltage, window 0.20 to 0.45 V |
| ibias | input | 10 uA sourced by the bias block into the diode Nbias |
| band0..band3 | input | full-swing band code, high switches a capacitor in |
| clkp, clkn | output | complementary full-swing clock |

## Start-up

The common mode of the four stages is a latch, so the ring can also rest with stages 1 and 3 high and stages 2 and 4 low, or the reverse. In that state no stage has gain and a small offset decays. The start-up aid takes the ring out of either state by itself (engineering note "Ring start from its latch states").

- A four-high stack of 1-fin rvt NMOS on s1p, s1n, s3p and s3n pulls sense1 down against 200 kOhm in latch state 1. A stack on s2p, s2n, s4p and s4n does the same for sense2 in latch state 2.
- A minimum inverter on each of sense1 and sense2 drives the aid gate held1 or held2 to the rail.
- The aid of stage 1 is a 12-fin slvt NMOS stack from s1p to vss, gated by held1 and s1n. The aid of stage 2 is the same on s2p, gated by held2 and s2n. Dummies give s1n and s2n the same load.

While the ring runs, stage 3 lags stage 1 by a quarter period, so one output of the later stage is low whenever the earlier stage crosses, and the stacks barely conduct. The aid pulls only in the direction of the stage's own cross-coupled pair, so it cannot stop a running ring.

## Bias start-up

The bias filter would take tens of microseconds to settle from a supply ramp, so two RC timers that rise from zero with the supply bring nbf up. Until `fast` falls (25 ns at tt) a 160-fin replica of the diode at 5 uA a fin holds ibias through a transmission gate and charges the filter capacitor through a bypass from ibias to nbf. Until `slow` falls (150 ns at tt) the bypass stays closed with the replica off, so the diode alone trims nbf. The bypass then opens and the filter alone feeds nbf. A run that starts from an operating point starts with both timers settled. The sequence, the leakage into nbf and the settling times are in the engineering note "Ring bias filter".

## Bench

`benches/ring.sp` feeds the ring from the bias block, drives vctrl through 1 kOhm with 0.78 pF (`cap_scale`) to ground and the band bits through 2-fin inverters. Each output carries 4 fF and a 4-fin inverter whose output has its own 0.15 fF wire load (`wire_scale`). Trap integration takes 3 ps steps in codes 0 to 7 and 5 ps in codes 8 to 15, which is about 50 steps a period at the fastest point of each half (7.5 and 4.3 GHz at ff). The deck runs these cases:

- Tuning: every code at both ends of the window, 3 ns for codes 0 to 7 and 4.5 ns for codes 8 to 15, each from latch state 1 with 1 mV between the sides (engineering note "Ring tuning runs at ss and -40 C").
- Start: both latch states in codes 0 and 15 with 1 mV between the sides (8 ns), and a 2 ns supply ramp from zero in codes 0 and 15 with each n side 1 mV above its p side (10 ns).
- Drift: codes 0, 7 and 15 at vmid for 60 ns from the balanced operating point, band plates included, with a 2.5 fC kick on s1p and a 5 ps step.

Each case solves its operating point with 1 GOhm from every node to ground, which Newton needs at ff and at -40 C, and then starts its run from that point with 10 TOhm. The shunt would otherwise hold nbf 4 to 6 mV low behind its 4 MOhm filter resistor and read the ring 1 to 3% slow (engineering note "Ring bench without the shunt on nbf"). The detector stacks and aid taps, which sit on leakage alone, keep 1 GOhm of their own. The post script fails a powered run whose nbf does not rise by at least 1 mV from the shunted solve.

`benches/ring_tuning.py` takes each frequency from clkp's rising crossings of vdd/2 and prints these figures:

| Figure | Meaning | Row |
|---|---|---|
| `fmin_ghz` | lowest frequency over every band and the window, after 1 ns, periods within 5% | range_low, range_low_temp |
| `fmax_ghz` | highest frequency over every band and the window | range_high, range_high_temp |
| `overlap_pct` | smallest of 100·(f_hi(k+1) − f_lo(k))/f_lo(k) over codes adjacent in frequency | band_overlap, band_overlap_temp |
| `start_ns` | slowest start over the six start cases, 1000 if one never starts | ring_start |
| `drift_pct` | largest change of the mean frequency from 5–10 ns to 50–60 ns over the three drift cases, as a magnitude | ring_drift |
| `aid_run_mv` | highest aid gate voltage over the tuning runs after 1 ns | |

A start is the first rising edge from which the clock runs steadily to the end of the run, counted from the release of the latch or the end of the ramp. The post script also prints each drift with its sign. The gain at the band that holds 4.0 GHz is no longer a bench figure, since no row uses it. The model bench measures the gain it needs at five points in every band.

## Temperature rows

The project's temperature rows run only where they bind. Each corner was run at both ends of the temperature range, and ff also at 0.665 V and 125 C, which is the specification's hot crossing (runs below).

| Row | Binds at | Next worst | Run in CI |
|---|---|---|---|
| range_low_temp | ff, 125 C: 2.457 GHz | ff, 0.665 V and 125 C: 2.351 GHz (shunted) | ff at 125 C |
| range_high_temp | ss, 125 C (the corner): 5.252 GHz | ss, -40 C: 5.357 GHz | the ss corner's own run |
| band_overlap_temp | ss, 125 C (the corner): 2.98% | tt, 125 C: 7.54% | the ss corner's own run |

Band 15 at 0.20 V runs fastest hot at ff, and the lower supply of the hot crossing slows it. The overlap shrinks where the stages come closest to their unstarved speed, which is hot at ss. With the shunt, band 0 at 0.45 V was slowest at ss and -40 C (5.155 against 5.192 GHz), and CI ran ss at -40 C as well. Without the shunt the ss corner itself is slowest (5.252 against 5.357 GHz), so CI runs tt, ss, ff and ff at 125 C, four runs in place of nine.

## Results

All figures are from the schematic, bench `ring` run on the work tree of commit 0a54979 by `signoff sim signoff/pll.toml ring --corner C` (run folders `rs-ring-tt`, `rs-ring-ss` and `rs-ring-ff`, each with the temperature variants of the rows). The ff corner at 0.665 V and 125 C was not rerun without the shunt, and its column is from the shunted runs `ring-d2-*` of commit 995e135.

| Figure | Unit | Limit | tt | tt, -40 C | tt, 125 C | ss | ss, -40 C | ff | ff, 125 C | ff, 0.665 V, 125 C (shunted) |
|---|---|---|---|---|---|---|---|---|---|---|
| fmin_ghz | GHz | at most 2.5 | 1.568 | 1.507 | 1.661 | 1.148 | 1.075 | 2.211 | 2.457 | 2.351 |
| fmax_ghz | GHz | at least 4.75 | 6.444 | 6.410 | 6.356 | 5.252 | 5.357 | 7.662 | 7.586 | 7.225 |
| overlap_pct | % | at least 3 | 13.4 | 16.5 | 7.54 | 2.98 | 8.97 | 21.5 | 11.1 | 10.1 |
| start_ns | ns | at most 5 | 1.49 | 1.47 | 1.46 | 2.83 | 2.90 | 0.66 | 0.64 | 0.88 |
| drift_pct | % | at most 0.02 | 0.0009 | 0.0010 | 0.0014 | 0.0011 | 0.0014 | 0.0071 | 0.0013 | 0.0034 |
| aid_run_mv | mV | | 14.6 | 13.6 | 39.1 | 15.3 | 13.7 | 42.5 | 139 | 19.9 |

The ss corner is at 125 C and the ff corner at -40 C, so those columns stand for both. Without the shunt the ring reads 1.8 to 4.8% faster than with it. The overlap at ss (2.98%, codes 0 and 1, then codes 1 and 2 with 3.07%) missed its 3% limit with the bank of 2.07, 4.36, 8.72 and 17.44 fF that these runs used, and fmin at ff and 125 C kept 1.7% of margin. With the shunt the same points had read 3.67% and 2.413 GHz. The bank now in the cell reads 3.63% at ss (codes 1 and 2, work-tree run `b1/ring-ss`, schematic) and 2.457 GHz at ff and 125 C (`b1/ring-ff125`), and its figures at every corner and at both wire loads are in the table of doubled wire loads. The drift stays below half of its limit everywhere, and at that level it is mostly the scatter of the 5 ps step (0.0071% at ff, where a 3 ps step read -0.0001%). The slowest start is the supply ramp, which waits for the bias precharge. The aid gate rises at ff and 125 C in short pulses near the crossings of the runs at vctrl = 0.20 V. It then pulls the way the cross-coupled pair pulls, and the periods stay within the 5% check.

With every wire load doubled (`--at wire_scale=2`, run `ring-d2-ssw2`, with the shunt) the ss corner read fmax 4.938 GHz (4.0% above the limit), fmin 1.123 GHz, overlap 4.53%, start 3.02 ns and drift 0.0015%. The other corners have not been run with doubled wires.

The old bench (every step 1 ps, five points in codes 0 to 7, no drift cases) took 549 s of CPU at tt on the same machine, on the ring of 99fb90a (scratch run `ring-before-tt`). In CI it took 9 to 15 minutes a run, nine runs in all.

A coarser step changes the figures by little. The same deck at ss with every step at 1 ps (scratch run `ring-scratch/fine-ss`, on the ring before the leak nodes got their wire loads) read fmax 5.208 GHz, fmin 1.1263 GHz, overlap 3.646%, start 3.034 ns and drift 0.0002%, against 5.202 GHz, 1.1261 GHz, 3.642%, 3.035 ns and 0.0006% with the bench's steps (run `ring-d1-ss`), and took 800 s of CPU against 215 s.

The band that holds 4.0 GHz nearest vmid, and its gain from the two neighbouring points of five across the window (scratch runs, 2.5 ps step):

| Corner | Band | vctrl at 4.0 GHz | Gain |
|---|---|---|---|
| tt | 3 | 0.345 V | 5.13 GHz/V |
| ss | 1 | 0.300 V | 3.57 GHz/V |
| ff | 6 | 0.345 V | 6.64 GHz/V |

Against the first core (3.22, 5.07 and 5.95 GHz/V at ss, tt and ff) the gain rose by 1.2% at tt and by about 11% at ss and ff, because the 4.0 GHz point moved to other parts of the bands' curves.

## Open points

- The gain at the 4.0 GHz band spreads from 3.57 GHz/V at ss to 6.64 GHz/V at ff, around the 4 GHz/V that the filter was sized for.
- Only the schematic has been simulated. Wire loads are the 0.15 fF estimate on every local net, and only ss has been run with them doubled.
- The power, loop, model and jitter benches have not been rerun on this ring here, except as listed in the engineering note "Ring creep after a start or a band change".
