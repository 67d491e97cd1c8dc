# Jitter estimate: pinned operating points

## Failure

With the kicks spread over the cycle, the `.noise` runs at the pinned phases of the cycle failed at tt (band 3, vctrl 0.3385 V, run `jitter/direct1`). At phases 12 to 14 of 16 the operating point ended in NaN and ngspice exited with status 1. We retried with `.options itl1=500` (run `jitter/direct2`), which converged at phase 13 but to a point with the start-up aid node `held2` at -30 kV and 18 kA in the sense source. The noise of that point still added up to its own total, so it passed every check of the noise file and put 5.9e-15 A²/Hz on `naid1a`. The estimate read 14,500 ps.

## Cause

Each phase pins the eight stage nodes and the starving node with voltage sources. The nodes that are left free (the start-up detector, the aid stacks, the band plates) sit at the end of long RC paths or on devices that are nearly off, so the Newton iteration can wander far before it settles.

## Fix

- Every pinned run (and both pump runs) now writes its operating point, and the estimate rejects a point with any node more than 0.1 V outside the rails.
- The pinned runs, the node capacitance and the pinned DC sweep tried the default options first, then `rshunt=1e12`, then `rshunt=1e12` with `itl1=500`, then `rshunt=1e10`. (Since replaced: they now start from the free run's nodes with `rshunt=1e10` from the first try; see the note on the first noise runs at ff.) A 1 TOhm shunt adds 1e-12 S to a node, far below any device's conductance, and the noise of even the 10 GOhm shunt is 1.6e-30 A²/Hz, seven decades below the stage devices. In run `jitter/direct3` phases 12 and 13 converged with the 1 TOhm shunt and phase 14 needed `itl1=500` as well. At the slightly different vctrl of run `jitter/tt1` (0.3446 V) every phase converged with the default options.
- At ff (-40 C) the free ring's own operating point failed with the default options (run `jitter/ff1`). The ring runs now try `rshunt=1e10` and then `rshunt=1e9`, as the model bench does for its ring decks, and keep the shunt in the transient that follows. (Since then `rshunt=1e10` comes first.)
- A run that fails every option stops the estimate. It is never left out of the cycle average.
