# Start-up after a slow supply ramp

## What failed

With the supply ramped from zero in about 1 µs and `rst_n` released when the supply reached its final value, the loop did not lock: the band search counted a ring that ran slower than it would once its bias settled, ended on code 0 and set `cal_fail`, and the logic then waited for a register write. This was seen in the real-number model around the shipped logic with the ring's frequency following `nbf` of the ring's bias section on transistors. No bench of the project ramps the supply slower than 10 ns or starts from anything but a fast ramp or an operating point, so none of them met this case.

## Cause

The ring's bias filter (`Rfilt` 4 MOhm, `Cfilt` 2 pF in `spice/ring.sp`: 8 µs, 11.5 µs with the passives 20% high) is brought up by the start-up replica and bypass, which the `fast` and `slow` timers switch on only when the supply rises fast. After a slow ramp neither timer fires, `nbf` charges through `Rfilt` alone and is still low when the search starts.

## Fix

A condition of use, since the specification sets no supply ramp or reset timing and the lock time is counted from `rst_n` rising: `rst_n` stays low for at least 60 µs after the supply is within its range (five time constants with the passives 20% high), unless the supply rises from zero within 10 ns. The datasheet states it in its Start-up section and in the `rst_n` rows of the port tables, as does the README. No circuit was changed, and no bench runs a slow ramp.
