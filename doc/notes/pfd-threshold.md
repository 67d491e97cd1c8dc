# Placing the detector threshold

## What failed

The divider stage behaves as a pulse-width threshold, and its knee is steep. With the first sizing (three-stage buffer, equal branches) one fin in either pull-up moved the point where a branch starts to fire by 3 to 5 ps, and a change in one branch moved the other, because both share the reset NOR and each level node gates its own core keeper. When the pump netlist changed (larger up switch, kick capacitors on `up` and `dnb` in place of dummy switches) the tuned point moved again at tt. The up branch no longer fired below 3 ps of phase error, and the in-phase runt on `up` (about 0.45 V) coupled 1.25 ps of charge into the up source node through the kick capacitor although the switch stayed off.

## Fix

- The buffer has five stages, so a runt that just fails is gone before `up`, `upb`, `dn` and `dnb`. The in-phase charge at tt fell to 0.08 ps (up) and 0.24 ps (dn).
- The last trim was first made with channel length (21.5 nm on the up pull-up pair and 23 nm on the dn divider stack). A fixed-pitch gate cannot draw those lengths, so the threshold is now placed with fins and flavours at 21 nm (see Detector threshold under mismatch, section Drawable threshold).
- At tt the reset (core) pulse is 28.2 ps wide on the up side and 31.4 ps on the dn side, and each branch starts to deliver charge about 0.5 ps above its own reset pulse (pump bench, tt, scratch probe of the core nodes).

## What is left

- A symmetric NOR (two series stacks in opposite order) removed part of the 3 ps difference between the core pulses but made the in-phase charge and the dead zone worse at tt, so the plain NOR stays. Its stacked PMOS make the lagging branch's pulse wider after a long lead of the other input, so with fb leading by 50 to 200 ps the up branch fires partly (11 to 36 ps at tt). This only lowers the down gain for large errors.
- The threshold is not tied to the reset pulse by construction, so it drifts over corners and mismatch (see Detector threshold under mismatch).
