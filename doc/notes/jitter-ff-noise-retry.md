# Jitter estimate: first noise runs at ff

## What failed

In the clean-clone run of commit 44f701a the model bench at ff printed every figure (lock in 1.722 us, flag after 3.53 cycles, 3.81% drift, 54.5° margin, 4.47 ps estimate), but signoff voided the run. The jitter estimate's pinned `.noise` runs noise_10 and noise_14 stopped on "Timestep too small" with no node shunt, and the bench printed that line before the retry with a 1 TOhm shunt converged. An ngspice error voids a run, so lock_time, lor_flag, lor_hold, random_jitter and phase_margin have no verdict at ff.

## Cause

The ring's bias filter puts 4 MOhm and 2 pF on a node that the pinned operating points at -40 °C cannot settle without a shunt, as the ring's own operating points at ff already needed.

## Fix

Not made yet. Giving the pinned runs their 1 TOhm shunt from the first try was tried (work-tree runs `review/model`, tt and ff): noise_07 at ff and noise_10 at tt then stopped on "Timestep too small" with the shunt and converged only on a later try, so tt was voided as well, and the order was put back. Which pinned phase fails depends on the options, so the fix must make the pinned `.noise` deck itself converge (its start from the transient's node voltages), not reorder the retries. Until then the model rows at ff stay pending.
