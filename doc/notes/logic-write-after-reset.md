# Register write lost right after reset

## What failed

In the first version of the logic bench's `cal_fail_low` case, the divider was written 1 ns after `rst_n` rose. The search then ran at N = 16 instead of 10, ended on code 14 and never set `cal_fail`.

## Cause

The register block is reset by the reference domain's synchronised reset, which is released on the second reference rising edge after `rst_n` rises. A write before that edge meets registers that are still held in reset and is dropped. At the 125 MHz reference of that case the window is 16 ns.

## Fix

The reset synchroniser stays, because an asynchronous release would let the registers leave reset on different edges. The register map in the logic's block note states that writes in the first two reference cycles after reset are lost. The bench waits four reference cycles after the release before its first write.
