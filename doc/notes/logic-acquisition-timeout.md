# Loop that cannot reach its target never fails

## What failed

With the logic's feedback input fed from a clock 3% slow in every band, the sequencer stayed in acquisition for 20 us with the pump on and never set `cal_fail`. With the clock 0.4% slow, the lock windows passed four exact counts in a row, lock and the output gate came on, and the summed slip dropped them again about every 3 us, for as long as the run lasted (design review finding 20). At ss, N = 19 and a reference about 1.3% fast, the model locked at a vctrl of 0.468 V, outside the ring table, with `cal_fail` low.

## Cause

Nothing bounded the acquisition or counted the losses of lock, so only the band search could set `cal_fail`. The search allowed an end band 4 counts of 32 (12.5%) off its target, while at ss the control window pulls band 0 up by 10.1% and band 15 down by 8.2%. The model let vctrl run past the window, where the ring's table is extrapolated.

## Fix

- The acquisition ends in `cal_fail` when lock has not come 512 reference cycles after it began. Three losses of lock are restarted from bias, and the fourth ends in `cal_fail`. A lock held for 65.5 us, a divider or override write, `start` low and a returning reference clear the count. The failed state holds vctrl at vmid with the pump off and the gate closed.
- The search's reach comes from ss. An end band fails when its 64-cycle count is more than 6 from 64, which the count's own error of one keeps beyond both 10.1% and 8.2%. A target between that and the true reach is left to the time-out.
- The model clamps vctrl to the ring table's window (Real-number model, Design).

The logic bench now runs the three feedback clocks (3% slow, 3% fast and 0.4% slow) and, at ss with N = 19, the reference 1.3% fast and 1.3% slow. The fast one also forces code 0 by the override, so the loop runs into the top of the window and times out.
