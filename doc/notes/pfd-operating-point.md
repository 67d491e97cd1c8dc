# Detector operating point

## What failed

The first detector had purely dynamic core nodes. With ref and fb low, `core_upb` and `core_dnb` are driven by nothing (the precharged node holds the PMOS off and the input holds the NMOS stack off), so the DC solution left them at about 0.43 V and Newton often ended in NaN once the pump was in the same deck. The transient operating point that ngspice falls back to ignores `.ic`, so the pump bench then started with vctrl at the pump's leakage level instead of 0.325 V.

## Fix

- We added a one-fin rvt keeper on each core node, gated by that branch's `level_*` node. It holds the core node high between edges, which is also the leakage guard that the precharged detector of Park, Lee and Yu ("Phase Frequency Detector and Charge Pump for Low Jitter PLL Applications", section 2.1.3) places on its dynamic nodes.
- The whole pump bench deck (detector, pump, filter and bias) still fails its first operating point for some detector sizes, with every node NaN after a few iterations. The same deck converges with more DC iterations or a different solver, so `benches/pump.py` retries a run with a short list of convergence aids (`itl1=500` first, then `vntol=1e-5`, `klu`, `gmin=1e-15`) and logs which one was used. The run fails if none converges.
- Every run also checks that vctrl starts within 5 mV of its initial condition, which catches a fallback operating point.

Other decks that include the detector can meet the same failure and should use `.options itl1=500` or the same retry.
