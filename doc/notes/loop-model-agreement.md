# Loop bench: model against the transistor loop

The loop bench compares the real-number model with the transistors on the same phase step, in two places:

- the ten transistor cycles from 40 ps off lock (`step`, eleven phase errors from the first paired edge);
- the first 100 ns of the settling run from a 100 ps step (`settle`, 26 phase errors).

For each run the model testbench `tb_step` runs in Icarus with the committed parameter file of the bench's corner (`model/params/CORNER.txt`). It is stepped by the first phase error that the transistor run measured, not by the nominal offset, so a misplaced reference edge does not count as disagreement. Its pump is enabled as long before the first stepped edge as the transistor pump was (2.0 ns in `step`, 1.65 ns in `settle`), because the first pulses after `pump_en` rises lack charge. The model's reference then starts three cycles plus the enable lead, rounded up to whole cycles, before the step rather than 40, since there is no lock to settle into, and the tri-state leakage (an upper bound) would otherwise walk the phase by about 15 ps before the step. The largest cycle-by-cycle difference in percent of the step is printed for each run (`model_error_step_pct`, `model_error_settle_pct`), and the larger of the two is `model_error_pct`. The whole transistor run (`--full`) is compared over its first 100 ns in the same way. The run folder holds both responses cycle by cycle in `model_agreement.txt`. A missing or unreadable parameter file, or a failed model run, leaves the figure unprinted and fails the bench.

## What failed

The runs with the comparison missed the specification's 20% by far.

| Run folder | Run | Step | Difference | Worst cycle (transistor against model) |
|---|---|---|---|---|
| loop/tt1 | step | 31.4 ps | 88.9% | 2 (16.0 ps against -11.9 ps) |
| loop/tt1 | settle | 100.0 ps | 68.5% | 3 (43.8 ps against -24.7 ps) |
| loop/tt2 | step | 31.4 ps | 56.4% | 2 (15.8 ps against -1.8 ps) |
| loop/tt2 | settle | 100.0 ps | 41.3% | 2 (78.4 ps against 37.1 ps) |
| loop/ff2 | step | 40.0 ps | 97.7% | 5 (-17.8 ps against 21.3 ps) |
| loop/ff2 | settle | 100.0 ps | 38.6% | 1 (107.4 ps against 68.8 ps) |

Run loop/tt1 used an older tt parameter file whose ring gain at 4.0 GHz was 1.4 times that of the loop bench fit. The parameter files used by loop/tt2 and loop/ff2 give 4.51 GHz/V (band 3) and 5.78 GHz/V (band 6), close to the fit. In every run the transistor loop corrects a cycle later than the model. At ff the model also fell by only 2 to 6 ps a cycle for nine cycles, while the transistor loop crossed zero at the fourth cycle.

## Causes

We found three causes.

- **Slow model decay at ff.** The detector-pump table at ff held -0.07 fC at +20 ps, between 2.3 fC at +10 ps and 1.6 fC at +50 ps. The +20 ps point was the first up pulse of its deck after the zero-error setup cycles, and at ff those cycles leave the up stack idle, so the pulse mostly charged the stack. The model loop therefore saw almost no up charge between about 15 and 30 ps and crept down through that range.
- **Charge lacking after idle.** The first pulse of a branch after it has been idle or disabled charges the stack's internal nodes (`ps`, `sp1` to `sp3`) before current reaches vctrl. Measured on the blocks (tables below), this lacks 1.2 to 1.8 fC at tt and about 5 fC at ff for the up branch. The down branch gives a small surplus at tt and lacks 0.4 fC at ff. The model had no such state.
- **Start of the transistor runs.** The transistor runs start with `uic` from an operating point solved with the pump disabled. At the first time point of the tt settling run, `ps` was at 0.084 V and `sp1` at 0.011 V, although the operating point gives 0.339 V and 0.335 V. These nodes are held only by device capacitance, and they lose their `.ic` values at the first step of a `uic` start. We did not trace why. The first up pulse then has to charge the whole stack from near 0 V. The same truncated deck (14 ns) started from an operating point with the `.ic` values as constraints (`rshunt=1e10`, no `uic`) gave the stack nodes their operating point, and the first 100 ps pulse delivered 5.64 fC instead of 2.09 fC. The detector-pump deck just after `pump_en` rises gives 5.75 fC for the same pulse.

First-pulse charge of the up branch, detector, pump, filter and bias as in the loop bench netlists of loop/tt2 and loop/ff2:

| Corner | Pulse | First after enable (fC) | Steady (fC) | Loop run, first (fC) | Loop run, second (fC) |
|---|---|---|---|---|---|
| tt | 30 ps | 2.63 | 4.43 | -0.06 (31.4 ps) | 3.66 (29.8 ps) |
| tt | 100 ps | 5.75 | 7.21 | 2.09 | 7.28 (104 ps) |
| ff | 200 ps | 5.50 | 10.51 | 0.87 (100 ps) | 6.97 (107 ps) |

The loop run charges are the change of C1 vc1 + C2 vctrl over each reference cycle.

## Fix

- The detector-pump table is measured on a steady train. Each point is repeated and measured on its second cycle, both branches get a 200 ps pulse before the table, and the wide points run from the widest down, so that no point is the first pulse of an idle branch. At ff the +20 ps point is now 3.51 fC and the curve rises monotonically from +1 ps on.
- The model's detector and pump carry one deficit for each branch, measured on the blocks as the real-number model's block description gives under Parameters. It is taken from the charge of a pulse before any reaches vctrl, relaxes toward its idle value between pulses, and starts from the disabled value when `pump_en` rises.
- The model holds back the part of a pulse's charge that the stack delivers in later cycles and releases it with the measured time constant (see the attempts below).
- The comparison enables the model's pump when the transistor run enables its pump.

The start of the transistor runs lies in the loop bench, outside the model, and is left as it is. Until the transistor runs start with their stack nodes at the operating point, their first up pulse lacks several fC more than the pump does after a real idle period, and the row `model_agreement` is judged on that.

## Attempts

Each attempt was run with the model alone against the responses saved in loop/tt2 and loop/ff2, using parameter files made in scratch folders: the detector-pump characterisation of `benches/model.py` on the netlists of those runs (the pump and detector before the two-device stacks), and the other parameters of the committed files. The settling runs without `uic` are scratch copies of the loop/tt2 and loop/ff2 settling decks, cut to 110 ns and started from an operating point with the `.ic` values as constraints (`rshunt=1e10`). Their steps are 91.1 ps (tt) and 87.9 ps (ff).

| Attempt | tt step | tt settle | ff step | ff settle | tt settle, no `uic` | ff settle, no `uic` | Outcome |
|---|---|---|---|---|---|---|---|
| Committed files, pump enabled 40 cycles before the step | 56.4% | 41.3% | 97.7% | 38.6% | not run | not run | starting point |
| Steady-train table and deficits, reference 40 cycles before the step | 50.4% | 22.5% | not run | not run | not run | not run | the tri-state leakage walked the model's phase by 15.8 ps before the step |
| Reference three cycles before the step, pump enabled as in the transistor run | 57.2% | 32.7% | 26.0% | 17.5% | 19.3% | 6.2% | the slow ff decay is gone, the first cycles agree with the runs without `uic` |
| Tail fitted to two cycles, held back whole | 40.9% | 24.8% | 28.5% | 12.0% | 20.1% | 7.4% | the model now corrects too late in cycles 1 to 3 |
| Tail held back by its first cycle, released whole | 37.5% | 29.6% | 22.3% | 14.8% | 10.7% | 5.9% | kept |
| The same with the idle baseline taken off the tail (final code) | 37.0% | 29.5% | 20.2% | 14.5% | 10.8% | 5.2% | expected figures |

The tail is the charge that reaches vctrl in the cycles after a pulse while the stack recharges (0.60, 0.30 and 0.19 fC in the three cycles after a 200 ps up pulse at tt, about the same after 30 and 100 ps pulses). The table, taken on the second of two equal pulses, already counts the first of those cycles, so only that much is held back, and the fitted tail (1.15 fC at tt) is released over the following cycles. With the final code the transistor settling run without `uic` at tt still undershoots further than the model (-30.5 ps against -20.7 ps at cycle 5), and the ff run agrees within 5.2% of the step in every cycle.

Against the saved responses the final model reads 37.0% at tt and 20.2% at ff, because the saved runs carry the start described above. The ten-cycle transistor run was not repeated without `uic`, and ss has no transistor run with the comparison.

## Parameter files

The tt and ss parameter files were made again with this characterisation on the detector drawn at 21 nm and the pump of two 42 nm devices a stack, which the saved transistor runs predate, so the figures above are for the earlier pump. With the new pump the up branch lacks 0.20 fC after idle at tt (1.23 fC before) and 1.91 fC at ff (5.24 fC before), and at ss neither branch lacks more than 2%. The ff file is still the earlier one and the new model does not read it, because the ff run stopped in its ring decks. The loop bench must be run again at every corner, once the ff file is made again, for the row to be judged on the new pump.

## Held start

The transistor runs now start from a held operating point instead of `uic` (see Loop bench: held start instead of uic). The settling runs then agree with the model within 7 to 11% of the step at every corner, and the ten transistor cycles disagree by 48 to 64%, because they now correct faster than the model. This is the sixth attempt on the row.

## Ring start in the ten cycles

With the held start the ten transistor cycles at tt went 34.1, 19.2, 2.0, -11.7 and -15.6 ps, against the model's 34.1, 26.6, 15.6, 4.8 and -4.6 ps (loop bench run `d0-tt` of the held start, schematic, 48.5%). We measured three candidates on the transistor blocks at tt.

- **Dynamic ring gain.** A scratch deck held the ring (with bias, prescaler and gate) in band 2 at vctrl = 0.2910 V and stepped vctrl by 3 mV with a 10 ps edge. The four periods after the step ran at 0.38, 3.50, 4.70 and 5.02 GHz/V, and every later period at 5.1 GHz/V (5.12 GHz/V over 10 to 20 ns after the step), against 5.03 GHz/V in the model's table. The ring follows vctrl within half a nanosecond with no overshoot and no slow pole, so it has no fast path for the model to lack.
- **Divider delay.** In every cycle of the ten-cycle run, fb rose 117.06 ps after the clkp edge that ended its count, within 0.01 ps.
- **Ring start.** The loop decks started the ring with its stage nodes and band plates at 0 V. At release the stage nodes rise to about 0.46 V and lift the floating plates of the switched-off band capacitors with them. The plates then sink back through their 10 MOhm leaks with time constants of about 12 ns (bit 0) to over 100 ns (bit 3), and the ring slows as they do.

Ring at vctrl = 0.2910 V in band 2 (scratch decks, schematic, tt), frequency over each window:

| Window | Stage nodes and plates at 0 V | Balanced operating point, kick on `s1p` |
|---|---|---|
| 2 to 8 ns | 4.016 GHz | 3.959 GHz |
| 8 to 16 ns | 4.011 GHz | 3.961 GHz |
| 24 to 32 ns | 4.001 GHz | 3.962 GHz |
| 40 to 48 ns | 3.994 GHz | 3.962 GHz |
| 52 to 60 ns | 3.989 GHz | 3.963 GHz |
| 112 to 120 ns | 3.975 GHz | not run |

The plate behind the bit-3 capacitor of `s1p` still averaged 0.14 V at 120 ns from the zero start, against 0.02 to 0.04 V throughout the balanced start. The model's table gives 3.966 GHz at this point. The dry run trims the preset on its last two cycles (24 to 32 ns), so in the ten cycles (8 to 48 ns) the transistor ring ran about 10 MHz fast at the step and slowed by 0.55 MHz every nanosecond. Integrated against a ring at the table's 5.03 GHz/V on the run's own vctrl, it was 11.6, 20.4, 26.8, 30.8 and 32.4 ps ahead after cycles 1 to 5. The loop took that drift for correction.

### Fix

The ring fit and the loop decks now start the ring from its balanced operating point, band plates included, and part it with the model bench's kick (100 uA for 20 ps into `s1p`). The fit of band 2 at 0.325 V then reads 4.1379 GHz, against 4.1375 GHz in the model's table and 4.1694 GHz from the zero start (run `d1-tt`). Integrated in the same way, the ring of the ten cycles now stays within 4 ps of the static ring. The note on starting the transistor runs (Loop bench: starting the transistor runs) read the balanced start as slow because its fit came from the zero start.

### Results

Loop bench runs, schematic, with the committed parameter files:

| Run | Change | Ten cycles | Settling run |
|---|---|---|---|
| `d0-tt` | held start, ring from 0 V | 48.5% | 7.06% |
| `d1-tt` | ring from its balanced operating point | 39.3% | 6.57% |
| `d1-ss` | ring from its balanced operating point | 37.8% | 7.94% |
| `d1-ff` | ring from its balanced operating point | 17.2% | 11.3% |

The runs before the fix read 51.3% and 63.6% on the ten cycles at ss and ff (`held-ss`, `held-ff`). At ff the row is now met, and every other loop row of `d1-ss` and `d1-ff` is met as well. This is the seventh attempt on the row.

With the ring fixed, the transistor loop at tt now corrects more slowly than the model in its first cycles (34.3, 32.0, 22.2, 10.2 and -1.1 ps against 34.3, 26.8, 15.7, 4.9 and -4.5 ps) and undershoots further (-12.5 ps against 0.95 ps at cycle 6). Run `d1-tt` also read 5.45 ps on lock_wander at tt (4.58 ps in `d0-tt`), so that row, already pending at tt, moves the wrong way with the ring fit from the balanced start.

### Remaining cause at tt

The charge of each cycle (C1 vc1 + C2 vctrl over one reference period) shows that the first up pulse after `pump_en` rises delivers 1.02 fC at 34.3 ps, where the model's table gives 2.28 fC less an enable deficit of 0.41 fC. The next pulses agree with the table (2.24 fC at 32.0 ps, 1.89 fC at 22.2 ps). The settling run shows the same lack on its first pulse (3.27 fC at 99.9 ps against 4.83 fC), which is only 3% of its larger step. The held start of the loop at tt puts the up branch's stack nodes at `ps` = 0.4 mV, `sp1` = 0.12 V and `pe` = 0.17 V, because its operating point needs the 1 GOhm shunt. The detector and pump deck of the model bench, solved with its own first aid (10 GOhm), puts the disabled up branch at 0.296, 0.294 and 0.613 V, and its enable deficit is measured from there.

We reran the step deck of `d1-tt` alone in a scratch folder with those three nodes held at the model bench's values and everything else unchanged. The first pulse then delivered 1.94 fC, and the ten cycles went 34.3, 28.3, 17.2, 5.4, -4.9, -8.4, -7.2, -4.3, -1.7, -3.9 and -5.4 ps against the model's 34.3, 26.8, 15.7, 4.9, -4.5, -2.1, 0.95, -3.9, -3.1, -0.7 and 0.7 ps, so 23.7% at cycle 6. The first five cycles then agree within 1.5 ps. What is left is the model's turn at cycles 5 to 7, where its first down pulses after the up train pull the phase back to 0.95 ps while the transistor loop goes on to -8.4 ps.

The start of the pump's floating stack nodes is a choice of operating-point aid in the loop bench, and we have not changed it in this attempt. Before the row can be judged on the pump, the loop's start and the model bench's enable deficit must come from the same disabled state of the up branch. The down branch's first pulses after an up train need their own look in the model.

At ss the start holds `ps` at 0.388 V, and yet every up pulse of the ten cycles delivers about 0.7 fC less than the table (2.11 fC at 33.4 ps against 2.80 fC, 1.75 fC at 17.0 ps against 2.3 fC). The loop runs there at vctrl = 0.378 V, while the table is taken at 0.325 V.

## Pump at rest and the table at the loop's vctrl

### Cause

Three causes were left after the ring fix.

- **Shunted start of the pump.** The stack nodes of a branch whose switch is open are held by leakage alone, and the node shunt that an operating point needs pulls them toward ground. The disabled detector and pump deck at tt with vctrl held at 0.33 V (scratch operating points, schematic) shows it:

| Shunt | `ps` (V) | `sp1` (V) | `pe` (V) |
|---|---|---|---|
| 1 GOhm | 0.055 | 0.278 | 0.175 |
| 10 GOhm | 0.329 | 0.328 | 0.614 |
| none | 0.340 | 0.336 | 0.637 |

Released from the 1 GOhm point with no shunt, a transient of the same deck reached the unshunted point within 0.1 ms and stayed there to 1 ms, so that point is where a disabled pump rests. At ss (125 °C) the shunt moves `ps` by less than 1 mV. At ff (-40 °C) even 10 GOhm leaves `ps` at 1.7 mV, no operating point converges without a shunt, and from the 1 GOhm point `ps` had risen only to 0.18 V after 1 ms of transient.
- **Table at 0.325 V.** The up branch loses headroom at ss as vctrl rises. With the table taken where the model bench's ring holds 4.0 GHz at ss (0.396 V, band 1), the up slope fell from 38.2 to 33.6 µA and the +20 ps point from 2.99 to 1.84 fC (model bench run `model-ss`, schematic), which covers the 0.7 fC that every up pulse of the ten cycles lacked.
- **Surplus kept through the up train.** The model took a branch's deficit only from the net charge of a cycle, so the down branch kept its disabled surplus (-0.72 fC at tt) through the whole up train and gave it out on the first net down pulse (cycle 5 or 6 of the ten). The detector turns both branches on until every reset, so the down stack is that of a steady train by then, as in the table.

### Fix

- The loop's start and the model bench's idle and enable decks hold the pump's own nodes where the pump rests without a shunt. Those nodes are solved a second time with no shunt, every other node held at the shunted solution and Newton starting from it. Where that misses (ff), a transient without a shunt from the shunted point stands in, and it must end with no pump node moving by more than 1 mV over its last tenth.
- The pump's table, deficits and tail are taken at the vctrl where the model bench's own ring table holds 4.0 GHz in the band that the model's step run uses (`pump_vctrl`, 0.2977 V at tt, 0.3963 V at ss and 0.3573 V at ff).
- At every reset the model clears the deficit of the branch that did not carry the net charge. The measured deficits are net charges and already hold its share of a first pulse.

### Results

Loop bench runs `agree-tt`, `agree-ss` and `agree-ff` (schematic) with the parameter files of the model bench runs `model-tt`, `model-ss` and `model-ff`:

| Corner | Ten cycles | Settling run | Lock error | Peak to peak | Sideband | Spur |
|---|---|---|---|---|---|---|
| tt | 12.5% | 6.67% | 2.11 ps | 1.57 ps | -41.4 dBc | -81.2 dBc |
| ss | 48.2% | 4.44% | 3.39 ps | 2.34 ps | -45.4 dBc | -66.1 dBc |
| ff | 15.7% | 10.6% | 2.58 ps | 2.05 ps | -43.7 dBc | -91.0 dBc |

The start from rest moved the pump's stack nodes at tt (`ps` from 0.4 mV to 0.324 V) and by at most 3.6 mV at ss. At ff, where the second solve misses and the 4 ms transient stands in, `pe` rose by 0.67 V and `ps` ended at 0.347 V. These runs solved the rest with lock high, as the loop decks hold it, and at tt the guard latch came out set (`kill` at 0.70 V) until the first reference edge cleared it. The bench now solves the rest with lock low, as after a power-up, which gives the same stack nodes within 0.1 mV and the latch cleared. The clean-clone CI run of b25ca40, which has that change and the 21.3 pF C1 (Loop phase margin and crossover over corners), reads 18.0% at tt, 46.6% at ss and 15.5% at ff on the ten transistor cycles. At tt the first up pulse after `pump_en` now delivers 2.26 fC at 34.5 ps (1.02 fC before), and the next ones 2.13 and 1.64 fC.

Each change was also taken alone with the model against the saved responses of these two runs:

| Attempt | Model | tt ten cycles | tt settling | ss ten cycles | ss settling |
|---|---|---|---|---|---|
| 8 | transistor start from rest, earlier parameter files and model | 15.6% | 8.5% | 51.0% | 14.1% |
| 9 | parameter files from the pump at rest at the loop's vctrl | 17.2% | 8.9% | 48.1% | 4.2% |
| 10 | the other branch's deficit cleared at every reset (bench figures) | 12.5% | 6.7% | 48.2% | 4.4% |

At tt the model's turn now follows the transistors (-5.7, -5.9 and -2.6 ps against -4.5, -7.3 and -5.5 ps at cycles 4 to 6), and the row is met. At ss the settling run, which shares the transistor pump but has the behavioural ring and dividers, agrees within 4.4% of its step, so the pump's charge is modelled well there. The ten transistor cycles at ss went 35.3, 36.1, 32.1, 25.7 and 18.1 ps against the model's 34.4, 26.9, 19.1, 11.6 and 3.8 ps, although the first up pulse delivered 2.46 fC (the change of C1 vc1 + C2 vctrl over the cycle) and the next ones 2.11 and 1.91 fC.

The cause is the transistor ring's own drift, not the pump. The dry runs trim the preset on their last two cycles (24 to 32 ns), but at ss the open-loop ring is still speeding up through the ten cycles. Frequency (GHz) of `clkp` over successive 4 ns windows of `dry_trim2` (pump disabled, same preset as the step run), by the start of each window:

| Run | 0.5 ns | 4.5 ns | 8.5 ns | 12.5 ns | 16.5 ns | 20.5 ns | 24.5 ns |
|---|---|---|---|---|---|---|---|
| `agree-ss` | 3.9685 | 3.9863 | 3.9923 | 3.9955 | 3.9976 | 3.9990 | 4.0000 |
| `agree-tt` | 3.9939 | 3.9956 | 3.9972 | 3.9983 | 3.9991 | 3.9997 | 4.0001 |

Summed from the window of the first stepped cycle (8.64 ns), the ss ring falls behind a 4.0 GHz ring by 7.7, 12.2, 14.6 and 15.6 ps after cycles 1 to 4. The transistor run lags the model by 9.2, 12.9, 14.1 and 14.2 ps there, so the drift accounts for nearly all of it, and the loop then overshoots to -16.5 ps on the charge it built against the drift. At tt the same sum is 2.8 to 5.7 ps, and the transistor run lags the model by 1.2 to 1.8 ps. The open-loop drift that the bench projects from the end of the dry run (-0.3 ps at ss) misses this, because the ring has settled by then. Where the ring's slow start comes from, and how the ten cycles should be placed against it, belongs to the loop bench's start of the ring and is left for that work.

## Parameters from the loop bench's own run

The loop bench now characterises the blocks itself at its corner, with the model bench's code, and compares with the model on that parameter file in the band of its transistor runs (Loop bench: model compared on a committed parameter file). The settling run's behavioural ring and divider take the same table and delays. Its transistor runs step at 2 ps (Loop bench: ngspice details met on the way).

Loop bench runs on the ring before the fix of its frequency creep (schematic, commit 7be41f5 with the five-point behavioural ring):

| Corner | Run | Ten cycles | Settling run | Lock error | Peak to peak | Sideband | Spur |
|---|---|---|---|---|---|---|---|
| tt | `loop-a2-tt` | 15.5% | 4.33% | 1.57 ps | 1.47 ps | -41.3 dBc | -92.3 dBc |
| ss | `loop-a2-ss` | 50.1% | 10.5% | 3.46 ps | 2.21 ps | -44.6 dBc | -65.9 dBc |
| ff | `loop-a2-ff` | 11.2% | 3.67% | 2.85 ps | 2.15 ps | -40.6 dBc | -80.8 dBc |

At ss the miss has the cause found above. The ten cycles went 35.4, 35.9, 31.6, 25.1 and 17.4 ps against the model's 34.4, 26.7, 18.8, 11.0 and 3.2 ps. The creep also shows between the two ways of timing the ring. The model's ring table times two periods about 1 ns after the kick and holds 4.0 GHz at 0.3934 V in band 1, while the dry run at that preset read 4.0441 GHz on its last two reference cycles (24 to 32 ns), and the ten cycles needed 0.3786 V. The pump is characterised at the table's preset, so its up branch has 15 mV less headroom there than in the ten cycles. The settling run holds the table's preset, as its behavioural ring is the table.

### With the ring's plates held at vdd

After the ring's fix (off band plates held at vdd through gated leaks, merged at 4b9ac91), the loop bench ran at each corner on commit 1c8b459 and later (schematic). The table and the loop now agree closely: at tt the ten cycles needed 0.3475 V against the table's 0.3466 V, and at ss 0.3103 V against 0.3119 V, where the ring before the fix needed 15 mV less than the table.

| Corner | Run | Ten cycles | Settling run | Lock error | Peak to peak | Sideband | Spur |
|---|---|---|---|---|---|---|---|
| tt | `build/sim/loop` of `make loop-full` | 22.0% | 2.86% | 1.60 ps | 2.00 ps | -38.4 dBc | -94.2 dBc |
| ss | `loop-b1-ss` | 40.4% | 35.1% | 2.73 ps | 1.33 ps | -53.1 dBc | -61.7 dBc |
| ff | `loop-b2-ff` | 12.0% | 3.99% | 3.88 ps | 3.96 ps | -44.4 dBc | -76.8 dBc |

The row is met at ff and missed at tt and ss, for two causes.

- **The loop about lock at tt.** The ten cycles at tt agree within 6% of the 35.4 ps step up to cycle 8 (35.4, 26.4, 14.2, 2.7, -6.1, -7.8, -4.9, -1.0 and -1.3 ps against the model's 35.6, 26.2, 14.2, 3.1, -6.2, -6.4, -2.8, 0.9 and -1.7 ps). In cycles 9 and 10 the transistor loop goes to -5.6 and -6.9 ps while the model stays within 1 ps of zero, which gives the 22.0%. The settling run shows the same wander of a few ps about lock (2.00 ps peak to peak), and it comes from the detector's narrow pulses near zero error, which the model does not hold (see Real-number model, section Limits). The 1 ps run before the ring fix (`base-loop`) went to -5.3 and -6.9 ps in the same cycles, so the 2 ps step does not cause it.
- **The pump's tail at ss.** At ss the pump is now characterised at 0.312 V instead of 0.393 V, and after the last 200 ps up pulse of its idle deck the net charge over the following cycles, less the leakage baseline of 0.444 fC, was -0.69, -0.57, -0.33, -0.14, -0.05 and -0.02 fC. The tail is fitted as an exponential across the first two of those cycles only, which gives -3.96 fC with a 21 ns time constant instead of the -1.8 fC that the cycles hold. The model then settles 51 ps behind the reference. Over the settling run it follows the transistors within 8% of the step for ten cycles and then walks away to 32.9 ps at cycle 25 while the transistors stay within 4 ps of zero, and in the ten cycles it turns back at cycle 4 while the transistor loop goes on to -11.5 ps.

The tail's estimate needs the cycles after a pulse until the baseline returns (six at ss), and the model must scale the tail to the pulse in a way that leaves a settled loop at zero error. Neither was changed here, since these runs only judge the row with the parameters of their own run.

### With the tail over sixteen cycles

The tail is now taken over the 16 idle cycles after a train (Model bench: pump tail read from two cycles), and the filter is 4.3 kOhm and 26 pF. The loop bench ran at each corner on commit 51a2922 (schematic, parameters from each run).

| Corner | Run | Ten cycles | Settling run | Lock error | Peak to peak | Sideband | Spur |
|---|---|---|---|---|---|---|---|
| tt | `g1/src-full`, `build/sim/loop` of `make loop-full` | 15.1% | 5.32% | 1.56 ps | 1.12 ps | -44.2 dBc | -100.8 dBc |
| ss | `g1/loop-ss` | 37.3% | 12.4% | 2.97 ps | 1.22 ps | -49.1 dBc | -61.1 dBc |
| ff | `g1/loop-ff` | 11.2% | 3.50% | 1.03 ps | 0.31 ps | -48.1 dBc | -121.0 dBc |

The row is now met at tt and ff. At ss the settling run agrees within 12.4%, where it read 35.1% with the two-cycle tail, and the ten cycles still miss with 37.3%, which is the cause of the ten cycles at ss above.

## Clean-clone CI run of 47d8538

The split loop in the clean-clone CI run of 47d8538 (schematic, model parameters from each run)
read 16.7% at tt, 35.1% at ss and 9.14% at ff. The ss figure is the best recorded for the row at ss.
In `make wires` on 5a60e28 the same circuits read 36.0% at ss with the wire loads doubled (run
`x2-ss`, schematic).
