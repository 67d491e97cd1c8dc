# Gate: operating point with the ring attached

## What failed

A deck with the bias, the ring and the gate did not start. ngspice stopped with "Transient op failed, timestep too small" and printed nan for every node. The same deck with the prescaler in place of the gate failed in the same way. The bias and the ring alone converged, and so did the gate alone when its clocks came from pulse sources.

## Cause

At DC the ring has only its balanced point, a high-gain state in which the clocks have no definite level. The storage loops of the gate and of the prescaler add high-gain points of their own, and the operating-point search of ngspice found no solution for the combination.

## Fix

Decks that contain the ring together with the gate or the prescaler hold one ring stage unequal during the operating point with `.ic` (s1p at 0.7 V, s1n at 0.3 V), without `uic`. The ring then sits at a definite phase, every clock is at a rail, and the operating point converges for the whole PLL. The same condition also starts the oscillation, which would otherwise never begin because the two halves of the ring are exactly equal in simulation.

We first tried `uic` instead, with the supply ramped from zero. That also ran, but every slow node then started from zero (the pump's ibias node with its 0.5 pF, and the reference divider inside the ring), so the first tens of nanoseconds did not represent the PLL. The power deck (benches/power.sp) uses the `.ic` form.

## Remaining limit

At the project's simulator setting (reltol 1e-4) the operating point of the whole PLL still fails, even with the ring stage held. The prescaler alone fails the same way with clocks from pulse sources, and passes with `.option rshunt=1e10` (as in the divider bench). The whole PLL did not pass with that option either, nor with any single block (pfd, pump, counters, gate) left out, so more than one block contributes. The power deck therefore sets reltol back to 1e-3, which is enough for a mean power over 32 ns.
