# Loop bench: detector pairing at start-up

## What failed

The first closed-loop runs on behavioural blocks started with a 40 ps offset and drifted away from lock instead of correcting it. The feedback divider came out of its initial state with a rising edge at 0.19 ns, before the first reference edge. That edge set the detector's down output, the first reference edge then reset it, and from there on every feedback edge was paired with the following reference edge. The detector read a 40 ps lag as a 3.96 ns lead and the pump sank current for almost the whole cycle.

## Cause

A phase-frequency detector pairs edges by count. Any feedback edge that has no reference edge of its own shifts the pairing by one cycle, and the divider's first edges after power-up are not under the bench's control.

## Fix

The loop bench now finds the feedback edges in a dry run (pump disabled, same initial conditions) and builds the reference as a piecewise-linear source through the usual driver:

- each feedback edge before the first regular one gets a reference edge at zero offset, so the detector starts balanced;
- the reference is periodic at 4 ns from the first regular feedback edge on, placed at the wanted offset (40 ps or 100 ps);
- in the transistor runs `pump_en` rises half a reference period before the first paired edge, so nothing from power-up reaches vctrl.

The first phase error of each run is logged, and it lands within 0.5 ps of the wanted offset.
