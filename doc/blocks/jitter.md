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

The ring runs free in the loop's band. Its transients start from an operating point with the first stage held (`s1n` high, `s1p` low), so every stage is latched and the bias nodes are at their DC values, and they are released at the first time step. This bench's shunt is ten times smaller than that of the model bench's ring decks, and the ring runs 2 to 3% fast at the loop's vctrl. vctrl is therefore trimmed by secant steps from two free runs (at the loop's vctrl and 30 mV below) until the ring runs within 0.5% of 4.0 GHz. Every later run is at the trimmed vctrl, and the pump runs at the loop's.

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

We checked the counts against a run with 56 kicks and 32 points (work-tree run `jitter-dev/tt3`, tt, schematic):

| Kicks, points | rj (ps) | Against 56 kicks and 32 points |
|---|---|---|
| 56, 32 | 4.462 | |
| 40, 32 | 4.462 | 0.000 |
| 32, 32 | 4.459 | -0.002 |
| 32, 16 | 4.484 | +0.022 |
| 24, 16 | 4.445 | -0.048 (from run `jitter-dev/tt2`) |
| 40, 8 | 4.400 | -0.093 (from run `jitter-dev/tt2`) |

Kicks cost run time (each is eight periods of a transient) and pinned points hardly any, so we kept 32 kicks and 32 points. A noise grid of five points a decade instead of ten moved rj by 0.002 ps, but the noise runs take a fraction of a second, so the grid stays at ten.

RUN_TIME_TABLE

## Results

<!-- jitter results: begin -->
<!-- jitter results: end -->

## Limits of the estimate

- Device noise is taken at 32 pinned points of the cycle, and the tail's at the cycle-mean point.
- One node is kicked, and its sensitivity and noise stand for all eight by symmetry.
- The gate counts of the detector and divider are the plan's figures, not counted in the netlists.
- The pump's on-time is taken at the pump bench's bias and at the loop's vctrl on nominal devices. Mismatch, which makes the in-phase pulse of some seeds much longer, is not part of it.
- The loop's Kvco comes from the model bench's ring decks, whose 1 GOhm shunt reads the ring a few percent slow. The ring's own slope between the two free runs is printed with the estimate.
- The dead-zone wander is deterministic. It is added to the random figure as the plan does.

The design options that close the gap, and their power, are in the engineering note "Jitter budget: meeting 5 ps".
