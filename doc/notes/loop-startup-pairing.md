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

## Start settled within the first period

### What failed

At ss with passives at 0.8 (run `x-passives-ss-loop` on 71c39b6, schematic) the loop bench exited with status 1 and no loop row was judged. The step run's first stepped reference edge came 0.24 ns before `pump_en` rose, the model comparison refused the negative enable lead, and vc1 fell by 0.42 mV over the ten cycles, so the correction check read the wrong sign.

### Cause

The pairing waits for the dry run's start-up, judged from the mean of vctrl - vc1 over each feedback period against the last one (0.5 mV). The ring's start pulls vctrl down against vc1 by 0.9 to 1.6 mV, and the kick decays with R times the series C1 and C2 (3.9 ns at nominal passives, 5.6 ns at 1.2 and 2.5 ns at 0.8). The mean over the first whole feedback period lies near the edge of the band at every crossing. In the dry runs of the present circuits (last dry run of each, schematic) it is 0.64 mV from the last period's mean at ss and -40 °C (`xl-cold`, passives at 1.2) and 0.73 mV at ff, 0.665 V and 125 °C (`xl-hot`), so pairing starts at 4.61 and 4.57 ns. At ss with passives at 0.8 (`xl-passives`) the faster decay leaves it 0.35 mV away, every period is inside the band and the start counts as settled at 0 ns.

The first regular feedback edge then became the first stepped edge, below 1 ns. The pump's enable was placed half a reference period ahead of it but never before 0.5 ns, and that floor silently moved the enable past the edge. At the other two crossings the start-up ends after 4.5 ns, and at tt after 4.4 ns (see Loop bench: held start instead of uic), which hid the floor.

### Fix

The step and full runs now pass the later of the dry run's settled time and 2.5 ns (the 0.5 ns floor plus half a reference period) to the schedule as the earliest stepped edge. The enable is then always exactly half a period ahead of the first stepped edge, and a schedule that would put it before 0.5 ns stops the bench instead of being clamped. Feedback edges before that point get zero-offset reference edges as before. The unit tests cover a start settled at once (first stepped edge on the second feedback edge, enable 2.0 ns ahead), a later start that keeps its own edge, and the enable arithmetic at and below the floor.

### Result

In run `xl-passives` (ss, passives at 0.8, schematic) the first stepped reference edge is at 4.61 ns and `pump_en` rises at 2.61 ns. Every period held 16 ring periods, the phase error went from 38.7 ps to -11.7 ps (-50.3 ps beyond -0.1 ps of open-loop drift), and vc1 moved up by 1.09 mV, so the correction check passes. The fall of vc1 in the earlier run came with the enable inside the ten cycles and was not traced further.
