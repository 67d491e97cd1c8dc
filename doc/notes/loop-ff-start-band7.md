# Loop bench: no operating point at ff in band 7

## What failed

After the ring bank's last trim (engineering note "Ring band overlap at ss"), 4.0 GHz at ff fell in band 7 at 0.358 V, where it had been in band 6 at 0.330 V. The loop bench at ff then stopped at its held operating point (`start`), which failed with every convergence aid the bench tries, from 1 GOhm shunts to a looser tolerance (run `x1-ff` of `make wires` on commit 413bcc5, schematic). The bench printed no figure at ff.

## Cause

The held point starts Newton from the free operating point of the same deck. At ff that free point leaves the detector half way up, with up and dn near the supply and the reset node at mid-supply. The held point forces the detector into its reset state through `.ic`, while the nodesets still pulled its other nodes and its outputs toward the half-way state. In band 6 Newton found its way out of this, and in band 7 it did not.

## Fix

The nodesets now leave out every detector node and the four detector outputs, so only the `.ic` of the reset state sets them. In a scratch copy of the failed deck with those nodesets removed, the held point converged with the first aid (1 GOhm). With them kept it failed again (scratch runs `dbg/ff/start_c` and `start_b`, schematic).
