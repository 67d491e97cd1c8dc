# Phase margin at the passives crossing: filter attempts

The filter is R1 from `vctrl` to `vc1`, C1 on `vc1` and C2 on `vctrl`, each scaled by the corner's passives. With R1 4.3 kOhm, C1 26 pF and C2 0.779 pF, `make crossings` on 5a60e28 read 54.66 deg for the stretch row phase_margin at ss with the passives at 0.8 (run `passives-ss`, model with the gains measured on the schematic), against 55 deg. Every other row of the model bench was met there. C1 is now 27.5 pF.

## Worst case

The smallest margin at the crossing is at N = 10 in band 11, which reaches 2.5 GHz at 0.447 V, near the top of the control window. The tuning curve flattens there and the ring gain is 1.33 GHz/V. The loop current is 48.4 µA and the filter is 3.44 kOhm, 20.8 pF and 0.623 pF (run `filt-1`, with C1 taken back to 26 pF). This puts the zero at 2.22 MHz, the C2 pole at 76.5 MHz and the crossover at 3.92 MHz, only 1.76 times the zero. The margin is then about the zero's lead (60.4 deg) less the pole's lag (2.9 deg) and the 2 ns sampling delay (2.8 deg).

Three levers were weighed:
- A larger C1 lowers the zero alone. Above the zero the loop gain is set by R1, so the crossover barely moves, but C1 is most of the IP's area.
- A larger R1 raises the crossover and lowers the zero together, so their ratio goes as R1 squared. It costs no area, but the crossover at tt (7.2 to 8.8 MHz) rises with R1, and the phase kick of a fixed up charge grows with R1.
- A smaller C2 only moves a pole that is already 20 times above the crossover. It gives less than 1 deg for a 23% cut and weakens the hold after a lost reference, so it was not tried.

## Screening

Each candidate was taken through the bench's own margin table on the parameter file of `filt-1` (the crossing) and on the committed tt, ss and ff files in `model/params/`, with the filter values scaled. The screen reproduced the measured margins of the three attempts within 0.01 deg.

| Change | Margin at the crossing (deg) | Crossover at tt, N = 16, band 3 (MHz) | Margin at ff (deg) |
|---|---|---|---|
| none | 54.66 | 7.85 | 55.78 |
| C1 27 pF | 55.46 | 7.85 | 56.57 |
| C1 27.5 pF | 55.85 | 7.85 | 56.95 |
| C1 28 pF | 56.22 | 7.85 | 57.31 |
| C1 29 pF | 56.95 | 7.85 | 58.03 |
| C2 0.70 pF | 55.00 | 7.89 | 56.14 |
| C2 0.60 pF | 55.43 | 7.94 | 56.59 |
| R1 4.4 kOhm | 55.42 | 8.01 | 56.51 |
| R1 4.5 kOhm | 56.14 | 8.17 | 57.20 |
| R1 4.6 kOhm | 56.83 | 8.34 | 57.85 |

## Attempts

Each attempt is one model bench run at ss with the passives at 0.8 (`--corner ss --at res_scale=0.8 --at cap_scale=0.8`), model with the gains measured on the schematic in the same run. The worst case stayed at N = 10 in band 11 in every attempt. The crossover is at N = 16 in the band the cold start settles in (band 3). Its row is held at tt alone, so signoff's "missed" verdict on it at the crossing does not count.

| # | Change | phase_margin (deg) | Worst-case crossover (MHz) | crossover (MHz) | lock_time (µs) | lor_cycles | lor_drift (%) | rj estimate (ps) | Run |
|---|---|---|---|---|---|---|---|---|---|
| 0 | none | 54.66 | 3.92 | | 1.98 | | 2.11 | 3.45 | `passives-ss` |
| 1 | C1 29 pF | 56.95 | 3.85 | 4.60 | 1.978 | 3.516 | 2.108 | 3.446 | `filt-1` |
| 2 | R1 4.5 kOhm | 56.13 | 4.03 | 4.81 | 1.978 | 3.517 | 2.127 | 3.382 | `filt-2` |
| 3 | C1 27.5 pF | 55.85 | 3.88 | 4.63 | 1.978 | 3.517 | 2.109 | 3.447 | `filt-3` |

The figures of row 0 are those of the crossings run, and its worst-case crossover is from the screen. Every attempt meets the stretch row and keeps every other row of the bench. Attempt 1 adds 3 pF (1500 µm² at the assumed 2 fF/µm²). Attempt 2 adds no area, but it raises the crossover at tt to 8.17 MHz in the screen, and a larger R1 adds to the phase that an up firing of fixed charge moves, where `lock_wander` is held on the loop bench, which was not run here. Attempt 3 adds 1.5 pF (750 µm²) and keeps 0.85 deg of margin, so it was kept.

## Typical corner

The model bench at tt with C1 at 27.5 pF (run `filt-tt`, model with the gains measured on the schematic) meets every row.

| Figure | Row | Limit | 27.5 pF |
|---|---|---|---|
| `crossover_mhz` | crossover | 7.2 to 8.8 MHz | 7.85 |
| `phase_margin_deg` | phase_margin (stretch) | ≥ 55° | 65.44 |
| `lock_time_us` | lock_time | ≤ 3 µs | 1.85 |
| `lor_cycles` | lor_flag | ≤ 4 | 3.52 |
| `lor_drift_pct` | lor_hold | ≤ 5% | 2.58 |
| `rj_ps` (estimate) | random_jitter | ≤ 5 ps | 3.33 |

The cold start settled in band 3, as before. Bands 2 and 4 also reach 4.0 GHz at tt and would cross at 6.22 and 5.78 MHz, outside the crossover row, so the row still depends on the band that the search picks. The bias start in the same characterisation, with `vmid` loaded by the 27.5 pF C1, is 8.90 ns, as with 26 pF.

## Not rerun

- The model bench at ss, ff and the other two crossings. The screen on the committed ss and ff files gives 66.34 and 56.95 deg.
- The loop bench, the bias bench (its deck now loads `vmid` with 27.5 pF) and the C2 fault, whose patch now carries the new C1 line as its context.
- The parameter files in `model/params/`, which the logic bench reads, still hold C1 at 26 pF until `make model-params` is run.
