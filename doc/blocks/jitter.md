# Random-jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter of the PLL is an estimate. `benches/jitter.py` builds it at 4.0 GHz (N = 16) from sensitivities and device noise simulated on the schematic, shapes each source by the linear loop and integrates the output phase noise from 10 kHz to 125 MHz. The reference is taken as clean, so its own phase noise is not part of the figure. The model bench calls the estimate from `jitter_figures()` with the loop that it characterised at the corner (pump current, oscillator gain, band and vctrl for 4.0 GHz, dead zone, filter values) and prints `rj_ps`, which the row random_jitter holds to 5 ps rms.

## Sources

| Source | Simulated | Path to the output phase |
|---|---|---|
| ring stages | impulse sensitivity of the first stage node, and `.noise` at 32 points of its cycle | free-running ring, high-passed by 1/(1+G) |
| ring tail | `.noise` of the ring's non-stage devices into the starving node (vbot), and the frequency per current of that node | as the ring stages |
| bias | `.noise` of the bias block into vbot, and into vctrl through the pump | ring path, and pump path |
| pump | `.noise` at vctrl with the pump tri-stated and with both branches on, weighted by the on-time measured at zero phase error | Z(s) · 2πKvco/s, low-passed by 1/(1+G) |
| resistor | 4kTR of the filter resistor at the corner's temperature | filter divider to vctrl, then as the pump |
| detector, divider | edge noise of one kit inverter (2 fins rvt, fanout of one), 10 and 6 gates | phase at the detector input, N²·G/(1+G) |
| dead zone | dead zone W of the model's pump table | W/√12, added to the total |

## Method

We work with the one-sided phase noise S_phi (rad²/Hz), which is twice the single-sideband L. The rms jitter of a source is the square root of the integral of its S_phi over the band, divided by 2π·4.0 GHz. Between grid points the integral is taken exactly for a power law.

The ring runs free in the loop's band. Its transients start from an operating point with the first stage held (`s1n` high, `s1p` low), so every stage is latched and the bias nodes are at their DC values, and they are released at the first time step. This bench's shunt is ten times smaller than that of the model bench's ring decks, and the ring runs about 2% fast at the loop's vctrl. vctrl is therefore trimmed by secant steps from two free runs (at the loop's vctrl and 30 mV below) until the ring runs within 0.5% of 4.0 GHz. Every later run is at the trimmed vctrl, and the pump runs at the loop's.

32 charge kicks of 50 aC are placed at golden-ratio fractions of the ring's period, eight periods apart, into the first stage node (s1n), shared between two transients that run side by side. Each kick's phase step is fitted over the settled output edges before and after it, which gives the sensitivity in rad/C against the node's phase. The kicks must leave no gap wider than 60 degrees.

The stage nodes and vbot are then pinned to their values in the last cycle of the free run at 32 points of that cycle. At each point, `.noise` gives the short-circuit noise current of every device into s1n. White noise (the total less flicker, at the carrier) is weighted by the square of the sensitivity and averaged over the cycle. Flicker of each device is weighted by the cycle mean of the sensitivity times its noise amplitude. The sum is multiplied by the eight stage nodes and divided by (2πf)².

Hajimiri's normalised sensitivity Γ is the rad/C figure times q_max = C_node · Vswing, with C_node from an AC run at the node. The phase noise does not depend on q_max, but Γ is reported as a check.

Devices that feed vbot are measured at the cycle-mean point with vbot as the sense. A third free run with 2 µA drawn from vbot gives the frequency per current K, so S_phi = (K·i_n)²/f². Kvco over the pinned transconductance from vctrl to vbot gives a second value of K, and the two are printed together.

The pump's on-time is measured in the estimate's own run folder with the pump bench's phase run at zero error on the nominal devices (`pump.phase_run` and `pump.inphase_pulse`). The in-phase charge at the pump bench's 40 µA, over the loop's pump current, is the time a reference cycle that the pump's noise is that of both branches on.

The edge noise of a gate is (S_i/2)·t_d/I² for each edge, from the drain noise S_i and current I of the device that drives that edge with the output held at mid swing, and the delay t_d of that edge. The rising and falling variances are averaged. Sampled once a reference cycle, it is white with a one-sided density of 2σ²/f_ref in time.

ngspice's `.noise` densities are one-sided. A 10 MΩ band-plate leak reads 1.3e-27 A²/Hz at s1n, against 1.6e-27 A²/Hz for 4kT/R, the rest being lost in the plate's capacitive division. A two-sided density could read at most 0.8e-27 A²/Hz. The per-device densities must add up to the total within 2%.

## Runs

Every deck with the ring, the bias block or the pump has a 10 GOhm shunt on every node (70 pA at the supply). Newton starts from the same deck's operating point with a 1 GOhm shunt, solved first in a deck of its own, because at -40 C it fails from its own start in some decks (see the engineering note "Jitter estimate: operating points at -40 C"). Each deck runs once, and a failed deck stops the estimate. signoff voids a run on any ngspice error, so a retry could only hide one.

The decks run two at a time, one thread each, and share no files. The results are gathered in a fixed order, so they do not depend on which deck ends first. The transients take at most 200 steps a carrier cycle.

We checked the counts against a run with 56 kicks and 32 points (work-tree run `jitter-dev/tt3`, tt, schematic, on the ring before its core was doubled):

| Kicks, points | rj (ps) | Against 56 kicks and 32 points |
|---|---|---|
| 56, 32 | 4.462 | |
| 40, 32 | 4.462 | 0.000 |
| 32, 32 | 4.459 | -0.002 |
| 32, 16 | 4.484 | +0.022 |
| 24, 16 | 4.445 | -0.048 (from run `jitter-dev/tt2`) |
| 40, 8 | 4.400 | -0.093 (from run `jitter-dev/tt2`) |

Kicks cost run time (each is eight periods of a transient) and pinned points hardly any, so we kept 32 kicks and 32 points. A noise grid of five points a decade instead of ten moved rj by 0.002 ps, but the noise runs take a fraction of a second, so the grid stays at ten.

Wall time of the estimate, from the first of its decks to its result, on the shared machine:

| Corner | Before | After |
|---|---|---|
| tt | 211 s, model bench run `base-model` on 99fb90a | 105 s, `jitter-tt` |
| ss | not timed | 100 s, `jitter-ss` |
| ss, -40 C | 200 s, the earlier estimate alone on the loop of `jitter-cold-pre` (`jitter-dev/old-cold`) | 107 s, `jitter-cold` |
| ff | 208 s, the earlier estimate alone on the ring before its core was doubled (`jitter-dev/old-ff`) | 128 s, `jitter-ff-alone` |

The two kicked transients set the time, at about 55 s each side by side. The "after" runs are on commit 42a37b4.

## Results

<!-- jitter results: begin -->
<!-- generated by tools/jitter_table.py from the runs `jitter-tt`, `jitter-ss`, `jitter-cold`, `jitter-ff-alone` of commit 42a37b4; do not edit -->

Estimates from the schematic (transistor blocks) through the budget, runs of commit 42a37b4. The reference is taken as clean.

| Corner | rj (ps) | ring stages | ring tail | resistor | bias | pump | detector | divider | dead zone | Crossover (MHz) | Band | vctrl (V) | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.09 | 2.21 | 2.02 | 0.78 | 0.08 | 0.06 | 0.08 | 0.06 | 0.00 | 9.13 | 3 | 0.3296 | `jitter-tt` |
| ss | 3.58 | 2.71 | 2.21 | 0.76 | 0.07 | 0.10 | 0.13 | 0.10 | 0.00 | 7.53 | 1 | 0.2938 | `jitter-ss` |
| ss, -40 C | 3.96 | 2.83 | 2.60 | 0.90 | 0.19 | 0.24 | 0.09 | 0.07 | 0.00 | 7.40 | 1 | 0.3203 | `jitter-cold` |
| ff | 2.91 | 1.93 | 1.83 | 0.81 | 0.07 | 0.02 | 0.06 | 0.04 | 0.87 | 10.89 | 6 | 0.3312 | `jitter-ff-alone` |

Sources at tt:

| Source | rms jitter (ps) | Share of variance |
|---|---|---|
| ring stages | 2.21 | 50.8% |
| ring tail | 2.02 | 42.6% |
| resistor | 0.78 | 6.3% |
| detector | 0.08 | <0.1% |
| bias | 0.08 | <0.1% |
| divider | 0.06 | <0.1% |
| pump | 0.06 | <0.1% |
| dead zone | 0.00 | <0.1% |
| total | 3.09 | |

Figures at tt:

| Figure | Value |
|---|---|
| ring frequency at the loop's vctrl | 4.0901 GHz at 0.3466 V |
| ring frequency at the trimmed vctrl | 4.0001 GHz at 0.3296 V |
| ring gain between the first two free runs | 5.308 GHz/V, against the loop's 4.849 GHz/V |
| widest kick gap | 21 degrees |
| C_node, Vswing of s1n | 18.88 fF, 0.428 V |
| Γ_rms, Γ_dc | 0.363, -0.191 |
| free-running L at 1 MHz | -77.2 dBc/Hz |
| frequency per current of the starving node | 7.66 MHz/µA measured, 6.99 MHz/µA from Kvco and the pinned transconductance |
| pump on-time at zero error | 0.871 ps, duty 2.18e-04 |
| kit inverter edge noise | 66 fs rms |
| loop | Icp 38.18 µA, Kvco 4.849 GHz/V, C1 21.30 pF, dead zone 0.00 ps |

<!-- jitter results: end -->

Every deck of these runs converged at its first attempt, and signoff judged the row at tt, ss and ss with -40 C (met at all three). At ff the model bench stopped in its own ring characterisation before the estimate (band 7 had no complete run with any of its options), so the ff row is the estimate's own command (`python3 benches/jitter.py` with the run's header and netlist). It measures the band, vctrl and Kvco on the ring and takes the pump current, filter, dead zone (3 ps, 0.87 ps of wander) and sampling delay from the plan, so it is not the figure that the row random_jitter reads at ff.

The worst figure is 3.96 ps at ss and -40 C, where the loop's crossover is lowest (7.40 MHz) and the pump current is 23.9 µA. On the ring before its core was doubled the same crossing read 5.14 ps (run `jitter-cold-pre2` on b366def, with stages at 3.91 ps and the tail at 3.25 ps), so the doubled core is what brought it under 5 ps.

## Where current would pay

At ss and -40 C the ring tail splits into the ring's own mirrors and pair (`Nsink`, `Nfloor`, `Npref`, `Npret`, the tails and `Rdeg`, 1.99 ps together), the vref divider `Rref1` and `Rref2` (1.57 ps) and `Rfilt` (0.60 ps). The stages give 2.83 ps and the filter resistor 0.90 ps. Thermal noise power falls as 1/k when a group's current grows by k at the same overdrive:

| Change | Added power at tt | rj at ss and -40 C (ps) |
|---|---|---|
| none | | 3.96 |
| vref divider at 4 times its 31 µA | about 65 µW | 3.72 |
| ring core doubled again (stages and mirrors) | about 0.18 mW | 3.11 |
| both | about 0.25 mW | 2.80 |

These are scaled from the spectra of run `jitter-cold`, not simulated. The PLL spends 0.79 mW of the 14 mW that the specification allows, so either change fits. The vref divider is the cheaper step per picosecond, and the filter resistor of the loop (0.90 ps) does not fall with ring current at all.

## Limits of the estimate

- Device noise is taken at 32 pinned points of the cycle, and the tail's at the cycle-mean point.
- One node is kicked, and its sensitivity and noise stand for all eight by symmetry.
- The gate counts of the detector and divider are the plan's figures, not counted in the netlists.
- The pump's on-time is taken at the pump bench's bias and at the loop's vctrl on nominal devices. Mismatch, which makes the in-phase pulse of some seeds much longer, is not part of it.
- The loop's Kvco comes from the model bench's ring decks, whose 1 GOhm shunt reads the ring a few percent slow. The ring's own slope between the two free runs is printed with the estimate.
- The dead-zone wander is deterministic. It is added to the random figure as the plan does.

The design options that close the gap, and their power, are in the engineering note "Jitter budget: meeting 5 ps".
