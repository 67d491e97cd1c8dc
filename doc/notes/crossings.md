# Benches at the crossings

Before the corners count as closed, the shortest bench of each block, the loop bench and the model bench are run once at the crossings that the specification's ranges allow. These runs are outside CI, and `make crossings` repeats them. Every figure below is from the schematic through `signoff sim` (the model bench's figures come from the model, fitted to schematic block runs at the same crossing).

| Crossing | Process | vdd | Temperature | res_scale, cap_scale | signoff sim options |
|---|---|---|---|---|---|
| slow and cold | ss | 0.665 V | -40 °C | 1.2 | `--corner ss --at temp=-40` |
| fast and hot at low supply | ff | 0.665 V | 125 °C | 0.8 | `--corner ff --at vdd=0.665 --at temp=125` |
| passives against transistors | ss | 0.665 V | 125 °C | 0.8 | `--corner ss --at res_scale=0.8 --at cap_scale=0.8` |

signoff takes `res_scale` and `cap_scale` only for a bench whose own deck names both. The command benches (pump, loop, model) read them through the netlists and are accepted. The deck benches are refused at the passives crossing, although the cells they instantiate hold the scaled passives (the ring and divider benches include the bias block and its resistors).

| Bench | signoff's message at the passives crossing |
|---|---|
| ring | the deck of bench ring never uses {res_scale}, which this row or its corners set |
| divider | the deck of bench divider never uses {res_scale}, which this row or its corners set |
| bias | the deck of bench bias never uses {res_scale}, which this row or its corners set |
| gate | the deck of bench gate never uses {cap_scale}, which this row or its corners set |
| pump_dc | the deck of bench pump_dc never uses {cap_scale}, which this row or its corners set |

So the ring, bias, divider, gate and pump_dc benches have no run at the passives crossing through the project's configuration.

## Ring, loop and model on commit 71c39b6

One run of each bench at each crossing, on the committed circuits of 71c39b6. The run folders are `build/sim/x-cold-ss-BENCH`, `x-hot-ff-BENCH` and `x-passives-ss-BENCH`.

| Bench | Figure | Row | Limit | ss, -40 °C | ff, 0.665 V, 125 °C | ss, passives 0.8 |
|---|---|---|---|---|---|---|
| ring | `fmin_ghz` | range_low, range_low_temp | ≤ 2.5 GHz | 0.996 | 2.288 | refused |
| ring | `fmax_ghz` | range_high, range_high_temp | ≥ 4.75 GHz | 4.870 | 6.864 | refused |
| ring | `overlap_pct` | band_overlap, band_overlap_temp | ≥ 3% | 9.04 | 10.26 | refused |
| ring | `start_ns` | ring_start | ≤ 5 ns | 2.93 | 0.89 | refused |
| ring | `kvco_ghz_v` at `kvco_vctrl_v` | | | 4.78 at 0.378 V | 3.38 at 0.330 V | refused |
| ring | `f0_vmid_ghz`, `f15_vmid_ghz` | | | 4.388, 1.153 | 6.302, 2.540 | refused |
| ring | `aid_run_mv` | | | 6.5 | 15.3 | refused |
| loop | `lock_error_ps` (settling run) | lock_corners | ≤ 80 ps | 4.15 | 2.90 | (3.20) |
| loop | `spur_dbc` (settling run) | reference_spur | ≤ -35 dBc | -67.9 | -55.9 | (-59.8) |
| loop | `model_error_pct` | model_agreement | ≤ 20% | **44.6** | **66.1** | not measured |
| loop | `model_error_step_pct`, `model_error_settle_pct` | | | 44.6, 16.8 | 66.1, 11.1 | not measured |
| loop | `lock_pp_ps` (settling run) | lock_wander | ≤ 5 ps | **5.09** | 1.58 | (1.61) |
| loop | `sideband_dbc` at `sideband_mhz` | lock_sideband | ≤ -35 dBc | **-31.8** at 48.7 MHz | -51.0 at 117.4 MHz | (-52.1 at 125 MHz) |
| loop | `tr_count_ok`, `tr_correction_ps`, `tr_drift_ps` | | | 1, -23.1, -1.1 | 1, -37.6, 3.5 | (1, -37.8, -1.6) |
| loop | preset band, vctrl, ring gain | | | 1, 0.367 V, 3.87 GHz/V | 6, 0.331 V, 3.41 GHz/V | 2, 0.265 V, 2.39 GHz/V |
| model | `lock_time_us` | lock_time | ≤ 3 µs | (1.594) | 1.594 | 1.594 |
| model | `rj_ps` (estimate) | random_jitter | ≤ 5 ps | (**5.13**) | 3.37 | 4.35 |
| model | `lor_cycles` | lor_flag | ≤ 4 | (3.53) | 3.53 | 3.51 |
| model | `lor_drift_pct` | lor_hold | ≤ 5% | (1.84) | 3.43 | 1.69 |
| model | `phase_margin_deg` | phase_margin (stretch) | ≥ 55° | (61.4) | 58.9 | **54.5** |
| model | `crossover_mhz` | crossover (tt only) | 7.2 to 8.8 MHz | (5.18) | 8.17 | 5.23 |

Missed figures are in bold. A figure in parentheses was printed by the bench, but signoff gave its run no verdict, for the reasons below. The loop's lock_typical row is held at tt only, and its figure is that of lock_corners.

The ring works at both crossings it was given. The tightest margin is fmax at ss and -40 °C (4.870 GHz, 2.5% above the limit), which CI already holds through range_high_temp, since the ss corner at -40 °C is this crossing. The slowest start is 2.93 ns at ss and -40 °C.

## Loop at the crossings on 71c39b6

- At ss and -40 °C the settling run hunts. Its peak-to-peak phase error over the last 20 cycles is 5.09 ps against the 5 ps of lock_wander, and its largest sideband is -31.8 dBc at 48.7 MHz against the -35 dBc of lock_sideband. The model bench at this crossing gives a pump current of 23.8 µA and a crossover of 5.18 MHz (59.4 µA and 8.17 MHz at the hot crossing), since the pump current follows the bias current, which is lowest when cold.
- model_agreement is missed at both crossings that gave figures, as it is at the three corners. The ten transistor cycles are the worse part (44.6% and 66.1%), while the settling runs agree within 16.8% and 11.1%. Note that the model is stepped with the corner's own parameter file (`model/params/ss.txt` or `ff.txt`), which was made at the corner's temperature and supply, not at the crossing.
- At ss with passives at 0.8 the bench exits with status 1, so signoff gives every loop row "not measured". The dry run's start-up settles at 0 ns, so the step run's first reference edge comes 0.24 ns before the pump is enabled, and the model comparison refuses that enable lead. The ten transistor cycles count correctly and the phase error falls from 40.0 ps to -30.2 ps and back to 2.2 ps, but vc1 moves down by 0.42 mV over them, which the correction check reads as the wrong sign. The settling run's figures are in parentheses in the table.

## Loop on the present circuits

We reran the loop bench at the three crossings with the 10 fF up kick capacitor and the balanced ring start. The run at ss and -40 °C (`xl-cold`) is on cedfb76. The other two (`xl-hot`, `xl-passives`) are on 1febf4c, whose bench places the first stepped edge at least 2.5 ns into the run (see Loop bench: detector pairing at start-up, section Start settled within the first period). The last cold and hot dry runs settled at 4.61 and 4.57 ns, past that point, so their schedule is the same on either commit. Every figure is from the schematic, and every row was judged.

| Figure | Row | Limit | ss, -40 °C | ff, 0.665 V, 125 °C | ss, passives 0.8 |
|---|---|---|---|---|---|
| `lock_error_ps` (settling run) | lock_corners | ≤ 80 ps | 3.05 | 2.93 | 3.15 |
| `spur_dbc` (settling run) | reference_spur | ≤ -35 dBc | -66.3 | -56.2 | -59.8 |
| `lock_pp_ps` (settling run) | lock_wander | ≤ 5 ps | 3.90 | 1.58 | 1.67 |
| `sideband_dbc` at `sideband_mhz` | lock_sideband | ≤ -35 dBc | -36.5 at 50.4 MHz | -45.3 at 57.8 MHz | -52.9 at 99.8 MHz |
| `model_error_pct` | model_agreement | ≤ 20% | **29.7** | **22.0** | **38.7** |
| `model_error_step_pct`, `model_error_settle_pct` | | | 29.7, 14.3 | 22.0, 8.1 | 38.7, 25.5 |
| `tr_count_ok`, `tr_correction_ps`, `tr_drift_ps` | | | 1, -41.0, -0.04 | 1, -40.2, 3.4 | 1, -50.4, -0.1 |
| vc1 over the ten cycles | | | +0.20 mV | +0.50 mV | +1.09 mV |
| preset band, vctrl, ring gain | | | 1, 0.377 V, 3.61 GHz/V | 6, 0.333 V, 3.37 GHz/V | 2, 0.280 V, 2.43 GHz/V |

- At ss and -40 °C lock_wander and lock_sideband are now met (3.90 ps and -36.5 dBc, from 5.09 ps and -31.8 dBc on 71c39b6). The sideband is 1.5 dB inside its row, the thinnest loop margin at the crossings. Over the last 40 cycles of the settling run (`tools/hunt_charge.py` on `xl-cold`, with C1 and C2 at 1.2) the net charge of a cycle repeats one or two positive cycles followed by two or three negative ones, and the RMS change of the phase error is smallest after a lag of four cycles (1.19 ps against 1.41 ps after one). That near-periodic hunt at about a fifth of the reference rate is the sideband at 50.4 MHz.
- At ss with passives at 0.8 the bench now completes. The first stepped reference edge is at 4.61 ns and `pump_en` rises 2.0 ns before it, where the earlier run put the edge 0.24 ns before the enable.
- model_agreement is missed at all three crossings. The settling run at the passives crossing disagrees by 25.5%, against 8 to 14% elsewhere. The model there is band 1 at 0.396 V from the parameter file of the ss corner, taken with passives at 1.2, while the transistor loop locks in band 2 at 0.280 V.

## Model at the crossings

- At ss and -40 °C the bench printed every figure, but signoff voided the run. Two decks of the jitter estimate (noise_14 and node_capacitance) stopped on "Timestep too small" with their first option sets and were retried, and an ngspice error voids a run. The printed estimate of 5.13 ps is above the 5 ps of random_jitter, with the ring stages and the ring tail giving 98% of the variance at a 5.18 MHz crossover.
- At ff, 0.665 V and 125 °C every row is met.
- At ss with passives at 0.8 the smallest phase margin is 54.5° against the 55° of the stretch row phase_margin, and the crossover is 5.23 MHz.
- The lock time is 1.594 µs at all three crossings.

## Other block benches

The pump, pump_dc and divider benches were rerun on 71c39b6 (run folders `x-cold-ss-BENCH`, `x-hot-ff-BENCH` and `x-passives-ss-BENCH` as above). The pump bench at ss and -40 °C did not finish within signoff's 30 minutes, so its column is that of the work-tree run cold-ss-pump, listed at d792dab, and the pump bench and its cells are unchanged in 71c39b6. The bias and gate figures and the remaining passives column were recorded at 72c1384, with the circuits of the working tree at the time.

| Bench | Figure | Limit | ss, -40 °C | ff, 0.665 V, 125 °C | ss, passives 0.8 |
|---|---|---|---|---|---|
| pump | `phase_error_ps` | ≤ 80 ps | met | 5.03 | 4.04 |
| pump | `inphase_pulse_ps` | ≤ 2 ps | **19.7** | **35.35** | **39.03** |
| pump | `dead_zone_ps` | ≤ 3 ps | 1.95 | **3.12** | **3.12** |
| pump | `guard_cut_ps` | ≤ 1000 ps | met | 392.5 | 410.5 |
| pump | `linearity_error_pct` (stretch) | ≤ 20% | | **745.9** | **990.4** |
| pump_dc | `mismatch_pct` | ≤ 10% | 5.79 | 8.71 | 9.70 (scratch) |
| pump_dc | `leak_ua` | ≤ 0.1 µA | 0.0096 | 0.0372 | 0.0216 (scratch) |
| pump_dc | `hold_kohm` | ≤ 1 kOhm | 0.740 | 0.470 | 0.767 (scratch) |
| pump_dc | `guard_cut_ps` | ≤ 1000 ps | 445 | 443 | 551 (scratch) |
| divider | `miscounts` | 0 | 0 | 0 | 0 (scratch) |
| divider | `ftop_ghz` | | 4.865 | 7.049 | 5.709 (scratch) |
| bias | `start_ns` | ≤ 200 ns | 8.65 | 9.23 | 9.59 (scratch) |
| bias | `ipump_ua` | | 6.22 | 16.70 | 17.27 (scratch) |
| bias | `vmid_v` | | 0.311 | 0.314 | 0.313 (scratch) |
| gate | `min_pulse_pct` | ≥ 40% | 49.72 | 49.82 | 49.70 (scratch) |

The column marked scratch was run from a scratch configuration holding one corner with those scales, since signoff refuses the project's configuration there. For the divider and pump_dc it predates the widened ring and the pump stacks.

The pump misses inphase_pulse and dead_zone at the crossings for the same threshold spread that makes it miss them at the corners, and the in-phase pulse is larger there than at any corner. Each of these cases is kept as a project row with `at` (inphase_pulse_cold, inphase_pulse_hot, inphase_pulse_passives, dead_zone_hot and dead_zone_passives), on the pending list with its figure. The stretch row pump_linearity is missed here as at every corner.

The divider counts correctly at both crossings up to the ring's top frequency there. At ss and -40 °C that frequency (4.865 GHz, band 0 with vctrl at the supply) is now above the 4.75 GHz of the specification's range.

## Remarks

- The bias currents follow the degeneration resistor and the temperature, as a beta multiplier does. At the crossings they range from 6.2 µA (ss, cold) to 17.3 µA (ss transistors with low passives), nearly a factor of 2.8, and the pump current follows. This spread sets the spread of the loop's crossover (5.2 to 8.2 MHz over the crossings).
- The pump DC bench feeds the pump from a fixed 10 µA source, so its figures do not include the bias spread.
- The gate holds no passives, so its figures at ss with low passives equal those at ss.

## Model at the crossings on 5a60e28

`make crossings` on 5a60e28 (runs `cold-ss`, `hot-ff` and `passives-ss`, schematic, each characterised
at its crossing) met every row of the model bench at the three crossings except the stretch row
phase_margin, which read 54.66° against 55° at ss with the passives at 0.8. The filter zero moves up
with R and C1 at 0.8 while the ss ring gain stays low. The random-jitter estimate read 4.22 ps at ss
and -40 °C, 3.45 ps with the passives at 0.8, and 2.70 ps at ff, 0.665 V and 125 °C.

## Model at the crossings with C1 at 27.5 pF

C1 was raised from 26 pF to 27.5 pF for the margin at the passives crossing (Phase margin at the
passives crossing: filter attempts). We ran the model bench once more at each crossing on the new
filter, with `signoff sim` on the schematic, each run characterised at its own crossing. The
passives run is `filt-3` on 0db0805, and the cold and hot runs are `mp/cold-ss` and `mp/hot-ff` on
6c2962f. Every row of the bench is met at the three crossings, spread-spectrum rows included.

| Figure | Row | Limit | ss, -40 °C | ff, 0.665 V, 125 °C | ss, passives 0.8 |
|---|---|---|---|---|---|
| `lock_time_us` | lock_time | ≤ 3 µs | 1.85 | 1.978 | 1.978 |
| `rj_ps` (estimate) | random_jitter | ≤ 5 ps | 4.22 | 2.69 | 3.45 |
| `lor_cycles` | lor_flag | ≤ 4 | 3.52 | 3.52 | 3.52 |
| `lor_drift_pct` | lor_hold | ≤ 5% | 1.63 | 2.74 | 2.11 |
| `phase_margin_deg` | phase_margin (stretch) | ≥ 55° | 66.29 | 61.14 | 55.85 |
| `crossover_mhz` | crossover (tt only) | 7.2 to 8.8 MHz | 6.38 | 6.85 | 4.63 |

The spread-spectrum rows were printed by the cold and hot runs: depth 0.495% and 0.496%, peak
reduction 12.74 dB and 12.91 dB, added jitter 12.66 ps and 15.47 ps, flag after 3.54 and 3.55
cycles and drift 1.62% and 2.82%, all within their limits.
