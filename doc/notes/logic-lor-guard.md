# Loss-of-reference flag late without the in-lock guard

## What failed

Before the model existed, the logic bench ran against a behavioural loop of its own with an ideal detector and pump and no in-lock guard. With the reference stopped low while locked at N = 16, the flag came 4.56 locked feedback cycles after the last reference edge, against the 4 cycles of the specification's loss-of-reference row. Stopped high, it came after 3.55 cycles.

## Cause

The logic flagged on the third missed feedback edge, as designed. The loop slowed down under it. The first fb edge after the stop turns the down branch on, and with no reference edge to end it, the branch stayed on until the flag tri-stated the pump. The three fb periods after the stop were 4.6, 5.6 and 6.1 ns instead of 4 ns.

## Fix

Nothing changes in the logic. The pump's in-lock guard (design review finding 2) cuts the down pulse within half a pclk period, so the fb period stays near its locked value until the flag. With a guard that cuts after 1 ns added to the behavioural loop, the flag came after 3.58 cycles stopped low and 3.07 stopped high. The bench keeps measuring the flag time in locked fb cycles, so a model or pump without the guard fails it.
