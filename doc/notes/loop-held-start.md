# Loop bench: held start instead of uic

## What failed

The loop bench started its transistor runs with `uic` from an operating point of the detector, pump, filter, ring and bias. The pump's stack nodes (`ps`, `sp1`, `ns`, `sn1`) came out near 0 V at the first time point, although the operating point put them at about 0.34 V, so the first up pulse after the step went into charging the stack. The ten transistor cycles then corrected a cycle later than the model, and `model_agreement` read 35.0% at tt and 28.4% at ss against 20% (see Loop bench: model against the transistor loop).

## Cause

With `uic`, ngspice sets the node voltages from `.ic`, but the kit's devices start with the charges they hold at 0 V on every terminal. A node that only device capacitance holds shares that charge at the first step and falls towards 0 V. We reproduced this on a scratch deck with two 39-fin PMOS in series and a floating middle node preset to 0.494 V by `.ic`:

| Start | Middle node at the first point |
|---|---|
| `uic` | -1.8 µV |
| `uic`, 1 fF from the node to ground | 0.274 V |
| `uic`, `.ic` also on the devices' internal nodes | -1.8 µV |
| operating point with the `.ic` values held | 0.494 V |

## Fix

- The `dry`, `step` and `full` decks no longer use `uic`. Their transient solves its own operating point with every node held by `.ic` and releases the holds at time zero. The PLL's solved nodes are held at the start, and the ring's stage nodes, the dividers, the gate and the control inputs at 0 V, as the `uic` start gave them. The node list comes from a one-step run of the same deck (`*_nodes.log`), and the nodes of the deck's own voltage sources are left free.
- The `settle` deck holds the same start on the detector, pump, filter and bias, and solves its behavioural ring and dividers around it.
- The detector's precharged stages and reset gate have a DC solution half way up. The free operating point at ff landed in it, with `up` and `dn` at the supply and `reset` at 0.38 V, and the settling run at ff then ran a cycle slipped, with `dn` high for most of every period, until it stopped at 85.6 ns without a feedback edge near a reference edge. The start is now solved twice: once free, and once with `pre_up`, `pre_dn`, `core_upb` and `core_dnb` held at the supply and `reset` at 0 V, Newton starting from the free solution. At ff the held solution alone did not converge with any aid.
- Released from all-zero, the transistor divider puts a runt on `fb` in the first 50 ps (0.45 V for about 20 ps at tt, 0.43 V at ss), which the bench first took for a feedback edge too early to pair with the reference. The detector does not answer it (its `dn` first rises after the first whole feedback pulse), so a feedback edge now counts only if `fb` stays high for 100 ps.
- Every operating point of the bench tries a 1 GOhm shunt first (see the note below on aids).

The held start leaves the pump bias settled from the first cycle, so the dry runs settle at 4.4 ns at tt instead of 12.2 ns.

## Results

The first held runs, on the ring before it was widened and with the earlier model parameter files, gave the model error below (work-tree runs of bench `loop`, schematic). The second set is on the widened ring (see Ring bias filter, section Ring core widened) with the parameter files of its model bench runs, and is what the project now holds.

| Corner | Ten cycles, earlier ring | Settling run, earlier ring | Ten cycles, widened ring | Settling run, widened ring |
|---|---|---|---|---|
| tt | 53.4% | 3.05% | 48.5% | 7.06% |
| ss | 43.4% | 4.13% | 51.3% | 8.07% |
| ff | not run | not run | 63.6% | 11.2% |

The runs on the widened ring (`held-tt`, `held-ss`, `held-ff`) met every loop row at every corner: lock error 3.24, 3.50 and 2.49 ps, spur -73.2, -64.0 and -99.9 dBc, peak to peak 4.79, 2.62 and 1.92 ps, and largest sideband -36.7, -39.7 and -42.0 dBc (tt, ss, ff). No operating point of those runs needed more than the first aid.

The settling run, with the transistor detector, pump, filter and bias and the behavioural ring, agrees with the model within a few percent of the step. The ten transistor cycles with all eight blocks on transistors now correct faster than the model. At tt the phase errors went 34.1, 19.2, 2.0, -11.7 and -15.6 ps against the model's 34.1, 26.6, 15.6, 4.8 and -4.6 ps. The first correction (15 ps) is as large as that of the settling run for a step three times as large (15.4 ps from 99.9 ps, earlier ring), so the difference lies in the transistor ring or divider and not in the pump, which the settling run shares. The model's ring is the static gain of the ring fit. We have not yet found what makes the transistor ring answer a pump pulse more strongly, and `model_agreement` stays pending on the ten cycles.

## Operating-point aids

Before this change the fit points and the start reached their operating point only on a later aid in 11 decks at tt and 12 at ff. Every fit point and start at tt, ss and ff converged first time with a 1 GOhm shunt on every node, where 10 GOhm missed the start at tt and ff. The shunt serves the operating points alone, since the transients solve their own held operating point without it. It moves the leakage-held nodes: against no shunt at ss, `ps` by 1 mV and the ring's `vbot` by 4 mV. At tt and ff, where no operating point converges without it, `ps` starts at 0.14 V and 0.2 mV.
