# Charge pump and loop filter

## Design

The pump (`spice/pump.sp`) is a switched-source pump. Each current source is a stack of four rvt devices sharing one gate, which behaves like a single long channel and keeps the branch current within a few percent over the control window. A cascode does not fit at 0.665 V. The signal switch (gate `dn`, or `upb` on the up side) sits at the source of the stack, and an enable switch in series with it sits at the supply rail. Both enable switches open when `pump_en` is low or when the in-lock guard fires.

The bias block sources 10 µA into `ibias`, which is the drain and gate of a diode-connected NMOS stack. This stack and the NMOS leg that feeds the PMOS diode stack carry always-on copies of the two series switches of their branch, so the mirrors see the same source drop as the outputs. The down stack is 4:1 against the reference. The up stack is 39:10, slightly over 4:1, which centers the up current for supplies from 0.665 V to 0.7 V. Both gate nodes carry 0.5 pF to hold them still while the switches move the sources. A 2 fF capacitor from `dnb` to the down source node, and a 3 fF one from `up` to the up source node, kick that node towards its off level as the switch opens (see the charge per pulse below).

The hold switches are transmission gates (slvt NMOS of 12 fins, lvt PMOS of 16 fins) from `vctrl` and from `vc1` to `vmid`. Low-threshold devices are needed because each gate sees only about 0.34 V of drive at vmid with a 0.665 V supply.

The filter (`spice/filter.sp`) is R1 = 5.2 kΩ from `vctrl` to `vc1`, C1 = 19.4 pF on `vc1` and C2 = 0.76 pF on `vctrl`, all scaled by the corner parameters. C2 assumes that the ring adds 0.02 pF at `vctrl` for 0.78 pF in all. The pump itself adds about 5.5 fF at `vctrl` (tt, schematic, scratch transient).

| Port | Direction | Notes |
|---|---|---|
| up, upb | in | `upb` drives the up signal switch, `up` the guard sense and the kick capacitor |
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

Figures from `signoff sim signoff/pll.toml pump_dc` on the schematic, one run per corner. Currents are taken over vctrl from 0.20 to 0.45 V in 12.5 mV steps.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| up_ua_min | 40.51 | 37.14 | 40.74 | 36 to 44 µA |
| up_ua_max | 41.94 | 40.28 | 42.28 | 36 to 44 µA |
| dn_ua_min | 39.20 | 37.09 | 39.71 | 36 to 44 µA |
| dn_ua_max | 40.99 | 40.93 | 40.98 | 36 to 44 µA |
| mismatch_pct | 6.75 | 9.70 | 6.27 | at most 10 |
| leak_ua | 0.0146 | 0.0216 | 0.0107 | at most 0.1 |
| hold_kohm | 0.530 | 0.767 | 0.394 | at most 1 |
| guard_cut_ps | 492 | 560 | 443 | at most 1000 at tt |

The crossings were run the same way (`--corner ss --at temp=-40` and `--corner ff --at vdd=0.665 --at temp=125`):

| Figure | ss at -40 °C | ff at 0.665 V, 125 °C |
|---|---|---|
| up_ua_min, up_ua_max | 39.47, 40.90 | 39.64, 41.90 |
| dn_ua_min, dn_ua_max | 39.42, 41.04 | 38.53, 40.88 |
| mismatch_pct | 3.89 | 8.39 |
| leak_ua | 0.0143 | 0.0349 |
| hold_kohm | 0.740 | 0.470 |
| guard_cut_ps | 496 | 506 |

`leak_ua` is an upper bound. The bench runs with a 1 GΩ shunt on every node (see pump-bench-convergence.md), which draws current through the floating nodes of the pump. With 10 GΩ shunts the bench converged only at tt, on an earlier sizing with the same device flavours, and gave 1.6 nA there, so most of the printed leakage comes from the shunts.

## Charge per pulse

The switched-source pump does not stop at once. When a switch opens, the stack keeps drawing a decaying current from `vctrl` while its source node recharges. Without the kick capacitors each pulse longer than about 50 ps delivered some 0.8 fC more than its width times the branch current (about 20 ps at 40 µA). With them the down branch is within about 0.1 fC of the ideal charge at vmid. The up branch still gives 0.3 to 0.5 fC extra at vmid and 1.2 to 1.6 fC at 0.45 V, and very short up pulses deliver less than their width because the stack turns on late. Scratch transients at tt, pulse widths at 50% of the driver output, ideal charge 0.8, 2.4 and 6.4 fC:

| vctrl | Branch | 20 ps | 60 ps | 160 ps |
|---|---|---|---|---|
| 0.20 V | down | 0.91 fC | 2.50 fC | 6.39 fC |
| 0.20 V | up | 0.09 fC | 2.37 fC | 6.69 fC |
| 0.325 V | down | 0.72 fC | 2.46 fC | 6.44 fC |
| 0.325 V | up | 0.40 fC | 2.75 fC | 6.90 fC |
| 0.45 V | down | 0.49 fC | 2.27 fC | 6.29 fC |
| 0.45 V | up | 2.05 fC | 4.05 fC | 7.96 fC |

This bears on the detector-pump bench (linearity for small phase errors) and on the ripple in lock. Fewer or narrower stack devices shorten the tail but cost matching over the window, and two stacked devices gave 9 to 12% mismatch at tt.

## Input loads

Charge drawn by a full-swing edge divided by the supply, at tt with the pump enabled (scratch transient):

| Pin | Load | Connected to |
|---|---|---|
| up | 2.50 fF | guard NOR input and the 3 fF kick capacitor |
| upb | 1.63 fF | up signal switch, lvt PMOS of 32 fins |
| dn | 0.94 fF | down signal switch, lvt NMOS of 16 fins, and guard NOR input |
| dnb | 2.00 fF | the 2 fF kick capacitor |
