# Charge pump and loop filter

## Design

The pump (`spice/pump.sp`) is a switched-source pump. Each current source is a stack of two 42 nm rvt devices sharing one gate, which behaves like a single long channel and keeps the branch current within a few percent over the control window. A cascode does not fit at 0.665 V. The signal switch (gate `dn`, or `upb` on the up side) sits at the source of the stack, and an enable switch in series with it sits at the supply rail. Both enable switches open when `pump_en` is low or when the in-lock guard fires.

The bias block sources 10 µA into `ibias`, which is the drain and gate of a diode-connected NMOS stack. This stack and the NMOS leg that feeds the PMOS diode stack carry always-on copies of the two series switches of their branch, so the mirrors see the same source drop as the outputs. The down stack is 4:1 against the reference. The up stack is 39:10, slightly under 4:1, which centers the up current for supplies from 0.665 V to 0.7 V. Both gate nodes carry 0.5 pF to hold them still while the switches move the sources. A 2 fF capacitor from `dnb` to the down source node, and a 10 fF one from `up` to the up source node, kick that node towards its off level as the switch opens. The up capacitor is the larger because `up` is only a runt of about 0.4 V when the branch just fires. The detector's up chain has a sixth stage so that `up` switches after `upb` (see the charge per pulse below).

The hold switches are transmission gates (slvt NMOS of 12 fins, lvt PMOS of 16 fins) from `vctrl` and from `vc1` to `vmid`. Low-threshold devices are needed because each gate sees only about 0.34 V of drive at vmid with a 0.665 V supply.

The filter (`spice/filter.sp`) is R1 = 4.3 kΩ from `vctrl` to `vc1`, C1 = 27.5 pF on `vc1` and C2 = 0.779 pF on `vctrl`, all scaled by the corner parameters. C2 assumes that the ring adds about 1 fF at `vctrl` for 0.78 pF in all. R1 sets the 8 MHz crossover at tt with the doubled ring core. C1 is larger than the plan's 19.4 pF so that the bands that cross at the bottom of the window at ff, where the ring gain is lowest and the passives are 20% low, keep 55 deg of margin (Loop phase margin and crossover over corners). It was raised again from 26 pF to 27.5 pF for the bands at the top of the window at ss with the passives at 0.8 (Phase margin at the passives crossing: filter attempts). The pump itself added about 5.5 fF at `vctrl` with four 21 nm devices a stack (tt, schematic, scratch transient), and this was not remeasured for two 42 nm devices.

| Port | Direction | Notes |
|---|---|---|
| up, upb | in | `upb` drives the up signal switch, `up` (one stage later) the guard sense and the kick capacitor |
| dn, dnb | in | `dn` drives the down signal switch and the guard sense, `dnb` the kick capacitor |
| pump_en | in | low tri-states both branches |
| hold | in | high connects `vctrl` and `vc1` to `vmid` |
| lock | in | high arms the guard, low holds it cleared |
| pclk | in | prescaler output, falling edge samples the guard |
| ref | in | rising edge clears the guard |
| ibias | in | 10 µA sourced by the bias block, about 0.48 V at tt |
| vmid | in | 0.325 V from the bias block |
| vctrl, vc1 | out | the pump adds their wire loads |

## In-lock guard

The guard is built from transistors only:

- A NOR of `up` and `dn` and an inverter give `on`, high while either branch is asked for.
- A static master-slave flip-flop samples `on` at the falling edge of `pclk`. Its output `kill` opens both enable switches.
- A clear `rst` resets the flip-flop asynchronously. It is high while `lock` is low and pulses for five inverter delays on every rising edge of `ref`.

In lock the counters launch fb on a rising pclk edge, so a normal pulse starts near a rising edge and has ended before the falling edge half a period later. A down pulse left on by a missing reference edge is still on at that falling edge, and the pump stays tri-stated until `ref` rises again.

At tt with pclk at 2 GHz (N = 16), `kill` rises about 65 ps after the falling pclk edge and the enable switch is open 30 ps later. The current then decays while the source node of the stack recharges, and it falls below 10% about 492 ps after `dn` turned on (guard_cut_ps below).

A scratch transient at 2.375 GHz (N = 19, the shortest half period) with 150 ps down pulses starting on rising pclk edges, and an up pulse starting 26 ps before one, did not raise `kill` above 6 mV at tt or ss. That case stands for 100 ps of phase error plus the detector reset.

## Results

Figures from `signoff sim signoff/pll.toml pump_dc` on the schematic, one run per corner (run folders `pump2/dc_var_tt`, `dc_var_ss` and `dc_var_ff`). Currents are taken over vctrl from 0.20 to 0.45 V in 12.5 mV steps.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| up_ua_min | 41.03 | 38.58 | 41.51 | 36 to 44 µA |
| up_ua_max | 42.36 | 41.65 | 42.57 | 36 to 44 µA |
| dn_ua_min | 39.29 | 37.88 | 39.69 | 36 to 44 µA |
| dn_ua_max | 41.22 | 41.15 | 41.21 | 36 to 44 µA |
| mismatch_pct | 7.54 | 9.48 | 7.00 | at most 10 |
| leak_ua | 0.0097 | 0.0238 | 0.0073 | at most 0.1 |
| hold_kohm | 0.530 | 0.767 | 0.394 | at most 1 |
| guard_cut_ps | 436 | 493 | 396 | at most 1000 |

The crossings were run the same way (`--corner ss --at temp=-40` and `--corner ff --at vdd=0.665 --at temp=125`, run folders `pump2/dc_var_ss_cold` and `dc_var_ff_hot`):

| Figure | ss at -40 °C | ff at 0.665 V, 125 °C |
|---|---|---|
| up_ua_min, up_ua_max | 40.38, 41.82 | 40.19, 42.34 |
| dn_ua_min, dn_ua_max | 39.46, 41.27 | 38.80, 41.11 |
| mismatch_pct | 5.79 | 8.71 |
| leak_ua | 0.0096 | 0.0372 |
| hold_kohm | 0.740 | 0.470 |
| guard_cut_ps | 445 | 443 |

`leak_ua` is an upper bound. The bench runs with a 1 GΩ shunt on every node (see Pump DC bench convergence), which draws current through the floating nodes of the pump. With 10 GΩ shunts the bench converged only at tt, on an earlier sizing with the same device flavours, and gave 1.6 nA there, so most of the printed leakage comes from the shunts.

The ss mismatch (9.48%) is the closest margin. The pump of four 21 nm devices gave 6.75% at tt and 9.70% at ss.

## Pump bench runs

The detector and the pump are measured together by the pump bench (`benches/pump.py`), whose phase points and figures are given in Variable pulse-height phase-frequency detector, section Measurement. Two things about its transients belong here.

Truncation error does not limit ngspice's step in these decks, because every device charge lies far below chgtol, so the maximum step alone sets the accuracy. The bench therefore places breakpoints every 1.25 ps for 200 ps after each rising ref and fb edge, where the detector and the pump switch, and allows 10 ps elsewhere. Inside those windows ngspice holds the step to 0.5 ps or less. The guard run keeps a 1 ps step throughout. The reasons and the spacings that were tried are in Pump bench: time step between the edges.

At the crossings only the in-phase pulse and the dead zone are judged, so those rows use a second bench, `detector`, which runs `benches/pump.py --detector`. It makes the same phase sweeps of the nominal devices (without the wide points, which serve the linearity alone) and of the five seeds, with the far-point run where a lock point needs it. The window ends, the linearity and the guard run are left out, and only `inphase_pulse_ps` and `dead_zone_ps` are printed.

We compared the bench of 99fb90a, which ran at a 1 ps step throughout, with the bench described here, schematic, through `signoff sim` with two threads on a shared machine. The run folders are `pump-base-tt`, `pump-base-ss`, `pump-base-ff` and `pump-base-cold` for the 1 ps step, and `pump-new2-tt`, `pump-new2-ss`, `pump-new2-ff` and `pump-det-cold` for the breakpoints.

| Figure | tt, 1 ps | tt | ss, 1 ps | ss | ff, 1 ps | ff |
|---|---|---|---|---|---|---|
| inphase_pulse_ps | 20.94 | 20.90 | 27.66 | 27.66 | 17.33 | 17.30 |
| dead_zone_ps | 2.25 | 2.25 | 3.06 | 3.05 | 6.98 | 7.16 |
| phase_error_ps | 4.906 | 4.903 | 5.064 | 5.074 | 14.61 | 14.56 |
| linearity_error_pct | 524.4 | 523.6 | 840.6 | 838.2 | 376.8 | 373.9 |
| guard_cut_ps | 382.3 | 382.3 | 421.5 | 421.5 | 354.7 | 354.7 |
| pfd_power_uw | 2.027 | 2.031 | 1.728 | 1.727 | 2.121 | 2.143 |
| wall time | 709 s | 224 s | 569 s | 197 s | 679 s | 239 s |

Over the six sets of devices the in-phase on-time moved by at most 0.05 ps at tt and ff, and the dead zone by at most 0.03 ps, except where a branch only just fires:

- The in-phase on-time of seed 5 at ss went from 7.85 to 7.55 ps. It sets no figure.
- The dead zone of seed 2 at ff, which is the ff figure, went from 6.98 to 7.16 ps. Its up branch just fires at +10 ps, with 2.50 ps of charge at a 1 ps step and 2.30 ps with the breakpoints. Breakpoints every 1 ps under a 1 ps maximum step gave 2.29 ps, and every 0.625 ps under 10 ps gave 2.36 ps (scratch runs of that sweep), so here the 1 ps step is the outlier.

At the slow and cold crossing (ss at -40 °C) the pump bench with a 1 ps step took 669 s and the detector bench 152 s:

| Figure | pump bench, 1 ps | detector bench |
|---|---|---|
| inphase_pulse_ps | 19.65 | 19.62 |
| dead_zone_ps | 1.99 | 1.95 |

The in-phase on-time of seed 4 there, another branch that only just fires, moved from 3.12 to 3.37 ps, and every other set by 0.09 ps or less.

The detector bench at each crossing (run folders `pump-det-cold`, `pump-det-hot` and `pump-det-passives`):

| Crossing | inphase_pulse_ps | dead_zone_ps | wall time |
|---|---|---|---|
| ss at -40 °C | 19.62 | 1.95 | 152 s |
| ff at 0.665 V and 125 °C | 35.30 | 3.07 | 108 s |
| ss with passives at 0.8 | 39.04 | 3.10 | 104 s |

## Charge per pulse

The switched-source pump does not stop at once. When a switch opens, the stack keeps drawing a decaying current from `vctrl` while its source node recharges. Two measures keep this tail short:

- Each stack has one internal node instead of three, so little charge is left to recharge from `vctrl` after the switch opens.
- Each kick capacitor is driven by a signal that switches after the branch's switch, so it pulls the source node towards its off level once the switch is open. On the down side this is `dnb`, and on the up side `up`, which the detector produces one stage after `upb`.

With the pump alone at tt and vctrl at 0.325 V (scratch transients, single pulses from a five-inverter driver), the prompt charge was within 0.3 ps (down) and 3.5 ps (up) of 0.965 times the switch gate width for widths of 14 to 112 ps, and the tail over the rest of the 4 ns cycle was 2 to 3 ps (down) and 2 to 7 ps (up), all as time at 40 µA. With four 21 nm devices and the up kick on the early signal the excess was about 35 ps (up) and 10 ps (down). The detector still adds a step where each branch starts to fire (see Variable pulse-height phase-frequency detector).

## Input loads

Charge drawn by a full-swing edge divided by the supply, at tt with the pump enabled (scratch transient). These were measured with the earlier pump, whose `up` pin carried a 3 fF kick capacitor. The pin now carries 10 fF, so its load is about 7 fF larger, and the other pins are unchanged.

| Pin | Load | Connected to |
|---|---|---|
| up | 2.50 fF | guard NOR input and the 3 fF kick capacitor |
| upb | 1.63 fF | up signal switch, lvt PMOS of 32 fins |
| dn | 0.94 fF | down signal switch, lvt NMOS of 16 fins, and guard NOR input |
| dnb | 2.00 fF | the 2 fF kick capacitor |
