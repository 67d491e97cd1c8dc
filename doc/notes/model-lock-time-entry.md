# Lock time read before the loop had settled

## What failed

A record with lock asserted at 1.0 us, the phase error settled at 1.2 us, one error 40 ps off at 1.40 us and one 60 ps off at 2.5 us gave a lock time of 1.202 us (design review finding 21).

## Cause

The lock time took the first run of 20 cycles within 10 ps of the static phase error. Errors after that run were not looked at, as long as the last 20 cycles of the record were settled.

## Fix

The settled time is now the reference edge after the last error outside the tolerance, and at least 20 cycles must follow that error. The lock time is the later of that edge and lock asserted for good. The record of the finding now reads 2.506 us, and a record that leaves the tolerance for 25 cycles and comes back reads the edge after its return.
