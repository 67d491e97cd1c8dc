# Band search gives different bands in equal runs

## What failed

Two runs of the cold start at tt and N = 16 chose bands 3 and 2 (design review finding 23).

## Cause

4.0 GHz lies near the middle between bands 2 and 3 at tt (66.5 and 60.4 counts of 64 at vmid). A count of fb edges over 32 reference cycles is good to one count, 3.1%, which is more than the difference between the two bands' errors.

## Fix

The last two steps, which decide between the two codes either side of the target, count over 64 cycles, and the better of those two codes wins. On a tie the code that counted low wins, because the window pulls a band further up than down at ss. A tie is still possible where the target lies within about half a count of the middle, and there both bands reach it. The search takes 64 more reference cycles, so the earliest lock comes 256 ns later. The lock case of the logic bench checks that every search ends within two counts of the nearest band at vmid.
