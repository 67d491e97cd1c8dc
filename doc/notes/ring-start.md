# Ring start from its latch states

## What failed

The four-stage ring held still when it was started with stages 1 and 3 high and stages 2 and 4 low (or the reverse), both sides of each stage equal but for 1 mV. It stayed there at tt, ss and ff in bands 0 and 15, and a 1 mV offset decayed to microvolts within 10 ns. The loop and power decks only started the ring because they held one stage node 0.1 V off balance.

## Cause

Each stage inverts the common mode of its two outputs, so the common-mode loop has four inversions and is a latch. In that state every stage sits at a rail, so the differential loop has no gain and cannot grow out of it. Any static state of the ring has both outputs of every stage equal, because one differential inversion around four stages has no static solution.

## Fix

We added a start-up aid to `spice/ring.sp`. A two-PMOS stack on the outputs of stage 1 charges held1 through 200 kOhm when both outputs sit low together, and a stack on stage 2 charges held2 the same way. In either latch state one of the two stages has both outputs low. held2 turns on an extra cross-coupled pull-down on s1p (gated by s1n) and held1 one on s2p (gated by s2n), which splits the other stage, and the split travels round the ring. Both aids pull in the direction the stage's own cross-coupled pair already pulls, so they can never fight a running ring, and once the stage is split its detector lets go. While the ring runs, the two outputs of a stage are low together only for a few picoseconds at each edge, so held1 and held2 stay near 0.1 V and the aids stay off. Dummy devices give s1n and s2n the same load as s1p and s2p.

We chose the aid over a common-mode path between stages because it leaves the stages, their delays and the tuning untouched, and it also starts the ring from its balanced operating point without numerical noise.

The ring bench now runs both latch states with a 1 mV offset in bands 0 and 15, and a 2 ns supply ramp from zero with each n side 1 mV above its p side, at every corner. It prints the slowest start as `ring.start_ns`, held to 5 ns by the project row `ring_start`, and a case that never starts prints 1000 ns. The highest aid gate voltage over the tuning runs after 1 ns is printed as `ring.aid_run_mv`.

## Still open

The aid is not enough in the final ring. In the bench run at tt and at ss (`signoff sim signoff/pll.toml ring`, runs b2-tt and b2-ss), the ring started within 0.04 to 0.86 ns from latch state 2 in bands 0 and 15, from latch state 1 in band 0 and from the ramp, but from latch state 1 in band 15 it never started, so `ring.start_ns` printed 1000 ns and the `ring_start` row fails. The same first ring with the aid had started from that state in a scratch run. With every stage preset high in band 15 at tt, the ring also stayed still with held2 at 0.10 V. In both cases the aid's gate settles part way up, where the aid balances the stage's forward PMOS instead of splitting the stage. The aid must be made decisive (a larger detector resistor or a latching detector) without raising its gate while the ring runs, where it already reaches 0.14 to 0.17 V. Until then the stage kicks of the loop and power decks must stay.
