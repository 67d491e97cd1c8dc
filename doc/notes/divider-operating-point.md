# Divider operating point

## What failed

The first divider bench started from an operating point at full supply and ngspice could not find one at tt with the project's `reltol=1e-4`. Dynamic gmin stepping, true gmin stepping, source stepping and the transient fallback all failed, and every node came out as NaN. At the default reltol the same deck converged. The prescaler alone converged with a higher DC iteration limit (`itl1=1000`), but the counters did not, with any of `itl1`, `gmin`, `rshunt`, `vntol` or `abstol`.

## Cause

A TSPC flop leaves nodes that only leakage defines while its clock is static. With pclk held high and D low, a single counter flop with keepers on X and Y failed on its own. The same flop converged with either keeper alone and failed with neither, so the failure depends on how Newton walks a set of bistable, leakage-held nodes and not on a real fault of the circuit.

## Fix

- A weak keeper (one fin, l = 42 nm) was added to the output of every counter flop. With pclk low every node is then driven, which made the operating point converge at the default reltol.
- Weak PMOS keepers on X (gated by Y) and on Y (gated by the flop output) hold the evaluated states while pclk is high. Neither ever fights a normal transition.
- The divider bench ramps the supply from 0 V over 100 ps in every run. At zero supply the operating point is trivial, and the flops power up into a state of their own choosing, as on silicon. Any deck that includes `counters` at full supply from t = 0 can still fail to find an operating point at `reltol=1e-4`, so it should start from a supply ramp too.
