# Block benches at the crossings

Before the corners count as closed, the shortest bench of each block was run once at the crossings that the specification's ranges allow. These runs are outside CI. Every figure below is from the schematic through `signoff sim`, with the benches and circuits of the working tree at the time of the run.

| Crossing | Process | vdd | Temperature | res_scale, cap_scale |
|---|---|---|---|---|
| slow and cold | ss | 0.665 V | -40 °C | 1.2 |
| fast and hot at low supply | ff | 0.665 V | 125 °C | 0.8 |
| passives against transistors | ss | 0.665 V | 125 °C | 0.8 |

The first two were run as `signoff sim signoff/pll.toml BENCH --corner ss --at temp=-40` and `--corner ff --at vdd=0.665 --at temp=125`. signoff refuses `--at res_scale=0.8 --at cap_scale=0.8` for a deck that does not name `{res_scale}` itself, which is true of the bias, divider and gate decks, whose passives sit in the cells. The third crossing was therefore run from a scratch configuration holding one corner with those values and the same bench and row definitions.

## Results

| Bench | Figure | Limit | ss, -40 °C | ff, 0.665 V, 125 °C | ss, passives 0.8 |
|---|---|---|---|---|---|
| bias | `start_ns` | ≤ 200 ns | 8.65 | 9.23 | 9.59 |
| bias | `ipump_ua` | | 6.22 | 16.70 | 17.27 |
| bias | `vmid_v` | | 0.311 | 0.314 | 0.313 |
| divider | `miscounts` | 0 | 0 | 0 | 0 |
| divider | `ftop_ghz` | | 4.656 | 7.389 | 5.709 |
| gate | `min_pulse_pct` | ≥ 40% | 49.72 | 49.82 | 49.70 |
| pump_dc | `mismatch_pct` | ≤ 10% | 3.89 | 8.39 | 9.70 |
| pump_dc | `leak_ua` | ≤ 0.1 µA | 0.0143 | 0.0349 | 0.0216 |
| pump_dc | `hold_kohm` | ≤ 1 kOhm | 0.740 | 0.470 | 0.767 |
| pump_dc | `guard_cut_ps` | ≤ 1000 ps | 496 | 506 | 551 |

Every row of these benches is met at the three crossings, and no block stopped working, so no row with `at` was added.

The gate's fine sweep crossed the synchroniser's sampling edge at every crossing. Out of 40 steps of 1 ps, the enable latency changed at step 8, 12 and 6, and the disable latency at step 16, 18 and 15 (in the column order above).

## Remarks

- At ss and -40 °C the ring in band 0 with vctrl at the supply runs at only 4.656 GHz, below the 4.75 GHz of the specification's range. The divider counts correctly up to that frequency. The range itself belongs to the ring bench.
- The bias currents follow the degeneration resistor and the temperature, as a beta multiplier does. Over the three corners they stay between 9.8 and 10.9 µA, because the resistor spread is tied to the process there. At the crossings they range from 6.2 µA (ss, cold) to 17.3 µA (ss transistors with low passives), nearly a factor of 2.8. The pump mirrors this current, so its current spans the same ratio. No row of these benches holds the bias current, but the spread adds to that of the loop gain.
- The pump DC bench feeds the pump from a fixed 10 µA source, so its figures do not include the bias spread. Its current, leakage and hold figures at ss with low passives equal those at ss, because the passives do not enter them.
- The gate holds no passives, so its figures at ss with low passives equal those at ss.
