# Pump bench: time step between the edges

## What failed

The pump bench ran every transient at a 1 ps maximum step, about one time point a ps over 600 ns of runs a corner, and took 12 minutes at tt on two threads (work-tree run `pump-base-tt`). A first cut to a 5 ps maximum step over the whole run changed the detector's response near zero phase error far beyond the 0.1 ps we allow for a bench change. With nominal devices at tt the up charge at +0.5 and +1 ps fell from 9.21 and 16.03 ps to 0.02 ps or less, so the branch that just fires stopped firing (scratch run of the nominal phase sweep, schematic).

## Cause

Truncation error does not limit ngspice's step in these decks. Every device charge of the detector and pump, and every wire capacitor, holds far less than chgtol (1e-14 C), so the error estimate passes any step and the maximum step alone sets the accuracy. With 5 ps allowed, the run took 5 ps steps straight through the detector's switching, 80 to 150 ps after each source edge.

Lowering chgtol to 1e-18 C made the truncation error count (steps of 0.3 ps through the switching), but it resolved every pclk edge just as finely, and the run took as long as at 1 ps. A finer uniform reference failed in ngspice itself. At 0.5 and 0.8 ps maximum step the nominal sweep stopped on "Timestep too small" at `vpfd#branch` (4.75 and 49.25 ns), so 1 ps stays the reference.

## Fix

The bench now adds a source with breakpoints every 1.25 ps for 200 ps after each rising ref and fb edge, and runs at a 10 ps maximum step. After each breakpoint ngspice cuts the step to a tenth of the spacing to the next one and lets it grow by two at most, so the step stays at 0.5 ps or less while the detector and the pump switch. The recovery between the edges runs at up to 10 ps. The guard run keeps 1 ps throughout, because its cut is timed by pclk and not by a source edge.

A spacing of 2.5 ps was tried first. It gave the same printed figures at tt within 0.11 ps, but the down charge of seed 2 at +3 ps, a branch that just fires, moved from 2.40 to 1.20 ps and its dead zone from 0 to 2.15 ps (work-tree run `pump-new1-tt`). With 1.25 ps that point reads 2.32 ps and the dead zone stays at 0.

The charge of a branch that just fires depends on the step pattern by a few tenths of a ps, even below 1 ps. For the nominal point at +0.5 ps at tt the up charge is 9.21 ps at a 1 ps step, 9.49 ps with the breakpoints and 9.78 ps with breakpoints every 1 ps under a 1 ps maximum step (scratch runs). The printed figures at tt and ss rest on no such point. At ff the dead zone of seed 2, which is the printed figure, rests on an up branch that just fires at +10 ps. Its charge there is 2.50 ps at a 1 ps step, 2.30 ps with the breakpoints, 2.29 ps with breakpoints every 1 ps under a 1 ps maximum step and 2.36 ps with breakpoints every 0.625 ps, so the dead zone reads 7.16 ps against 6.98 ps at a 1 ps step (work-tree runs `pump-base-ff` and `pump-new2-ff`, scratch runs for the finer steps).

## The short block benches

The gate and power decks ran at a 1 ps maximum step against a clock of 210 ps. At 2 ps the figures at tt moved by a small fraction of their margins, so both now run at 2 ps (work-tree runs `pump-short-gate-tt` and `pump-gate2-tt`, `pump-short-power-tt` and `pump-power2-tt`, schematic):

| Bench | Figure | 1 ps | 2 ps | Limit |
|---|---|---|---|---|
| gate | min_pulse_pct | 49.812 | 49.805 | at least 40 |
| gate | power_mw | 0.0959 | 0.0966 | |
| gate | wall time | 138 s | 84 s | |
| power | power_mw | 0.78665 | 0.78679 | at most 14 |
| power | fout_ghz | 4.753 | 4.7515 | 4.75 within 1% |
| power | wall time | 312 s | 186 s | |

With the gate fault of `tests/faults/gate_output_fins.patch` applied to a copy, the gate bench at 2 ps read min_pulse_pct 0 at tt, so the fault is still caught (work-tree run `pump-gatefault-tt`).

A 4 ps step was tried as well. The gate bench still passed (min_pulse_pct 49.701, power_mw 0.0981, 55 s), but the power bench failed. Near 32.57 ns ngspice cut its step to almost nothing, several rows of `power_waves.txt` carried the same time, and the post script stopped on a time that did not increase (work-tree run `pump-power4-tt`). We kept 2 ps for both.
