# Ring bias filter

The ring's mirror gates no longer sit on the diode `Nbias`. They sit on a node `nbf` behind `Rfilt` (4 MOhm) and `Cfilt` (2 pF), a pole at 20 kHz, so the noise of the 10 uA reference chain reaches vbot only far below the loop bandwidth, where the loop removes it. The vref divider now draws 31 uA (`Rref1` 12 kOhm, `Rref2` 10.4 kOhm) instead of 3.1 uA, and `Cref` stays at 200 fF. With these two changes the estimate at tt is 4.85 ps against the specification's 5 ps.

## Noise

We chose the filter values with the pinned `.noise` run of the starving node at tt, shaped by the loop of the budget. The resistor's own noise sets the floor: above the pole it falls as 1/(R·C²), so a larger resistor and capacitor both help, while the chain's noise falls with the pole frequency alone.

| Rfilt, Cfilt | Pole | Reference chain and Rfilt at the output (ps) |
|---|---|---|
| none | | 13.0 |
| 1 MOhm, 2 pF | 80 kHz | 1.0 |
| 4 MOhm, 2 pF | 20 kHz | 0.5 |
| 4 MOhm, 4 pF | 10 kHz | 0.4 |

A switch in series with `Cfilt` or with the mirror gates is not allowed, because its channel noise appears at nbf unfiltered above the pole. Even 100 Ohm in series with the capacitor would add about 1.6 ps. The bypass and the precharge below therefore only ever connect nbf to ibias, and both are open while the loop runs.

For the vref divider, 2 pF on the old 56 kOhm divider would have left 0.7 ps but settles with a time constant of 110 ns, so vref would still be 10% low when the band search starts. Dividing both resistors by 10 leaves 0.8 ps with a 1.1 ns time constant, for 20 uW.

## Start-up

A 20 kHz pole takes tens of microseconds to settle, and the bias block's 10 uA could charge 2 pF to the diode voltage only in about 90 ns. Two RC timers that rise from zero with the supply set three phases:

| Phase | Until | ibias and nbf | Bias of the ring |
|---|---|---|---|
| precharge | `fast` falls, 25 ns at tt | a 160-fin replica of `Nbias` at 5 uA a fin, joined to ibias by a transmission gate, and the bypass closed | replica, exact at tt only |
| trim | `slow` falls, 150 ns at tt | replica off, bypass closed | `Nbias` alone, with a time constant of about 20 ns |
| run | | bypass open | `Nbias` through the filter |

Because the timer nodes start at zero only from a supply ramp, every run that starts from an operating point (the tuning and latch cases, the jitter estimate and the loop decks) starts in the run phase.

The replica draws about 0.6 mA during the precharge phase. Its current follows the supply and the PMOS drop, so its diode voltage is 40 mV low at ss and 25 mV high at ff, which the trim phase removes. The replica sits on its own node and reaches ibias through a transmission gate, so that opening the gate moves no current. An earlier version that injected its current into ibias and sank it through a source switch pulled nbf 11 mV down when it turned off, because the supply side opened first.

The power deck starts from a 1 ns supply ramp and runs 40.5 ns, so it sees the precharge phase and the start of the trim phase. At tt the replica is within 0.1 mV of the diode, and the current of the replica (about 0.4 mW while it is on) is part of the power figure up to 25 ns.

## Results

The estimate runs the project's budget (`benches/jitter.py`, function `estimate`) on the schematic at tt with the loop that the model bench measured in run `jitter/tt1` (band 3, vctrl 0.3446 V, Kvco 4.51 GHz/V, Icp 36.4 uA). The model bench itself did not reach the estimate in run `ringbias/a1-model-tt`, because its model parameter file lacked `pump_tail_up` at that time. The estimate's run folder is `ringbias/a1-jitter-tt`.

| Source | Before (ps) | After (ps) |
|---|---|---|
| ring stages | 3.84 | 3.83 |
| ring tail | 5.29 | 2.87 |
| bias | 12.49 | 0.08 |
| resistor | 0.76 | 0.76 |
| pump, detector, divider | 0.13 | 0.13 |
| total | 14.12 | 4.85 |

Of the ring tail, the ring's own mirrors and control pair give 2.57 ps (`Nsink` 1.48, `Nfloor` 1.26, `Npref` and `Npret` 0.92 each), the vref divider 1.18 ps and the reference chain with `Rfilt` 0.49 ps. The ring runs at 4.007 GHz at the loop's vctrl.

Ring bench figures with the filter (schematic, bench `ring`):

| Figure | Limit | tt | tt, -40 C | tt, 125 C | ss | ss, -40 C | ff | ff, 125 C |
|---|---|---|---|---|---|---|---|---|
| fmin_ghz | at most 2.5 | 1.513 | 1.451 | 1.607 | 1.111 | 1.036 | 2.129 | 2.377 |
| fmax_ghz | at least 4.75 | 6.122 | 6.125 | 6.004 | 4.914 | 5.079 | 7.365 | 7.226 |
| overlap_pct | at least 3 | 13.4 | 15.8 | 8.1 | 4.1 | 9.1 | 20.4 | 11.2 |
| start_ns | at most 5 | 1.61 | 1.61 | 1.50 | 2.85 | 2.96 | 0.77 | 0.73 |

The ss corner is at 125 C and the ff corner at -40 C, so those columns stand for both. The run folders are `ringbias/a1-ring-tt`, `a1-ring-ss`, `a1-ring-ff` and `a1-ring-ff125`. The ss and ff runs were stopped before their repeat of the corner's own temperature, and their figures are the bench's post script on the finished runs (`spec/ring/ss`, `spec/ring/ss_temp_-40` and `spec/ring/ff_temp_-40`).

Every ring row is met. The ranges moved by less than 0.5% against the ring without the filter. The slowest start is now the supply ramp (2.96 ns at ss and -40 C against 1.17 ns before), which waits for the replica to charge `Cfilt`, and the latch cases start as before because they begin from an operating point.

The settling was run in scratch decks of the ring and the bias block from a 2 ns supply ramp (band 0, vctrl 0.325 V, `ringbias/scratch`). At tt the replica leaves nbf within 0.4 mV of its final value 6 ns after the supply, and the sink current stays within 1% from then on (runs `j_tt` and `i_tt`). At ss the replica leaves nbf 36 mV low, and the sink current comes within 1% of its final 114.9 uA about 120 ns after the supply, with the frequency within 1% at 100 ns (run `k_ss`). Opening the bypass then moves nbf by 0.3 mV at ss (0.6% of the current) and 0.1 mV at tt. Both are inside the 256 ns that the cold start gives the bias. ff was not run for settling, where the replica starts 25 mV high and the diode discharges the excess faster than it charges a deficit.

With no shunt the leakage into nbf holds it 0.18 mV below ibias at tt (0.4% of the ring current). It grows with temperature and is part of every operating point, so it moves the measured ranges and not the settling.

## Capacitance

| Capacitor | Value |
|---|---|
| `Cfilt` | 2 pF |
| `Cfast`, `Cslow` | 100 fF each |
| `Cref` | 200 fF, unchanged |

The filter and timers add 2.2 pF, all scaled by `cap_scale`.

## Attempts

| # | What was tried | rj at tt | Ring rows | Why it failed or passed |
|---|---|---|---|---|
| 1 | RC filter on the mirror gates with a duplicate start mirror on the unfiltered diode, switched over by series switches in the drains of the filtered mirror | not run | not run | A 16-fin drain switch dropped 61 mV at ss and 125 C and the ring ran 4.6% slower, which would take fmax at ss below 4.75 GHz. A 40 uA replica charged `Cfilt` too slowly, and its off switch leaked 1.9 mV off nbf at ss. |
| 2 | RC filter with no switch in the mirror, replica and bypass on ibias, two timers, vref divider at 31 uA | 4.85 ps | see the table above | Met at tt. |

## Ring core widened

The ring core is 1.5 times wider. Every fin of the stage inverters, the cross-coupled pairs, `Nsink`, `Nfloor`, `Ntailc` and `Ntailr`, the control pair `Nctl`/`Nref` and its return mirror `Npref`/`Npret` is scaled by 1.5, and so are the band capacitors, `Cdec` and the start-up aid with its dummies. `Nbias` keeps its 2 fins at 10 uA, so the mirror ratio carries the factor and the ring draws 1.5 times the current. `Rdeg` is reduced from 1.8 kOhm to 1.2 kOhm, because the pair's current and gm grew by 1.5 and the steering over the window must stay the same.

With the current, the charge swing and the noise currents all 1.5 times larger, the stage and mirror noise at the output falls as 1/1.5 in power. The vref divider and the reference chain behind `Rfilt` are unchanged, and their share of the ring tail does not scale.

### Tuning

Scaled alone (first attempt below), the ring ran 5.6% fast in band 0 and 0.6% fast in band 15 at ss (model decks of run `wide-model-ss`). The fixed part of each stage node did not grow: the plate wiring of the band bank, the stage wiring, the detector gates and the buffer inputs. The step from band 0 to band 1 grew with it, and the band overlap between codes 0 and 1 fell from 4.9% to 3.1% in those decks. One tuning deck at ss and -40 C (code 2, 0.3875 V) also found no operating point.

We restored the tuning with two changes:

- The band switches are 2, 4, 8 and 16 fins, twice their earlier size, so that their drain capacitance makes up for the plate wiring when a bit is off.
- The first buffer inverters (`Npbp`, `Nnbp`, `Npbn`, `Nnbn`) are 6 and 3 fins, so that s4 carries the same share of fixed load as the other stage nodes.

In scratch decks at ss and 125 C, this leaves every measured band within 1.3% of the earlier ring, slow rather than fast.

### Results

Every figure is from the schematic, in work-tree runs of bench `model` and `ring`. The "before" column at ss is from run `base-model-ss` on the earlier ring (that run was stopped in its jitter stage, and its estimate was finished on the same loop and parameter file by the bench's own jitter function), at tt from run `base-model-tt`, and at ff from run `review/model-ff`. The earlier ring gave 5.50 ps at tt in `base-model-tt`, against 4.76 ps in the clean-clone run of 44f701a, which predates the model bench's ring decks trying the 1 GOhm shunt first. We did not trace that difference.

| Figure | Limit | Before, tt / ss / ff | After, tt / ss / ff | Runs after |
|---|---|---|---|---|
| random jitter (ps, estimate) | at most 5 | 5.50 / 5.33 / 4.47 | 4.49 / 4.35 / 3.72 | `wideB-model-tt`, `-ss`, `-ff` |
| ring stages (ps) | | 4.26 / 4.52 / | 3.41 / 3.68 / 2.82 | same |
| ring tail (ps) | | 3.39 / 2.73 / | 2.81 / 2.20 / 2.31 | same |
| phase margin (deg) | at least 55 | 61.1 / 61.6 / 54.5 | 61.0 / 61.9 / 53.5 | same |
| crossover at N = 16 (MHz) | 7.2 to 8.8 at tt | 8.49 / 6.48 / | 8.57 / 6.05 / 8.66 | same |
| lock time (us) | at most 3 | 1.594 / 1.722 / 1.722 | 1.594 / 1.722 / 1.594 | same |
| loss-of-reference flag (cycles) | at most 4 | 3.53 / 3.52 / 3.53 | 3.53 / 3.52 / 3.53 | same |
| drift after the reference stops (%) | at most 5 | 2.63 / 1.65 / 3.81 | 2.62 / 1.77 / 3.78 | same |

The loop settles in band 2 at tt (0.298 V, 4.61 GHz/V), band 1 at ss (0.396 V, 2.80 GHz/V) and band 6 at ff (0.357 V, 5.51 GHz/V).

Ring bench (`ring`), schematic:

| Figure | Limit | tt | tt, -40 C | tt, 125 C | ss | ss, -40 C | ff | ff, 125 C |
|---|---|---|---|---|---|---|---|---|
| fmin_ghz | at most 2.5 | 1.519 | no value | 1.611 | 1.113 | 1.039 | 2.141 | 2.387 |
| fmax_ghz | at least 4.75 | 6.080 | no value | 5.967 | 4.876 | 5.035 | 7.330 | 7.195 |
| overlap_pct | at least 3 | 13.1 | no value | 7.9 | 3.37 | 8.45 | 20.5 | 11.3 |
| start_ns | at most 5 | 1.57 | no value | 1.48 | 2.87 | 2.93 | 0.75 | 0.71 |

The ss corner is at 125 C and the ff corner at -40 C. Against the ring with the filter, every range figure moved by less than 1% and the ss overlap fell from 4.1% to 3.37%. The run folders are `wideB-ring-tt`, `wideB-ring-ss` and `wideB-ring-ff`. At tt and -40 C, three tuning decks (codes 13, 14 and 15 at 0.2 V) found no operating point ("trouble with node xbias.nbias"), so the temperature rows have no value at tt. In scratch operating-point runs the same three decks converge without the buffer change, but that ring then fails one deck at ss and -40 C (code 6, 0.325 V), so the failures follow the solver's path rather than a fault of the bias.

We then gave the ring bench a 1 GOhm shunt on every node instead of 10 GOhm (0.7 nA at most). In a scratch deck of code 13 and code 15 at 0.2 V at tt and -40 C, only that shunt converged, where `itl1`, `gmin` and gmin steps did not. In the ring bench runs `ringB-tt`, `ringB-ss` and `ringB-ff` every tuning deck at tt, ss and ff and at -40 C then found its operating point. Those runs were stopped before their 125 C repeats, and their figures were read with the bench's post script from the finished decks (at ss from the tuning decks alone, with the bench's own band functions, since the start cases had not run). The shunt holds the switched-off band plates nearer 0 V through the 3 to 4.5 ns runs, which loads the stages more, so the range moved down:

| Figure | tt | ss | ss, -40 C | ff |
|---|---|---|---|---|
| fmin_ghz, 10 GOhm / 1 GOhm | 1.519 / 1.475 | 1.113 / 1.093 | 1.039 / 0.996 | 2.141 / 2.087 |
| fmax_ghz, 10 GOhm / 1 GOhm | 6.080 / 5.963 | 4.876 / 4.829 | 5.035 / 4.870 | 7.330 / 7.181 |
| overlap_pct, 10 GOhm / 1 GOhm | 13.1 / 13.9 | 3.37 / 3.97 | 8.45 / 9.04 | 20.5 / 20.8 |

The 1 GOhm figures are the more pessimistic for the range, and the 4.75 GHz at ss keeps 1.7% of margin.

The power deck gave no value at first. Band 1 ran at 4.69 GHz from the deck's starting point of 0.299 V, 1.3% below 4.75 GHz, and the window check rejected it. With vctrl and vc1 starting at 0.310 V, the deck measured 0.787 mW at tt (run `powerB-tt`), against 0.717 mW for the earlier ring.

### Attempts

| # | What was tried | rj at ss | Ring rows | Why it failed or passed |
|---|---|---|---|---|
| 3 | Ring core 1.5 times wider, `Rdeg` 1.2 kOhm | 4.54 ps | not finished | The fixed load did not grow, so band 0 ran 5.6% fast and the overlap of codes 0 and 1 fell to 3.1% in the model decks at ss. One deck at ss and -40 C found no operating point. |
| 4 | As 3, with band switches doubled and the first buffer inverters 1.5 times | 4.35 ps | met at ss, tt and ff; tt at -40 C had no value until the ring bench's shunt was 1 GOhm | Meets 5 ps at every corner. Kept, with the ring bench's shunt at 1 GOhm and the power deck started at 0.310 V. |
