# Variable pulse-height phase-frequency detector

The detector is the precharged detector of Park, Lee and Yu ("Phase Frequency Detector and Charge Pump for Low Jitter PLL Applications", section 2.1.3), cut down for a 0.7 V FinFET supply. Each input clocks a precharged stage, and a NOR of the two core outputs resets both. Each core output then drives a modified inverter whose pull-up is two series PMOS, a two-NMOS voltage-divider stack from that inverter's output to vss gated by the branch's own input, and a five-stage buffer that gives the pump full-swing `up`/`upb` and `dn`/`dnb`.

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

We set both branches at tt so that the in-phase pulse just fails and about 1 ps of phase error gets through. A whole fin moves the threshold by several ps, so the last step uses channel length (21.5 nm on the up pull-up, 23 nm on the dn divider). The dn side is the weaker one because its core pulse is about 3 ps wider, since the NOR's series PMOS are not symmetric.

## Measurement

The pump bench (`benches/pump.py`) drives ref and fb from PWL sources through a 200 Ohm resistor and two inverters, with the pump, filter and bias block attached. It runs one reference cycle a phase point at 250 MHz after one locked cycle. Each branch's charge is taken from the channel current of the pump's output device, as explained in `pfd-charge-measurement.md`.

Every run is made with nominal devices and again with each of five fixed seeds (1 to 5, `delvtrand` of 15 mV/sqrt(nfin) on every transistor of the detector, pump and bias).

- `inphase_pulse_ps` is the larger branch charge at zero phase error over 40 uA, the worst over nominal and the seeds.
- `dead_zone_ps` is the total width of phase error within 10 ps of the lock point where the net charge has the wrong sign or stays below half of the line fitted through the origin over 10 to 15 ps, the worst over nominal and the seeds. It is evaluated on a 0.01 ps grid through the measured points, which are 0.5 ps (nominal) or 1 ps (seeds) apart near zero.
- `linearity_error_pct` is the largest error from 3 to 200 ps of either sign against the line fitted over 20 to 200 ps, nominal devices.
- `phase_error_ps` is the largest lock point (zero net charge) over nominal and the seeds, with vctrl held at 0.20, 0.325 and 0.45 V. The control voltage that holds 4.0 GHz lies inside that window at every corner, so the worst over the window bounds it. At the window ends three points 4 ps apart around the lock point at 0.325 V are run, widened once to 20 ps if they miss it.
- `guard_cut_ps` is the time from `dn` rising, after a missing reference edge with `lock` high, to the pump output falling below 10% of 40 uA.
- `pfd_power_uw` is the detector's supply power in a locked cycle.

## Results

Schematic figures from the pump bench (`signoff sim signoff/pll.toml pump --corner C`). The ss row comes from the same design with a bench that had two fewer mismatch phase points (±40 ps) and took the first lock point instead of the largest, which does not change its figures because every ss run had a single lock point.

These figures come from the earlier bench definition (in-phase pulse and dead zone on nominal devices, lock points at 0.325 V only). The present bench has not yet been run at every corner on this design.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| inphase_pulse_ps | 0.24 | 0.87 | 0.05 | at most 2 |
| dead_zone_ps | 0.47 | 0 | 3.6 | at most 3 |
| phase_error_ps | 5.0 | 4.7 | 10.3 | at most 80 |
| linearity_error_pct | 860 | 758 | 338 | at most 20 (stretch) |
| guard_cut_ps | 437 | 484 | 401 | |
| pfd_power_uw | 2.0 | 1.8 | 2.2 | about 100 |

The detector draws only 2 uW in lock because its outputs do not switch at zero phase error.

## Known limits

- The threshold is set by a fight between two device types, so it drifts against the reset pulse over corners and mismatch. At ff the up branch does not fire below 3 to 5 ps of phase error, which gives the 3.6 ps dead zone, and in three of the five seeds not below 10 ps, which sets the 10.3 ps static phase error. With mismatch at tt the dn branch fires at zero phase error in three of the five seeds (14 to 34 ps), so the lock point moves by 2 to 5 ps and the pump then fires in both branches every cycle. The static phase error stays far inside its limit, but the in-phase suppression holds at nominal devices only.
- The pump delivers about 55 ps (up) and 15 to 20 ps (down) more than the pulse width for any pulse that reaches its switch, so the net charge jumps when a branch fires. The linearity row cannot be met by the detector alone.
- Without the divider stacks the same detector and pump give an in-phase on-time of 70 ps (up) and 36 ps (dn) per cycle at tt, against 0.08 ps and 0.24 ps with them (scratch run of the pump bench with the stacks removed).
