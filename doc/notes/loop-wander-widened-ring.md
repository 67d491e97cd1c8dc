# Loop bench: lock wander at tt with the widened ring

## What failed

After the ring core was widened, the settling run at tt hunted by more than before. The peak-to-peak phase error over its last 20 reference cycles was 5.37 ps against the project's 5 ps row (`lock_wander`) in the clean-clone CI run of d792dab and in the spec run of ff9b9cc. The work-tree run `held-tt` on the same circuits gave 4.79 ps, and the clean-clone run of 44f701a gave 3.96 ps on the earlier ring. At ss and ff the row is met (2.74 and 1.92 ps), and the largest sideband at tt is -37.4 dBc, inside its -35 dBc row. Every figure is from the schematic.

## Cause

Not found. The ring gain at 4.0 GHz rose from 4.77 to 5.07 GHz/V at tt in the ring bench, and the crossover from 8.37 to 8.57 MHz in the model bench, which raises the size of each correction. The work-tree run `held-tt` and the CI run differ only in how the start was solved (the CI run solved the free operating point first and started Newton there), so the 0.6 ps between them shows how much the hunt depends on the state it starts from. We did not trace it further.

## Fix

None yet. The row is pending with its figure. The next step is to measure the hunt's period and the charge of each firing at tt on the widened ring, as was done for the first limit cycle (see Loop bench: limit cycle in lock), before touching the pump current or the filter.
