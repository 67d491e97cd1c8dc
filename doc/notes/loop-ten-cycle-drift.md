# Loop bench: ten-cycle check against open-loop drift

## What failed

The ten transistor cycles passed when the phase error shrank and vc1 moved the right way. The check never compared the change with the open-loop drift that the dry run projects, so a ring running a little fast could shrink a lagging error by itself and pass with no correction from the pump.

## Fix

The loop's own share of the change is the change of phase error over the ten cycles less the drift projected from the dry run's frequency. It must have the sign that reduces the error, and it must be larger than the drift and than a quarter of the 40 ps offset. The observed change must still reduce the error and vc1 must still move the right way. The bench tests include a drift of -12 ps with the error going from 40 to 28 ps (no correction, fails) and from 40 to 5 ps (passes), the mirror cases, a correction against a drift of 20 ps (passes) and a share of 7 ps with no drift (fails).

The bench prints the projected drift as `tr_drift_ps`. At ss (run loop/ss3) it was -2.8 ps against a change of -29.8 ps.
