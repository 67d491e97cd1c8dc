# Loss-of-reference flag toggles when the reference dies during its acknowledge

## What failed

With the reference stopped for 500 ns, back for 14 ns and stopped again, `lor` rose and fell 89 times in the following 3 us (design review finding 22). The logic bench's case of the same stop, run on the earlier detector, gave 98 rises (work-tree run logic-mut).

## Cause

The 14 ns were enough for the flag to pass the reference-domain synchroniser and for the sequencer to raise its acknowledge, and then the reference domain stopped with the acknowledge held. In the fb domain the latch term of the flag was cleared, so the flag followed the three-miss condition alone. The 3-bit Gray phase ran on with the reference away and came round to the stale echo every eight fb edges, which read as a reference edge, so the flag dropped for three edges in every eight.

## Fix

The phase counter stops while the three-miss condition holds, so it never comes round to the echo. The acknowledge clears the flag only on an fb edge that has seen a falling reference edge. In the same case the flag now drops once while the reference is back, rises again 3.48 locked fb cycles after the last falling edge and stays set until the reference returns for good. The logic bench keeps the case as `stop_in_ack`.
