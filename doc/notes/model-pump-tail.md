# Model bench: pump tail read from two cycles

## What failed

With the ring table taken without a node shunt and R1 at 4.3 kOhm, the model's cold start at ss asserted lock at 1.85 us and then held the feedback 131.0 ps behind the reference to the end of the run, so the bench stopped with "the loop ends 131.0 ps off" and printed no figure (work-tree run `r43/model-ss`, schematic). The same stop had ended attempt 2 of "Loop phase margin and crossover over corners" at ss (135.9 ps), and the C2 fault's model run at ss in the last clean-clone CI run (88.5 ps), where it voided the fault's `lor_hold` item.

## Cause

The model releases a tail after each pulse, fitted as an exponential through the net charge of the first two cycles after the pulse. At ss those two cycles after an up pulse hold almost the same charge (-0.577 and -0.531 fC with leakage taken off), and only then does the tail fall away. The exponential through them had a 47 ns time constant and -7.0 fC in all, while the record holds -1.8 fC over 16 cycles. Every up pulse above 0.58 fC gets the whole tail, so in lock the model pulled 1.76 µA out of vctrl and balanced it with a standing 131 ps up pulse of 6.5 fC a cycle. The transistor pump gives no such offset.

## Fix

The tail is now taken over the 16 idle cycles that follow the third pulse of the train, which the deficit measurement already runs. It is the exponential with the same charge and the same mean delay over those cycles, plus what that exponential leaves beyond the last one. At ss this gives -1.76 fC with 7.1 ns for the up branch. The cold start of `r43/model-ss` rerun with that tail alone locks at 1.85 us and settles.

At tt the down tail after a train is 0.88 fC with 26 ns. The two cycles after a single pulse from idle had stayed within the 1% floor there, so the model had no tail at tt before.
