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

## Status

The last variant needs the detector to produce `upb` before `up` (a sixth buffer stage on the up side), and it has not been run in the detector-pump bench or the loop, so `spice/pump.sp` is unchanged. The fixed charge stays, and the stretch row pump_linearity stays missed.
