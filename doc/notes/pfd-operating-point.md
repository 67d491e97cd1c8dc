# Detector operating point

## What failed

The first detector had purely dynamic core nodes. With ref and fb low, `core_upb` and `core_dnb` are driven by nothing (the precharged node holds the PMOS off and the input holds the NMOS stack off), so the DC solution left them at about 0.43 V and Newton often ended in NaN once the pump was in the same deck (tt, scratch runs of the pump bench). The transient operating point that ngspice falls back to ignores `.ic`, so the pump bench then started with vctrl at the pump's leakage level instead of 0.325 V.

## Fix

- We added a one-fin rvt keeper on each core node, gated by that branch's `level_*` node. It holds the core node high between edges, which is also the leakage guard that the precharged detector of Park, Lee and Yu ("Phase Frequency Detector and Charge Pump for Low Jitter PLL Applications", section 2.1.3) places on its dynamic nodes.
- The whole pump bench deck (detector, pump, filter and bias) still failed its first operating point at ff (-40 C), with every node NaN after a few iterations, and so did the pump alone with an ideal bias current, and the detector with the bias block. At that temperature the leakage of off devices nearly vanishes, so nodes reached only through off devices (stack midpoints, switched sources, the divider midpoint) have no usable DC path. `benches/pump.py` therefore runs with `.options itl1=500 rshunt=1e10`, which puts 100 pS from every node to ground. That is 33 pA at vctrl, far below the pump's own leakage. If a run still fails, it is repeated with `vntol=1e-5` and then with `klu`, and the log names the aid that was used. The run fails if none converges.
- Every run also checks that vctrl starts within 5 mV of its initial condition, which catches a fallback operating point that ignored `.ic`.

Other decks that include the detector or the pump at ff can meet the same failure and should use the same options.
