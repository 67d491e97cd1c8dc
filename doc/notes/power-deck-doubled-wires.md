# Power deck: no figure at doubled wire loads

## What failed

In `make wires` on commit 5a60e28 the power bench gave no figure at tt with `wire_scale = 2` (run
`x2-tt`, schematic). Its post script stopped with "v(clkp): the clock runs at 4.61408e+09 Hz, more
than 1% from 4.75e+09 Hz". At 1x the same deck read 0.994 mW at 4.777 GHz (run `x1-tt`).

## Cause

The deck starts vctrl and the C1 node at 0.283 V in band 1 with N = 19, the point where the ring ran
at 4.75 GHz at 1x and tt, and its window is too short for the loop to pull the ring the rest of the
way. The doubled wire loads slow the ring by about 3% at that control voltage, so the window runs at
4.61 GHz and the deck's own check, which is right to refuse a power figure at the wrong frequency,
rejects it.

## Fix

Not made yet. The deck must find its start point in its own run: a short free-running sweep of
vctrl in band 1 at the run's wire load, then the power window from the control voltage that gives
4.75 GHz. Until then the row at doubled wires is listed as `wires-power` in `signoff/pending`, and
the power by block in the datasheet is the 1x run.
