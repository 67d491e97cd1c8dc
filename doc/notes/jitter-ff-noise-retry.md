# Jitter estimate: first noise runs at ff

## What failed

In the clean-clone run of commit 44f701a the model bench at ff printed every figure (lock in 1.722 us, flag after 3.53 cycles, 3.81% drift, 54.5° margin, 4.47 ps estimate), but signoff voided the run. The jitter estimate's pinned `.noise` runs noise_10 and noise_14 stopped on "Timestep too small" with no node shunt, and the bench printed that line before the retry with a 1 TOhm shunt converged. An ngspice error voids a run, so lock_time, lor_flag, lor_hold, random_jitter and phase_margin have no verdict at ff.

## Cause

The ring's bias filter puts 4 MOhm and 2 pF on a node that the pinned operating points at -40 °C cannot settle without a shunt, as the ring's own operating points at ff already needed.

## Fix

Not made yet. The pinned runs should start with the shunt (1 TOhm adds about 1.6e-32 A²/Hz, far below any device's noise), so that no run stops on an ngspice error, and the model bench must then be rerun at every corner.
