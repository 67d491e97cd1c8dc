# Variable pulse-height phase-frequency detector

The detector is the precharged detector of Park, Lee and Yu ("Phase Frequency Detector and Charge Pump for Low Jitter PLL Applications", section 2.1.3), cut down for a 0.7 V FinFET supply. Each input clocks a precharged stage, and a NOR of the two core outputs resets both. Each core output then drives a modified inverter whose pull-up is two series PMOS, a two-NMOS voltage-divider stack from that inverter's output to vss gated by the branch's own input, and a buffer chain that gives the pump full-swing `up`/`upb` and `dn`/`dnb`. The dn chain has five stages. The up chain has six, so that `upb` drives the pump's up switch and `up` switches one stage later, which the pump's up kick capacitor needs.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.70 V nominal |
| ref | input | reference, rising edge active |
| fb | input | feedback from the counters, rising edge active |
| up, upb | output | high (low) while ref leads, to the pump's up switch and guard |
| dn, dnb | output | high (low) while fb leads, to the pump's down switch and guard |

## Operation

A rising edge on ref pulls `core_upb` low and a rising edge on fb pulls `core_dnb` low. Once both are low the NOR raises `reset`, which empties the precharged nodes and returns both core nodes high. The leading branch therefore holds its core node low for the phase error plus the reset pulse, and the lagging branch for the reset pulse alone. A keeper on each core node holds it high between edges and gives the node a DC path.

The modified inverter's series pull-up fights the divider stack while the branch's input is high, so `level_up` and `level_dn` rise slowly towards a divided level. The in-phase pulse ends while the level node has been above the first buffer inverter's trip point for only a few ps, and the runt dies in the buffer chain, so neither pump switch moves at zero phase error. A longer pulse crosses the trip point and the buffer restores it to full swing. The 1.8 V original used four NMOS in the divider. Four FinFET thresholds do not fit in 0.665 V, so the stack has two.

The stage acts as a pulse-width threshold. A branch delivers charge only when its core pulse is wider than the threshold, and the in-phase pulse is the reset pulse itself, so the threshold must sit just above the reset pulse width:

- below it, the in-phase pulse reaches the pump every cycle;
- far above it, small phase errors reach neither branch and the loop has a dead zone.

We set both branches so that the in-phase pulse just fails at tt, ss and ff and 0.5 to 3 ps of phase error gets through. Every channel is 21 nm, a whole multiple of the gate pitch, so the threshold is placed with fins and flavours:

| Device | Up side | Down side |
|---|---|---|
| series pull-up (lvt) | 4 and 6 fins | 3 and 3 fins |
| divider stack (one fin each) | lvt over rvt | rvt and rvt |
| first buffer inverter | lvt pull-up and pull-down | sram pull-up, lvt pull-down |

The lvt device in the up divider narrows the up threshold's spread over corners, and the sram pull-up lowers the dn trip point by less than a fin would. The dn side is the weaker one because its core pulse is about 3 ps wider, since the NOR's series PMOS are not symmetric. The attempts that led here are in Detector threshold under mismatch.

## Measurement

The pump bench (`benches/pump.py`) drives ref and fb from PWL sources through a 200 Ohm resistor and two inverters, with the pump, filter and bias block attached. It runs one reference cycle a phase point at 250 MHz after one locked cycle. Each branch's charge is taken from the channel current of the pump's output device, as explained in Measuring the detector-pump charge.

Every run is made with nominal devices and again with each of five fixed seeds (1 to 5, `delvtrand` of 15 mV/sqrt(nfin) on every transistor of the detector, pump and bias).

- `inphase_pulse_ps` is the larger branch charge at zero phase error over 40 uA, the worst over nominal and the seeds.
- `dead_zone_ps` is the total width of phase error within 10 ps of the lock point where the net charge has the wrong sign or stays below half of the line fitted through the origin over 10 to 15 ps, the worst over nominal and the seeds. It is evaluated on a 0.01 ps grid through the measured points, which are 0.5 ps (nominal) or 1 ps (seeds) apart near zero.
- `linearity_error_pct` is the largest error from 3 to 200 ps of either sign against the line fitted over 20 to 200 ps, nominal devices.
- `phase_error_ps` is the largest lock point (zero net charge) over nominal and the seeds, with vctrl held at 0.20, 0.325 and 0.45 V. The control voltage that holds 4.0 GHz lies inside that window at every corner, so the worst over the window bounds it. At the window ends three points 4 ps apart around the lock point at 0.325 V are run, widened once to 20 ps if they miss it.
- `guard_cut_ps` is the time from `dn` rising, after a missing reference edge with `lock` high, to the pump output falling below 10% of 40 uA.
- `pfd_power_uw` is the detector's supply power in a locked cycle.

## Results

Schematic figures from the pump bench (`signoff sim signoff/pll.toml pump --corner C`, run folders `pump2/pump_tt`, `pump_ss` and `pump_ff`). Each row is the worst over nominal devices and the five seeds, as the bench prints it.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| inphase_pulse_ps | 20.9 | 27.7 | 17.3 | at most 2 |
| dead_zone_ps | 2.09 | 3.05 | 8.07 | at most 3 |
| phase_error_ps | 5.14 | 5.03 | 16.1 | at most 80 |
| linearity_error_pct | 563 | 981 | 388 | at most 20 (stretch) |
| guard_cut_ps | 382 | 422 | 355 | at most 1000 |
| pfd_power_uw | 2.03 | 1.73 | 2.12 | about 100 |

The same runs with nominal devices alone:

| Figure | tt | ss | ff |
|---|---|---|---|
| in-phase on-time | 0.89 ps | 0.16 ps | 0.06 ps |
| dead zone | 0 ps | 0.04 ps | 2.07 ps |
| largest lock point over 0.20 to 0.45 V | 0.88 ps | 0.03 ps | 5.64 ps |

Every nominal figure is within its limit. Over the seeds, the in-phase on-time is missed at every corner and the dead zone at ss and ff:

| Seed | tt in-phase, dead zone | ss in-phase, dead zone | ff in-phase, dead zone |
|---|---|---|---|
| 1 | 19.7, 0 ps | 27.7, 0 ps | 15.0, 1.66 ps |
| 2 | 20.9, 0 ps | 26.4, 0.65 ps | 17.3, 8.07 ps |
| 3 | 19.7, 0 ps | 25.8, 0 ps | 16.0, 3.38 ps |
| 4 | 0, 2.09 ps | 0, 3.05 ps | 0, 3.38 ps |
| 5 | 13.0, 0 ps | 9.5, 0 ps | 10.5, 4.95 ps |

The detector draws only 2 uW in lock because its outputs do not switch at zero phase error.

## Known limits

- The threshold is set by a fight between two device types, so it drifts against the reset pulse over corners and mismatch. With nominal devices the up branch fires from 0.5 ps at tt and from 3 ps at ff, which gives the 2.07 ps dead zone at ff. Under the specification's mismatch one branch fires in phase in four of the five seeds (9 to 28 ps), so the in-phase suppression holds at nominal devices only. The static phase error stays far inside its limit.
- A branch that fires delivers a step of 11 to 19 ps (charge over 40 uA at tt) before its charge follows the phase error, because a pulse that clears the threshold leaves the buffer chain several ps wide. The pump of two 42 nm devices no longer adds a fixed charge of its own, so this step is the detector's, and the linearity row cannot be met by this detector.
- Without the divider stacks the same detector and pump gave an in-phase on-time of 70 ps (up) and 36 ps (dn) per cycle at tt, against 0.08 ps and 0.24 ps with them (scratch run of the pump bench with the stacks removed, pump of four 21 nm devices).
