# Divider operating point

## What failed

The first divider bench started from an operating point at full supply, and ngspice could not find one at tt with the project's `reltol=1e-4`. Dynamic gmin stepping, true gmin stepping, source stepping and the transient fallback all failed, and every node came out as NaN. At the default reltol the same deck converged. The prescaler alone converged with a higher DC iteration limit (`itl1=1000`), but the counters did not, with any of `itl1`, `gmin`, `vntol` or `abstol`. Later, with the divider supply ramped from zero and the ring running from its own operating point, the operating point failed again at ff and -40 C, this time with the divider unpowered.

## Cause

A TSPC flop leaves nodes that only leakage defines while its clock is static, and an unpowered divider leaves nearly all of its nodes in that state. At -40 C the leakage conductance is far below what Newton needs. A single counter flop with pclk high and D low failed on its own with both internal keepers, converged with either one alone and failed with neither, so the failure lies in how Newton walks a set of bistable, leakage-held nodes and not in the circuit.

## Fix

- Every counter flop has a weak keeper (one fin, 42 nm) on its output, and weak PMOS keepers on X (gated by Y) and on Y (gated by the output). They hold the evaluated states while pclk is static and never fight a normal transition.
- The divider bench sets `.option rshunt=1e10`, which puts 10 GOhm from every node to ground (70 pA at most, far below any current in these blocks).
- The divider bench also ramps the divider supply from 0 V over 100 ps in every run, so the flops power up into a state of their own choosing, as on silicon.

In a scratch operating point of the final divider at full supply with pulse clocks, `rshunt=1e10` made ngspice converge at tt and ff but not at ss (125 C), and without it all three failed. Any deck that includes `counters` should therefore ramp the divider supply from zero and set the same option.

## Widened ring

Once the ring core was widened, the bench's operating point for N = 14 at ff ("trouble with node xbias.nbias") failed with the 10 GOhm shunt in the clean-clone run of d792dab, so `divider_counts` had no value at ff. With 1 GOhm on every node (0.7 nA at most) the same deck found every operating point at ff and counted N = 10 to 19 with no miscount at 7.25 GHz (scratch copy of that run's deck).
