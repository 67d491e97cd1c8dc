# Jitter estimate: operating points at -40 C

## What failed

signoff voided the model bench at ss and -40 C, because the jitter decks noise_14 and node_capacitance stopped on "Timestep too small" and converged only on a retry. The trial of a balanced ring start was voided at ff for the same reason (noise_05). Each deck then had a list of options to try in turn, but any ngspice error voids the run, so only the first try counts.

In work-tree runs of the estimate alone (`jitter-dev`, schematic) the same happened with one set of options and no retry:

- At ff the pinned run noise_04, started from the free run's nodes with the 10 GOhm shunt, ended in NaN after gmin stepping, source stepping and the transient operating point had all failed (`jitter-dev/ff1`).
- At ss and -40 C the ring's own balanced operating point failed with the 10 GOhm shunt in band 1 at 0.279 V (`jitter-dev/sscold1`).

## Cause

At -40 C the nodes behind off devices (the start-up detector's stacks, the aid nodes, the devices' inner nodes) have almost no conductance besides the shunt, and Newton leaves the rails from ngspice's own start. The free run's nodes are no DC solution either: the band plates, the outputs and the timers lag the stage nodes, and a start from them made noise_04 fail where ngspice's own start converged.

A 1 GOhm shunt converges, but it pulls `nbf` (behind the 4 MOhm `Rfilt`) down by 3.6 mV at ff and 4.7 mV at tt. At tt the ring then runs at 4.007 GHz at the loop's vctrl of 0.2977 V, against 4.105 GHz with 10 GOhm.

The balanced operating point of the free ring is ill-conditioned in its own right. The output buffers sit at their switching point, where `clkp` reads 0.302 V with 1 GOhm and 0.015 V with 10 GOhm at ss and -40 C (band 7, 0.309 V). Started from the 1 GOhm solution, the 10 GOhm point still failed there.

## Fix

- Every deck with the ring, the bias block or the pump first solves its operating point with 1 GOhm in a deck of its own (`*_near`). The deck itself then runs with 10 GOhm and a `.nodeset` of every node of that point. At ff, noise_04 converged this way at the first Newton iteration, within 3 µV of the point that gmin stepping found from ngspice's own start.
- The ring transients start from an operating point with the first stage held, `s1n` at vdd and `s1p` at 0 V. Every stage is then latched, the bias nodes sit where they do in the balanced point, and the ring starts to switch at the first time step, so no start kick is needed. Each transient holds every node at that point for its initial Newton solve (`.ic` without `uic`), so the devices' inner nodes start consistent with it.
- Every deck runs once. A failed deck stops the estimate, and the model bench then leaves `rj_ps` unprinted.

Pinned operating points at 48 phases a corner, offset from the bench's own, each with its 1 GOhm point first (work-tree sweeps `jitter-dev/tt1_sweep`, `ff2_sweep` and `sscold3_sweep`, scratch script beside the runs):

| Corner | Failed | Decks that needed source stepping inside ngspice |
|---|---|---|
| tt | 0 of 48 | 1 of 96 |
| ff | 0 of 48 | 7 of 96 |
| ss, -40 C | 0 of 48 | 5 of 96 |

Source stepping is one of ngspice's own steps inside one run and prints no error.

The latched start replaces the 0 V start of the stage nodes and band plates. At tt it reads 4.49 ps against 4.43 ps for a balanced start with the model bench's kick (work-tree runs `jitter-dev/tt2` and `tt1`, same loop).

Because this bench's shunt is ten times smaller than that of the model bench's ring decks, the ring runs 2 to 3% fast at the loop's vctrl. The estimate therefore trims vctrl by secant steps from two free runs until the ring is within 0.5% of 4.0 GHz. At ss and -40 C on the loop of run `jitter-cold-pre` one step from 0.3767 V to 0.3488 V brought the ring from 4.133 GHz to 4.001 GHz.
