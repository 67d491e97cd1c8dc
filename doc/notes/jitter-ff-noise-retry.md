# Jitter estimate: first noise runs at ff

## What failed

In the clean-clone run of commit 44f701a the model bench at ff printed every figure (lock in 1.722 us, flag after 3.53 cycles, 3.81% drift, 54.5° margin, 4.47 ps estimate), but signoff voided the run. The jitter estimate's pinned `.noise` runs noise_10 and noise_14 stopped on "Timestep too small" with no node shunt, and the bench printed that line before the retry with a 1 TOhm shunt converged. An ngspice error voids a run, so lock_time, lor_flag, lor_hold, random_jitter and phase_margin have no verdict at ff.

## Cause

The ring's bias filter puts 4 MOhm and 2 pF on a node that the pinned operating points at -40 °C cannot settle without a shunt, as the ring's own operating points at ff already needed.

## Fix

Giving the pinned runs their 1 TOhm shunt from the first try was tried first (work-tree runs `review/model`, tt and ff): noise_07 at ff and noise_10 at tt then stopped on "Timestep too small" with the shunt and converged only on a later try, so tt was voided as well, and the order was put back. Which pinned phase fails depends on the options, so the deck itself had to converge.

The failing decks end in NaN on every node after gmin stepping, source stepping and the transient operating point have all failed, so Newton leaves the rails from the simulator's own start. Each pinned run now starts Newton with a `.nodeset` of every node of the free ring run at the same phase of its last cycle (the free run saves every node for this), and carries a 10 GOhm shunt from the first try (1e-10 S a node, 70 pA at the supply). With the ring and bias nodes alone in the start, phase 8 at tt still failed (work-tree run `jitter/tt-nodeset`); the outputs, their loads and vmid have to be in it too. A full start from the free run is not the DC point of every node: the band plates behind open switches follow the stage nodes in the transient and sit near 0 V at DC, and the output buffers lag, so the start alone still failed at some phases, and the shunt settles those nodes.

Work-tree sweep `jitter/pinned-sweep` (48 phases a corner, offset from the bench's 16, pinned from the free runs of `jitter/tt-nodeset2`, `jitter/ss-nodeset2` and `jitter/ff-nodeset2`, one try each, scratch script kept beside the runs and not committed):

| First try | tt | ss | ff |
|---|---|---|---|
| no shunt, start from the free run | 2 of 48 failed | 0 | 1 |
| 10 GOhm shunt, no start | 0 | 0 | 1 |
| 10 GOhm shunt and the start | 0 | 0 | 0 |

The bench's own 16 decks of those runs with the 1 TOhm shunt and the start failed 3 times at tt (phases 2 and 4 and the node capacitance; work-tree run `jitter/pinned-try`). The jitter estimate's ring runs now also take the 10 GOhm shunt first, as the model bench's ring decks do, since the ring's own operating point fails at ff without it. The later aids stay as retries, but a retry still voids the run, so the first try must serve.

Since then the start from the free run and the retries are gone. Each deck runs once, from its own operating point with a 1 GOhm shunt (see the engineering note "Jitter estimate: operating points at -40 C").
