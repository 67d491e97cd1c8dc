# Model bench: lock time not found at ff

## What failed

Once the first ff parameter file existed, the cold start at ff asserted lock at 1.594 us and then held the feedback 20 ps behind the reference until the end of the run. The lock time measurement asked for a phase error within 10 ps of zero for 20 cycles, so it never found a settled run and the bench stopped without figures.

## Cause

The measured net charge of the detector and pump at ff is close to zero at +20 ps, because the up branch does not fire on a 20 ps error that follows zero-error cycles (-0.002 fC against 0.8 fC for an ideal pump). The model follows the measured curve, so the loop rests where the net charge crosses zero. That is a static phase error, which the specification allows up to 80 ps, not a loop still acquiring.

## Fix

Settling is now judged about the static phase error, the mean error of the last 20 reference cycles of the run. The lock time is the later of lock asserted for good and the first of 20 cycles within 10 ps of that offset. The measurement fails when the offset exceeds 80 ps or when the last 20 cycles spread by more than 10 ps about it, so a loop that ends far off or still moving gives no lock time.

With four zero-error cycles at the start of the pump decks (`doc/notes/model-ff-operating-point.md`) the ff curve still gives -0.07 fC at +20 ps, but the cold start now crosses zero between +3 and +5 ps and rests at +3.5 ps. A loop that comes in from a wide positive error can still stop near +20 ps at ff. The dead band of the up branch belongs to the detector and pump, and the transistor benches judge it.
