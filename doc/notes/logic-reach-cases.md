# Logic bench: reach cases after the ring was widened

## What failed

With parameter files made again on the doubled ring core, the case `reach_fast` at ss failed 5 of its 13 checks (work-tree logic bench run `g1/logic`). The case sets the reference 1.3% fast at N = 19, which asks for 4.812 GHz, and it expected the band search to end in `cal_fail` on code 0.

## Cause

The case was written when code 0 at ss topped out near 4.83 GHz at the top of the window, in the ring bench with its node shunt, and the model's table then put 4.812 GHz out of reach. The doubled core takes code 0 at ss to 5.229 GHz (work-tree model bench run `f26/model-ss`, schematic). The loop now locks on code 0, which is the right behaviour, and the case's expectation was out of date.

## Fix

The reach cases read the top of code 0 from the corner's ring table. A target above it must end in `cal_fail` with the gate closed, and the forced code 0 must run vctrl into the top of the window. A target below it must lock on code 0. `reach_fast` and `reach_slow` keep their 1.3% references and both now expect lock at ss. A new case `reach_beyond` sets the reference 2% above the top of code 0 (12.3% fast at ss on these files), so the `cal_fail` path is still run. All 39 checks of the three cases pass on the new files.
