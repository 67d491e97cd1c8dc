# Real-number model

The model is a set of SystemVerilog modules under `model/`, one a block, joined by `pll_model` with the ports of the logic interface. It is event-driven at a 1 fs resolution and has no fixed time step. Every parameter is read at time 0 from the file named by `+params=FILE`, and a missing file or name stops the run.

| Module | What it models |
|---|---|
| `model_detector_pump` | tri-state detector, branch currents from the measured net charge, charge lacking after idle, tail, in-lock guard, tri-state leakage |
| `model_filter` | R, C1 and C2 solved exactly between input changes, the hold switches to vmid, and vctrl clamped to the ring table's window |
| `model_ring` | frequency against vctrl for each of the 16 bands, phase integrated from the filter's trajectory |
| `model_prescaler`, `model_counters` | 2/3 prescaler and counters with N = 2P + S, P and S taken at terminal count, measured delays |
| `model_bias` | currents ready after the measured start time, and vmid |
| `model_gate` | clkout enabled through a two-flop synchroniser on the falling ring edge and a latch |

## Design

- The detector sets up on a reference edge and down on a feedback edge and resets when both are set. While a branch is on, the pump carries the branch current from a straight-line fit of the measured net charge (20 to 300 ps of either sign). At reset the charge the measured curve holds beyond that line (dead zone, fixed charge) follows as a pulse at branch current, so the net charge of a cycle equals the measured curve for errors up to 300 ps.
- A branch's first pulse after idle charges the stack's internal nodes before current reaches vctrl. Each branch carries a deficit (C) that is taken from the charge of its next pulse before any is delivered. Between pulses the deficit moves back toward its idle value with the measured time constant, and it is set to its disabled value while `pump_en` is low. A negative deficit is a surplus, which the down branch shows at tt. Both branches are on until every reset, so a reset also leaves the branch that did not carry the net charge with no deficit. Its share of a first pulse is already in the measured deficits, which are net charges.
- The stack goes on recharging through the stack for several cycles after a pulse, so some of its charge reaches vctrl later. The table is taken on the second of two equal pulses and counts the first cycle of that tail, so the model holds back that much from the pulse and releases the whole fitted tail from 3 ns after the reference edge, decaying with its measured time constant. A pulse whose charge is below the counted part gets a proportionally smaller tail.
- With lock high, a branch still on at a falling pclk edge tri-states the pump after the measured guard delay, until the next reference edge. Tri-stated, the pump sources the measured leakage for the branch that is asked for.
- The filter's vctrl is a sum of a ramp and two exponentials between input changes, so the ring integrates its phase from the exact integral of vctrl. The ring's frequency is piecewise linear in vctrl through the table and extended with the end slopes.
- While the pump drives the filter, vctrl is clamped to the ring table's window (`ring_vctrl_0` to the last `ring_vctrl_*`, 0.20 to 0.45 V), so the model never locks where the ring was not measured. The filter finds the time at which a segment leaves the window and starts a clamped segment there, in which vctrl stays at the limit and vc1 settles to it with R C1. The clamp takes the current that would push vctrl further out, as an ideal diode to the limit would, and lets go when the pump turns inward. In hold the switches set vctrl and the clamp is off, so vctrl comes up from 0 V at power-on through the hold switches.

## Parameters

`benches/model.py` (`characterise`) writes the parameter file from ngspice runs of the transistor blocks through the corner's header and netlist. The model bench and the loop bench each run it in their own run folder, and no bench judges a row from a committed parameter file. `make model-params` runs the model bench at tt, ss and ff and copies the files to `model/params/`, which the logic bench reads.

Independent decks run side by side, at most three ngspice processes at a time with one thread each. The filter comes first, then the DC points, the bias start, the divider and the ring table together. The ring table runs in three chains of bands (0, 3, 6 and so on), and each band's run time is set from the slowest point of the band three codes faster, so the table does not depend on which chain finishes first. The pump's table, idle and enable decks then run together at the vctrl of the step band.

| Parameters | Run |
|---|---|
| `filter_r`, `filter_c1`, `filter_c2` | the filter's own elements, evaluated by ngspice at the corner |
| `leak_*`, `hold_r_*`, `bias_vmid` | DC points of pump, filter and bias; the hold switches and the vmid buffer as a delta |
| `bias_start` | bias block after a 10 ns supply ramp, currents within 5% |
| `prescaler_delay`, `counters_delay` | prescaler and counters at N = 11 from a 4 GHz clock, counts checked |
| `pump_*`, `guard_delay` | detector, pump, filter and bias at the vctrl where the ring table holds 4.0 GHz in the band nearest vmid (`pump_vctrl`), two reference cycles a phase point from -300 to +300 ps after a 200 ps pulse of each sign, net charge over the whole second cycle; then a missing reference edge with lock high |
| `pump_deficit_*`, `pump_recovery_*`, `pump_tail_*` | the same blocks from the pump at rest, three 200 ps pulses of one sign, 16 cycles without edges and one more pulse |
| `pump_deficit_off_*` | the same from the disabled pump at rest, with `pump_en` raised 2 ns before two 200 ps pulses |
| `ring_*` | ring and bias at 0.20 to 0.45 V in every band, two periods timed after two |

The tri-state leakage is taken with 1 GOhm node shunts, which the operating points need, so it is an upper bound. The detector-pump and ring decks run with 10 GOhm shunts, and a deck that still finds no operating point is repeated with the next option set of its list, which the log names (`doc/notes/model-ff-operating-point.md`). The table decks start with four zero-error cycles, because the first cycles after the operating point do not give a settled pump's charge, and the idle decks start with four cycles without edges. The idle and enable decks hold the pump's own nodes at their start where the pump comes to rest without a shunt, since a shunt pulls the stack nodes of an open branch toward ground (see Loop bench: model against the transistor loop). Those nodes are solved a second time with no shunt and every other node held, or, where Newton misses that point, left to settle in a 4 ms transient without a shunt, run at a reltol of 3e-4 because only its end is used. A run solves each rest once, and the loop bench's start shares it with its characterisation. The ring gets one charge kick on its first stage node, because the ring does not leave its balanced state in simulation.

## Results

Model bench in the clean-clone `signoff run --only spec` of commit ff9b9cc, schematic blocks, one run a corner. The parameter files in `model/params/` come from the model bench runs `x1-tt`, `x1-ss` and `x1-ff` of `make wires` on commit 413bcc5 (wire loads at 1x, the ring bank of 1.97, 4.15, 8.72 and 17.75 fF), and they must be made again with `make model-params` after any change to a block, since the logic bench reads nothing else.

| Figure | Unit | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Lock from cold start at 4.0 GHz | us | ≤ 3 | 1.594 | 1.722 | 1.594 |
| Loss-of-reference flag | cycles | ≤ 4 | 3.53 | 3.52 | 3.53 |
| Output drift after the reference stops | % | ≤ 5 | 2.62 | 1.77 | 3.78 |
| Smallest phase margin, every band and N | deg | ≥ 55 | 61.0 | 61.9 | 53.5 (missed) |
| Crossover at N = 16 | MHz | 7.2 to 8.8 at tt | 8.57 | 6.05 | 8.66 |
| Random jitter (estimate) | ps | ≤ 5 | 4.49 | 4.35 | 3.72 |

The ss and ff crossovers are from the work-tree model bench runs of the widened ring, since the spec run judges the crossover at tt alone.

The logic's fine search steps move the earliest lock 256 ns later. With them, the vctrl clamp and the lock time from the last entry into tolerance, the work-tree model bench runs `logic-model-tt` and `logic-model-ss` (schematic blocks, committed circuits) gave a lock time of 1.978 us at tt (band 2) and 1.886 us at ss (band 1); ff was not run. The same runs gave a flag after 3.53 cycles at both corners, a drift of 2.65% and 1.88%, a smallest phase margin of 61.7 and 63.0 deg, a crossover of 8.69 and 5.81 MHz and a jitter estimate of 4.45 and 4.41 ps (tt, ss).

Settled means a phase error within 10 ps of the static phase error from the reference edge after the last error outside it, with at least 20 cycles after that error, where the static phase error is the mean of the last 20 cycles of the run and must lie within 80 ps. The lock time is the later of lock asserted for good and that edge. The cold starts rest at -0.9 ps (tt) and -0.6 ps (ss). An earlier ff parameter file held the loop 20 ps behind the reference (see Model bench: lock time not found at ff). The drift is taken from every output period from the last reference edge to 2 us after the flag, against the mean frequency over the 200 ns before the stop, worst of N = 10 and 16 with the reference stopped low and high. In every case the largest drift comes within 7 ns of the last reference edge, from the down pulse that the in-lock guard cuts, and the leakage adds little over the 2 us. The margin table at each corner is `margins.txt` in the run folder.

The crossover at N = 16 scales with the loop current, the ring gain and R at each corner (linearised loop on the committed parameter files):

| Corner | Band | Ring gain (GHz/V) | Loop current (uA) | R (kOhm) | Crossover (MHz) |
|---|---|---|---|---|---|
| tt | 3 | 5.00 | 38.2 | 4.30 | 7.96 |
| ss | 1 | 3.27 | 37.1 | 5.16 | 6.04 |
| ff | 6 | 6.26 | 39.0 | 3.44 | 8.35 |

The loop current is the mean of the two branch slopes of the measured net charge, not the DC current of the pump. The spread over corners is set mainly by the ring gain. The rows are from the work-tree model bench runs `f26/model-tt`, `x3/model-ss` and `f26/model-ff` (schematic, R1 4.3 kOhm, C1 26 pF), which take the pump at the vctrl of the step band. The same runs gave a lock time of 1.85, 1.978 and 1.85 us, a drift of 2.60%, 1.75% and 3.78%, a smallest phase margin of 64.83, 65.89 and 57.17 deg and a jitter estimate of 3.23, 3.85 and 3.05 ps (tt, ss, ff).

## Spread-spectrum runs

The cold-start testbench takes `+spread=TIME` (ns), which writes 0x07 to the control register at the first reference edge after that time. It then logs the write, the modulator's `running` state, its `period_offset` at every fb rising edge and every kill of the in-lock guard. The offset is read before the edge's own register updates, so it is the offset of the period that the edge begins. The model bench starts three such runs at N = 16 after the cold start, two at a time, beside the loss-of-reference runs and the jitter estimate.

| Run | Length | Reference | Output edges logged |
|---|---|---|---|
| `spread` | 34.5 µs | runs throughout | from 3.5 µs |
| `spread_lor_low`, `spread_lor_high` | 20 µs | stopped low or high at 17.68 µs, the bottom of the profile | from 17.5 µs |

A run that is not locked at the write, or that loses lock or stops spreading before the end of its analysis, prints no spread figures, so their rows fail as not measured. The spread run is analysed over one profile period, the 7626 reference cycles from the first reference edge after 3.5 µs. The output phase is the index of the clock edge, interpolated linearly between edges.

- Depth and top come from 1 µs means of the output phase over windows that start at every reference edge of the period. A window that runs past the end of the period continues from its start, since the phase is periodic over one profile period once its mean frequency is removed.
- The spectrum is exp(j2π(θ − f̄t)) on a 1 ns grid, transformed over exactly one period without a window and normalised so that a pure tone reads 0 dB. The reduction is minus the largest sum of the lines weighted by a Gaussian of 1 MHz at −3 dB. The lines within 30 MHz of N × 250 MHz are written to `spread_spectrum.txt` in the run folder.
- The jitter is the rms time interval error of the output phase at every rising reference edge against the ideal spread clock, whose period from each fb edge is N − period_offset/2^23 ring periods. The mean is removed and the rms divided by N × 250 MHz. The alignment matters: the same tt run reads 13.4 ps as logged, 14.5 ps with the offset taken one cycle late and 21.6 ps three cycles late.
- The loss-of-reference runs count the flag as in integer mode and take the drift against N × 250 MHz over every output period for 2 µs from the last reference edge. The last offset before the stop must lie within 40 steps of the profile's bottom (r = 3813).
- The bench also prints the largest phase error from the write on (`spread_phase_error_ps`), the guard kills per 1000 reference cycles (`spread_guard_trips`) and the shortest output period against the nominal one (`spread_min_period_pct`). The rows of the spread run are left out when that phase error lies beyond either end of the pump's charge table (±300 ps), where the model's charge is extrapolated. The loss-of-reference runs apply the same limit up to the stop.

## Faults

`tests/faults/filter_c2_decade.patch` types C2 of the filter a decade low, and the `lor_hold` row must fail with it. Applied to a copy of the project with the earlier parameter files (pump of four-device stacks, no idle deficit or tail), the model bench gave these drifts:

| Corner | Clean (%) | With the fault (%) |
|---|---|---|
| tt | 2.61 | 11.37 |
| ss | 1.47 | 7.80 |
| ff | 3.96 | 13.26 |

The other rows of the bench stayed met with the fault (lock 1.594 to 1.722 us, flag 3.52 to 3.54 cycles, smallest phase margin 61.8 deg or more).

With R1 at 4.3 kOhm and C1 at 26 pF the fault reads 8.21% at ss (work-tree run `g1/fault-ss`, against 1.75% clean in `f26/model-ss`). In the last clean-clone CI run before the pump tail was taken over 16 cycles, the fault's model run at ss stopped without figures, because its cold start ended 88.5 ps off (Model bench: pump tail read from two cycles), and signoff counted the fault as not caught. A cold start that does not settle now leaves only `lock_time_us` unprinted.

## Limits

- The pump's compliance is modelled only as the hard clamp at the ends of the window. A transistor pump still sources some current past 0.45 V, where the model's ring has no table.
- The ring's frequency does not depend on the supply, and its table holds 0.20 to 0.45 V only.
- The deficit is measured at 200 ps. It is taken as a fixed charge, which holds within 0.4 fC from 30 to 200 ps at tt.
- The tail is one exponential with the charge and mean delay of the 16 idle cycles after a train of three 200 ps pulses. A tail that holds for a cycle or two before it falls (the up branch at ss) is released earlier than on transistors, with the right charge (Model bench: pump tail read from two cycles).
- Whether a near-zero error gives a pump pulse is not modelled. Its table charge is taken from the deficit and gives a tail like any other.
