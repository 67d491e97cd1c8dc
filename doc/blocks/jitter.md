# Random-jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter of the PLL is an estimate. `benches/jitter.py` builds it at 4.0 GHz (N = 16) from sensitivities and device noise simulated on the schematic, shapes each source by the linear loop and integrates the output phase noise from 10 kHz to 125 MHz. The reference is taken as clean. The model bench calls the estimate with the loop that it measured at the corner (pump current, oscillator gain, band and vctrl for 4.0 GHz, dead zone, filter values) and prints `rj_ps`, which the specification holds to 5 ps rms.

## Sources

| Source | Simulated | Path to the output phase |
|---|---|---|
| ring stages | impulse sensitivity of the first stage node, and `.noise` at 16 points of its cycle | free-running ring, high-passed by 1/(1+G) |
| ring tail | `.noise` of the ring's non-stage devices into the starving node (vbot), and the frequency per current of that node | as the ring stages |
| bias | `.noise` of the bias block into vbot, and into vctrl through the pump while it is on | ring path, and pump path |
| pump | `.noise` at vctrl with the pump tri-stated and with both branches on, weighted by a 2 ps on-time each reference cycle | Z(s) · 2πKvco/s, low-passed by 1/(1+G) |
| resistor | 4kTR of the filter resistor at the corner's temperature | filter divider to vctrl, then as the pump |
| detector, divider | edge noise of one kit inverter (2 fins rvt, fanout of one), 10 and 6 gates | phase at the detector input, N²·G/(1+G) |
| dead zone | dead zone W measured by the pump bench | W/√12, added to the total |

## Method

We work with the one-sided phase noise S_phi (rad²/Hz), which is twice the single-sideband L. The rms jitter of a source is the square root of the integral of its S_phi over the band, divided by 2π·4.0 GHz. Between grid points the integral is taken exactly for a power law.

The ring runs free at the loop's band and vctrl, from its operating point with the stage nodes released. After eight periods its frequency is measured, and 40 charge kicks of 50 aC are placed at golden-ratio fractions of that period, eight periods apart, into the first stage node (s1n). Each kick's phase step is fitted over the settled output edges before and after it, which gives the sensitivity in rad/C against the node's phase. The kicks must leave no gap wider than 60 degrees.

The stage nodes and vbot are then pinned to their transient values at 16 points of one cycle. At each point, `.noise` gives the short-circuit noise current of every device into s1n. White noise (the total less flicker, at the carrier) is weighted by the square of the sensitivity and averaged over the cycle. Flicker of each device is weighted by the cycle mean of the sensitivity times its noise amplitude. The sum is multiplied by the eight stage nodes and divided by (2πf)².

Hajimiri's normalised sensitivity Γ is the rad/C figure times q_max = C_node · Vswing, with C_node from an AC run at the node. The phase noise does not depend on q_max, but Γ is reported as a check.

Devices that feed vbot are measured at the cycle-mean point with vbot as the sense. A second free run with 2 µA drawn from vbot gives the frequency per current, so S_phi = (K·i_n)²/f². Kvco over the pinned transconductance from vctrl to vbot gives a second value of K, and the two are printed together.

ngspice's `.noise` densities are one-sided. A 10 MΩ band-plate leak reads 1.3e-27 A²/Hz at s1n, against 1.6e-27 A²/Hz for 4kT/R, the rest being lost in the plate's capacitive division. A two-sided density could read at most 0.8e-27 A²/Hz. The per-device densities must add up to the total within 2%.

## Results at tt

All figures are from the schematic (transistor blocks) through this budget, run folder `jitter/tt1` (bench `model`, `signoff sim` at tt). The loop is band 3 at vctrl = 0.3446 V, Kvco = 4.51 GHz/V, Icp = 36.4 µA and the filter of the plan, with a crossover of 8.15 MHz. The pump bench measured no dead zone in this run.

| Source | rms jitter (ps) | Share of variance | Free-running L at 1 MHz (dBc/Hz) |
|---|---|---|---|
| bias | 12.49 | 78.2% | -66.7 |
| ring tail | 5.29 | 14.0% | -72.9 |
| ring stages | 3.84 | 7.4% | -77.2 |
| resistor | 0.76 | 0.3% | |
| dead zone | 0.00 | | |
| pump | 0.08 | < 0.1% | |
| detector | 0.08 | < 0.1% | |
| divider | 0.06 | < 0.1% | |
| total | 14.12 | | -65.5 |

The estimate misses the 5 ps limit by 9.1 ps. The phase noise by source is in `doc/img/phase_noise_tt.png`.

| Figure | Value |
|---|---|
| ring frequency at the loop's vctrl | 4.027 GHz |
| widest kick gap | 32 degrees |
| C_node, Vswing of s1n | 6.57 fF, 0.450 V |
| Γ_rms, Γ_dc | 0.371, -0.205 |
| white noise current into s1n, cycle mean | 1.08e-23 A²/Hz |
| frequency per current of vbot | 21.3 MHz/µA measured, 19.6 MHz/µA from Kvco and the pinned transconductance |
| kit inverter edge noise | 66 fs rms |

The noise that the ring's current carries from its bias sets the figure. Of the bias and tail together, the 10 µA reference chain (bias core, its `Nring` output and the ring's diode `Nbias`) gives 13.0 ps. The divider that sets vref in the ring gives 2.9 ps, and the ring's own mirrors and control pair give 2.5 ps. This noise is white up to well past the loop bandwidth, because nothing filters the mirror gate, and the ring multiplies the reference current by about 14 into vbot.

The stages alone reach -77.2 dBc/Hz at 1 MHz, of which -77.6 dBc/Hz is white. Hajimiri's formula with the figures above gives the same white level, 8·Γ_rms²·S_i/(2·q_max²·(2π·1 MHz)²). That is 3 dB above the -80 to -90 dBc/Hz that we expected for a four-stage ring near 0.2 mW, and 9 dB above the 7.33·kT/P·(f0/Δf)² limit for 0.2 mW. We put that down to the reduced swing (vbot to vdd) and to the cross-coupled pairs, which add charge to every node without adding swing. The sensitivity peaks on the starved falling edge of the node (-2.4e14 rad/C at 158 degrees, against +1.0e14 rad/C near the rising edge), so Γ_dc is more than half of Γ_rms. Flicker up-conversion is therefore strong, but it passes the white level only below about 100 kHz, where the loop removes it.

## Corners

The same bench at ss and ff gives a lower figure, so tt is the worst of the three corners. Each row is from the schematic through this budget.

| Corner | rj (ps) | bias | ring tail | ring stages | dead zone | resistor | Crossover (MHz) | Run folder |
|---|---|---|---|---|---|---|---|---|
| tt, 0.70 V, 25 C | 14.12 | 12.49 | 5.29 | 3.84 | 0.00 | 0.76 | 8.15 | `jitter/tt1` |
| ss, 0.665 V, 125 C | 11.07 | 8.68 | 5.00 | 4.64 | 0.00 | 0.74 | 6.00 | `jitter/ss1` |
| ff, 0.735 V, -40 C | 13.48 | 12.07 | 4.78 | 3.16 | 1.62 | 0.70 | 10.51 | `jitter/ff2` |

At ss the ring alone runs at 4.078 GHz at the vctrl that the model's fit gives for 4.0 GHz, so the estimate there is taken 2% above the carrier. At the crossings the model bench gave 3.37 ps at ff, 0.665 V and 125 C and 4.35 ps at ss with passives at 0.8 (runs `x-hot-ff-model` and `x-passives-ss-model` of 71c39b6). At ss and -40 C it printed 5.13 ps, but signoff voided that run because two of its decks were retried (see the engineering note "Benches at the crossings"). The doubled wire loads have not been estimated.

## Limits of the estimate

- Device noise is taken at 16 pinned points of the cycle, and the tail's at the cycle-mean point.
- One node is kicked, and its sensitivity and noise stand for all eight by symmetry.
- The pump's 2 ps on-time and the gate counts of the detector and divider are the plan's figures, not measurements in lock.
- The dead-zone wander is deterministic. It is added to the random figure as the plan does.

The design options that close the gap, and their power, are in the engineering note "Jitter budget: meeting 5 ps".
