# Fixed charge per pump pulse

## What failed

In lock the loop hunts as a limit cycle, because every pulse that reaches a pump switch delivers a fixed charge on top of its width. We measured the pump alone at tt (schematic, scratch transients) with single pulses every 4 ns from a five-inverter driver, vctrl held at 0.325 V, and integrated the output current over 1.8 ns (prompt) and over the whole 4 ns cycle.

| Pump | Branch | Charge beyond the switch gate width, prompt | Extra over the whole cycle |
|---|---|---|---|
| as in `spice/pump.sp` | up | about +35 ps | +20 ps more |
| as in `spice/pump.sp` | down | about +10 ps | +9 ps more |

All charges are given as time at 40 uA.

## Cause

- The up kick capacitor is driven from `up`, which switches one inverter before `upb` drives the switch. At turn-off it pulls the source node `ps` down while the switch is still on, so the switch refills it, and at turn-on it pushes `ps` up before the switch closes. The kick therefore adds charge instead of removing the tail. The down side is timed correctly (`dn` drives the switch, `dnb` the kick).
- The four-high stacks have three internal nodes each, which recharge from vctrl through the stack for several ns after the switch opens. This is the slow part of the tail, and it is not removed by any kick on the source node.

## What was tried

- Larger kick capacitors from `up` (8 and 12 fF): the prompt excess stayed near +30 ps.
- Static clamps from the source nodes to the stacks' own gate bias: the prompt charge became proportional to the width (within 1 ps), but the tri-stated leakage rose to 0.41 uA at tt, because a clamp level below the window top makes the stack conduct backwards from vctrl. Rejected against the 0.1 uA limit.
- A kick delayed by three inverters: short pulses then end before the kick's rising edge, which injects charge (+30 to +45 ps). Rejected.
- Clamps gated by a one-shot with the gate on `vbp`: the clamp drain couples into the bias node and the charge became non-monotonic in the width. Rejected.
- Two stacked devices of 42 nm in place of four of 21 nm, with the up kick driven by a signal that switches after `upb` (6 fF): the prompt charge was within +0.3 ps (down) and +3.5 ps (up) of 0.965 times the gate width from 14 to 112 ps, and the tail over the rest of the cycle fell to 2 to 3 ps (down) and 2 to 7 ps (up). DC currents (pump DC deck with this pump): mismatch 8.4% at tt, 9.5% at ss, 7.0% at ff, tri-stated leakage 24 nA at ss.

## Fix

The last variant is now the pump. Both output stacks and the three reference stacks are two 42 nm devices each, with the same fins as before. The detector's up chain has a sixth stage, so `upb` drives the up switch and `up`, one stage later, drives the 6 fF kick capacitor and the guard sense. The down kick (2 fF from `dnb`) is unchanged.

The pump DC bench keeps every row with this pump (schematic, `signoff sim signoff/pll.toml pump_dc`, run folders `pump2/dc_var_tt`, `dc_var_ss` and `dc_var_ff`):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| mismatch_pct | 7.54 | 9.48 | 7.00 | at most 10 |
| leak_ua | 0.0097 | 0.0238 | 0.0073 | at most 0.1 |
| hold_kohm | 0.530 | 0.767 | 0.394 | at most 1 |
| guard_cut_ps | 436 | 493 | 396 | at most 1000 |

With the old detector trims the sixth stage made the up branch fire in phase at tt (19.7 ps) and ss (34.9 ps), because the fourth up stage no longer drives the pin loads and passes narrower runts. The detector was therefore re-centred together with this pump (see Detector threshold under mismatch, section Drawable threshold). The detector-pump bench then gives these figures (schematic, run folders `pump2/pump_tt`, `pump_ss` and `pump_ff`, worst over nominal devices and five seeds):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| phase_error_ps | 5.14 | 5.03 | 16.1 | at most 80 |
| guard_cut_ps | 382 | 422 | 355 | at most 1000 |
| linearity_error_pct | 563 | 981 | 388 | at most 20 (stretch) |

With the four-stack pump the linearity error was 860, 758 and 338% (earlier bench definition).

## What is left

The pump no longer adds a fixed charge on a full-swing pulse, but the detector does. A runt up firing is the exception: `up` then reaches only 0.25 to 0.43 V, the kick capacitor cannot pull the up source node back, and its stored charge drains into vctrl after the pulse (see Loop bench: lock wander at tt with the widened ring). A branch whose core pulse just clears the divider threshold leaves the buffer chain as a full-swing pulse several ps wide, because the chain needs a minimum width to regenerate. In the detector-pump bench at tt (nominal devices, run folder `pump2/pump_tt`) the up branch delivers 13.6 ps at 0.5 ps of error and 21.1 ps at 3 ps, and the down branch 11.5 ps at -0.5 ps and 18.9 ps at -3 ps (charge over 40 uA). The net charge therefore still jumps by 11 to 19 ps where each branch starts to fire, and the stretch row pump_linearity stays missed. Removing this step needs a detector whose passed pulse grows from zero, which the pulse-height threshold of this detector does not give.
