# Real-number model

The model is a set of SystemVerilog modules under `model/`, one a block, joined by `pll_model` with the ports of the logic interface. It is event-driven at a 1 fs resolution and has no fixed time step. Every parameter is read at time 0 from the file named by `+params=FILE`, and a missing file or name stops the run.

| Module | What it models |
|---|---|
| `model_detector_pump` | tri-state detector, branch currents from the measured net charge, in-lock guard, tri-state leakage |
| `model_filter` | R, C1 and C2 solved exactly between input changes, and the hold switches to vmid |
| `model_ring` | frequency against vctrl for each of the 16 bands, phase integrated from the filter's trajectory |
| `model_prescaler`, `model_counters` | 2/3 prescaler and counters with N = 2P + S, P and S taken at terminal count, measured delays |
| `model_bias` | currents ready after the measured start time, and vmid |
| `model_gate` | clkout enabled through a two-flop synchroniser on the falling ring edge and a latch |

## Design

- The detector sets up on a reference edge and down on a feedback edge and resets when both are set. While a branch is on, the pump carries the branch current from a straight-line fit of the measured net charge (20 to 300 ps of either sign). At reset the charge the measured curve holds beyond that line (dead zone, fixed charge) follows as a pulse at branch current, so the net charge of a cycle equals the measured curve for errors up to 300 ps.
- With lock high, a branch still on at a falling pclk edge tri-states the pump after the measured guard delay, until the next reference edge. Tri-stated, the pump sources the measured leakage for the branch that is asked for.
- The filter's vctrl is a sum of a ramp and two exponentials between input changes, so the ring integrates its phase from the exact integral of vctrl. The ring's frequency is piecewise linear in vctrl through the table and extended with the end slopes.

## Parameters

`benches/model.py` (`characterise`) writes the parameter file from ngspice runs of the transistor blocks through the corner's header and netlist. `make model-params` runs the model bench at tt, ss and ff and copies the files to `model/params/`.

| Parameters | Run |
|---|---|
| `filter_r`, `filter_c1`, `filter_c2` | the filter's own elements, evaluated by ngspice at the corner |
| `leak_*`, `hold_r_*`, `bias_vmid` | DC points of pump, filter and bias; the hold switches and the vmid buffer as a delta |
| `bias_start` | bias block after a 10 ns supply ramp, currents within 5% |
| `prescaler_delay`, `counters_delay` | prescaler and counters at N = 11 from a 4 GHz clock, counts checked |
| `pump_*`, `guard_delay` | detector, pump, filter and bias, one reference cycle a phase point from -300 to +300 ps, net charge over the whole cycle; then a missing reference edge with lock high |
| `ring_*` | ring and bias at 0.20 to 0.45 V in every band, two periods timed after two |

The tri-state leakage is taken with 1 GOhm node shunts, which the operating points need, so it is an upper bound. The ring gets one charge kick on its first stage node, because the ring does not leave its balanced state in simulation.

## Results

Model bench (`signoff sim signoff/pll.toml model`), schematic blocks. Runs in `build/work/model/model-tt` and `model-ss`.

| Figure | Unit | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Lock from cold start at 4.0 GHz | us | ≤ 3 | 1.594 | 1.594 | not run |
| Loss-of-reference flag | cycles | ≤ 4 | 3.55 | 3.53 | not run |
| Output drift after the reference stops | % | ≤ 5 | 3.90 | 1.87 | not run |
| Smallest phase margin, every band and N | deg | ≥ 55 | 55.9 | 60.2 | not run |
| Crossover at N = 16 | MHz | 7.2 to 8.8 | 11.9 | | |
| Random jitter (estimate) | ps | ≤ 5 | 18.0 | not run | not run |

Settled means a phase error within 10 ps for 20 consecutive reference cycles; the lock time is the later of lock asserted for good and the start of that run. The drift is taken from every output period from the last reference edge to 2 us after the flag, against the mean frequency over the 200 ns before the stop, worst of N = 10 and 16 with the reference stopped low and high. The ss figures of the loss-of-reference and cold-start runs come from the model runs repeated on the ss parameter file after the testbench reset fix (`doc/notes/model-reset-edge.md`); the margin table at each corner is `margins.txt` in the run folder.

## Limits

- The pump's compliance is not modelled, so vctrl can leave the supply range during acquisition.
- The ring's frequency does not depend on the supply, and its table holds 0.20 to 0.45 V only.
- Net charge is measured on a cycle with its neighbours at other phase errors, so a slow recovery after a wide pulse is shared between points.
