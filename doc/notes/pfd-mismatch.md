# Detector threshold under mismatch

## What failed

The divider stage is a pulse-width threshold placed about 0.5 ps above the reset pulse, which is about 28 ps wide. Both are set by different devices, so a threshold offset of 15 mV/sqrt(nfin) moves one against the other by several ps. With seeds 1 to 3 at tt the down branch fires for 14 to 34 ps at zero phase error. The last trim also used 21.5 nm and 23 nm channels, which a fixed-pitch gate cannot draw.

A margin of three sigma needs the in-phase excess (reset pulse against threshold) held to within about 0.5 ps sigma, since the in-phase on-time may reach 2 ps and the total dead zone 3 ps. Comparing two delays near 28 ps to that precision would take hundreds of fins.

## What was tried

We tried to decide in-phase suppression with short delays instead. The second divider device was gated by the other branch's state (an inverter of its core node), so a branch's level node is clamped as soon as the other input has arrived and its passed pulse is the lead alone. All runs are scratch runs of the pump bench at tt on the schematic, nominal devices, with the two-by-42 nm pump of `pump-fixed-charge.md`. Charges are on-time at 40 uA.

| Attempt | Change | At 10 ps error | At 30 ps error | Result |
|---|---|---|---|---|
| 1 | state inverter 2 fins, pull-up 3 fins, clamp 4 fins | none | 28 ps | dead zone over 20 ps, the level node rises too slowly behind the core node |
| 2 | state signal from a replica of the modified inverter | none | 34 ps (rvt clamp: down fires at -10 ps only) | dead zone near 20 ps |
| 3 | replica, pull-up 4 to 5 fins, rvt clamp | 30 ps | 52 ps | down branch fires 10 ps in phase |
| 4 | plain state inverter, pull-up 6 to 8 fins, clamp 6 fins | 0 to 19 ps | 40 to 50 ps | dead zone 4 to 10 ps a side, the clamp does not pull the level below the buffer threshold before the reset |
| 5 | pull-up 4 fins, clamp 12 to 16 fins | none | 4 to 32 ps | dead zone over 20 ps |

In every attempt the clamp either came too late, so the whole reset pulse passed once a branch fired, or too early, so small errors passed nothing. The core node falls in about 20 ps at 0.7 V, and both the level node and the state signal wait on it.

## Status

Not solved. `spice/pfd.sp` is unchanged, the in-phase row holds at nominal devices only, and the 21.5 nm and 23 nm channels remain. The pump bench now judges the in-phase pulse and the dead zone on nominal devices and five seeds, so it reports this failure instead of hiding it.
