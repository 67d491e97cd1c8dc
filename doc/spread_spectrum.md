# Spread-spectrum mode: plan

The spread-spectrum mode moves the fabric clock down from N × 250 MHz by up to 0.5% and back again in a triangle of 32.78 kHz. A second-order MASH modulator in the feedback domain of the logic chooses the divide ratio of every feedback cycle and hands it to the counters as P and S, which they take at terminal count as they do today. No analog block changes and no pin is added. The mode is requested by one bit of the control register, runs only while the loop is locked, and is offered at N = 12 to 18 (3.0 to 4.5 GHz).

We expect about 12.8 dB less peak power in a 1 MHz resolution bandwidth at 4.0 GHz. The cost is jitter. With the present 8 MHz loop the modulator adds 10 to 14 ps rms at 4.0 GHz, more than twice the 5 ps that the specification allows for random jitter. The mode therefore gets a jitter row of its own, and the random-jitter row stays a figure of the integer mode.

## Figures this plan starts from

Sources are cited by title and section. The datasheet and the project overview are both titled Fabric clock PLL. Figures marked model come from the real-number model fitted to schematic block runs, the others from the schematic.

| Quantity | tt | ss | ff | Source |
|---|---|---|---|---|
| Crossover at N = 16, model | 7.85 MHz | 5.97 MHz | 7.64 MHz | datasheet, Key parameters |
| Loop current (mean branch slope of the measured net charge), model | 38.2 µA | 37.1 µA | 39.0 µA | datasheet, Key parameters |
| Ring gain at 4.0 GHz, model | 4.93 GHz/V | 3.23 GHz/V | 5.68 GHz/V | datasheet, Key parameters |
| R1, C1, C2 (passives 20% high at ss, 20% low at ff) | 4.3 kΩ, 26 pF, 0.78 pF | 5.16 kΩ, 31.2 pF, 0.93 pF | 3.44 kΩ, 20.8 pF, 0.62 pF | datasheet, Key parameters |
| Smallest phase margin over every band and N, model | 64.9° | 65.9° | 55.8° | project overview, Results |
| Random jitter estimate at 4.0 GHz, 10 kHz to 125 MHz, model | 3.33 ps | 3.93 ps | 2.95 ps | project overview, Results (limit 5 ps) |
| Pump linearity from 3 to 200 ps | 524% | 838% | 374% | project overview, Results (stretch limit 20%) |
| Guard cut after a missing reference edge | 382 ps | 422 ps | 355 ps | project overview, Results |
| Loss-of-reference flag, model | 3.52 cycles | 3.52 cycles | 3.53 cycles | project overview, Results (limit 4) |
| Output drift for 2 µs after the reference stops, model | 2.58% | 1.75% | 3.80% | project overview, Results (limit 5%) |
| pclk rising to fb rising (model parameter) | 69 ps | 96 ps | 52 ps | Real-number model, Results |
| pclk falling to guard kill (model parameter) | 198 ps | 254 ps | 157 ps | Real-number model, Results |

Other facts used below:

- The linear loop is G(s) = Icp/(2π) · Z(s) · 2πKvco/s / N · exp(−s · 2 ns), with Z(s) = (1 + sR1C1) / (s(C1 + C2)(1 + sR1·C1C2/(C1 + C2))). The 2 ns is half a reference period (Fabric clock PLL architecture, section Loop). It gives the crossovers above to within 0.02 MHz.
- A branch that just fires delivers 9 to 19 ps of charge at tt, so the net charge has a step at zero error (Design review, Review of the logic, model and corners, row 31). The tt model parameter file holds +0.95 fC at +1 ps and −0.51 fC at −1 ps, about +24 ps and −13 ps of branch current, and keeps that offset out to ±300 ps.
- The in-lock guard samples "either branch on" at every falling pclk edge while `lock` is high, and tri-states the pump until the next rising reference edge (Charge pump and loop filter, In-lock guard). fb rises on the pclk edge that loads P, and the first pclk cycle after it always divides by 2 (Feedback divider, Counters). A down pulse is therefore sampled when it is longer than one ring period less the pclk-to-fb delay (181, 154 and 198 ps at N = 16), an up pulse when it is longer than one ring period plus that delay.
- Lock needs 32 fb edges in each of four 32-cycle windows. Lock is lost on a window off by 2 or a summed difference of 2. Counts come from a Gray counter in the fb domain read on the falling reference edge. The loss-of-reference detector copies its fb phase on every falling reference edge and flags the third fb edge in a row that finds no new copy (Control logic, Lock detect and Loss of reference).
- The fb clock of the logic is constrained to 1300 ps in the flow (datasheet, Logic layout).
- A model loss-of-reference run of 6.8 µs took 4.0 s in run cold-ss of `make crossings` and 12.9 to 15.0 s at tt in the clean-clone CI run of 47d8538, where twelve benches shared eight cores. We take 0.6 to 2.2 s per simulated µs. That CI run took 53.1 minutes (spec check 39.7, faults 13.1). The loop bench is its longest at 32.6 minutes, the model bench took 22.4 minutes and its rerun for the C2 fault 13.0 minutes (project overview, CI wall time).

The estimates in this plan are worked from these figures with the formulas given. They are not project runs. Where a sampled loop is quoted, it injects the net charge Q(te) of the model parameter file on C2 at every reference edge, follows the filter and ring exactly between edges, applies the guard as the model does, and scales the ring gain as N/16 at other ratios.

## Modulator

- MASH 1-1 with 23-bit fractional accumulators. Its input is the 28-bit word x = N·2^23 − offset, whose integer part is N or N − 1. Its output is N_out = ⌊x⌋ + c1 + c2 − c2 delayed by one cycle.
- N_out takes the four values N − 2 to N + 1, with N − 2 rare (38 of 62 000 cycles at N = 16). P = N_out / 2 and S = N_out mod 2.
- The modulator's error, summed from the start, stays within ±1 ring period, because it is the first difference of the second accumulator's residue.
- The second accumulator adds the first one's registered sum, and c1 and the integer part are delayed one cycle to match. No path then holds more than one 23-bit adder, which fits the 1300 ps of the fb clock at the slow library.
- `p` and `s` are registered on the fb rising edge, and the counters load them at the next terminal count, as a register write does today. The spread bit and the locked state cross into the fb domain through separate two-flop synchronisers. A cleared bit ramps the profile down, while a synchronised abort (the locked state gone) stops the modulator at once, and an fb-domain flop then switches the counters back to the register's P and S. Those cannot change while the loop is locked, so the modulator copies its N only from that stable setting and never adds its offset to a value it did not start from.
- The modulator exports the offset that belongs to each loaded period, delayed by its own latency from the profile count to the counters' load. The testbench logs that offset, so the ideal spread clock lines up with the periods the counters really divide by.

N_out must stay within N = 10 to 19, the range of the program counter (P = 5 to 9) and of the divider_counts row. The mode is therefore offered at N = 12 to 18.

| N | N_out | Mode |
|---|---|---|
| 10, 11 | would reach 8 or 9 (P = 4) | refused |
| 12 to 18 | 10 to 19 | offered |
| 19 | would reach 20 (P = 10) | refused |

At N = 10 the spread would also take the output to 2.4875 GHz, below the 2.5 GHz of the range rows. A refused N keeps the loop in integer mode with the request bit set, and the status bit stays low.

We considered three other modulators. A first-order accumulator leaves a phase error that is white over ±0.5 ring period, and it gives 26 ps through this loop, with tones inside the band for most of the profile. A third-order MASH gives 9.7 ps, no better, because this loop passes the rising noise up to its C2 pole at 49 MHz, and its outputs span N − 3 to N + 4. A single-loop second-order modulator with three levels would allow N = 11, but its bound holds only without overload, which the clamp to three levels gives up.

## Profile

The profile runs in the fb domain beside the modulator, because N has to change on every fb edge and a two-flop crossing every cycle is not possible. It counts fb cycles, which equal reference cycles in lock, so its period is exact in time while lock holds.

- A 12-bit count r runs 0, 1, ... 3813 and back down to 1, with one direction bit. The period is 7626 fb cycles (30.504 µs, 32.78 kHz).
- The offset is 11·N·r in units of 2^−23 ring periods, held in a 20-bit accumulator that adds or subtracts 11·N every cycle (at most 754 974 at N = 18).
- The peak offset is 3813 × 11 / 2^23 = 0.499 999 5% of N, and the mean over a period is 0.249 999 8%. The error against 0.5% and 0.25% is −9.5 × 10^−7 of the target.
- The modulator's mean equals its input's mean exactly over the long run. Over a single period the two can differ by at most 2 ring periods in 7626 reference cycles (0.0016% of the frequency).
- The offset is never negative, so the output is a down-spread. The ramp is 1.311 MHz/µs at 4.0 GHz.

3813 is the half period for which a whole step of 11·N comes within 10^−6 of 0.5%. A half period of 3906 (32.00 kHz) would miss by 2.4%.

The mode and the register interface add about 90 flops: r (12) and its direction, the offset (20), two accumulators (46), a carry delay, and three two-flop synchronisers.

Following the ramp costs the loop 0.5% × 4.0 GHz / Kvco of control voltage (4.1, 6.2 and 3.5 mV at tt, ss and ff). C1 takes that at a mean current of 7 nA (tt) to 13 nA (ss), which leaves a static phase error of 0.7 ps (tt) to 1.4 ps (ss) that changes sign at each turn of the profile. The lowest lock point over N = 12 to 18 in the band nearest the target at vmid is 0.249 V (ss, N = 18, band 0 of the ss parameter file). With the spread it falls to 0.241 V, 41 mV above the bottom of the 0.20 to 0.45 V window.

## Registers

| Address | Register | Bit | Field | Access | Reset | Function |
|---|---|---|---|---|---|---|
| 0 | control | 2 | spread | read, write | 0 | requests the mode, effective in lock at N = 12 to 18 |
| 2 | status | 3 | spreading | read | 0 | the modulator is running, synchronised to the reference |

Every other bit keeps its meaning. A write of the control register restarts nothing while `start` stays 1, so software must write `start` and `out_en` with the new bit (0x07 to enter, 0x03 to leave). Writing `start` as 0 sends the sequencer to idle, as today.

## Sequences

### Entering

The reference domain raises a request while the sequencer is in the locked state and the spread bit is set. The fb domain takes it through two flops, checks that its N lies in 12 to 18, and starts the profile at r = 0 with both accumulators cleared. With the bit already set, the mode starts four windows after acquisition, once lock is declared. Lock from cold start is therefore unchanged, because the bit resets to 0. The first N_out values at N = 16 are 16, 15, 17, 16, so the summed error steps by one ring period at most. `spreading` reads 1 two reference cycles after the fb domain starts.

### Running

The band search and acquisition never see a moving N, since the modulator is idle in every state but locked. Once locked, the phase error at the detector follows the modulator's error less what the loop follows. In the sampled loop it spans −280 to +264 ps at N = 16 and −371 to +352 ps at N = 12 (tt). Every fb edge therefore stays within 0.38 ns of its reference rising edge, and at least 1.6 ns from the falling edge that reads the counts.

- Lock detect counts exactly 32 edges a window and the summed difference stays 0, because the detectors count fb edges, whose rate is the reference's, and never ring cycles.
- An fb period holds 10 to 13 ring periods at N = 12 (3.33 to 4.33 ns). With every fb edge within 0.38 ns of its rising reference edge, each fb period holds exactly one falling reference edge. The loss-of-reference detector therefore sees no miss, and its unsynchronised compare keeps 1.6 ns from the echo's change.

### Leaving

Clearing the bit turns the profile towards zero at its own rate. At r = 0 the modulator stops and the counters keep N. This takes as long as the profile has been descending, at most 3813 cycles (15.25 µs). The summed error left at the stop is at most one ring period, and the loop removes that phase step within a few hundred ns. Setting the bit again before r reaches 0 resumes the triangle where it is.

Every other exit stops the modulator on the next fb edge after the request falls, without the ramp:

- a write of the divider or the band override, a loss of lock, `start` cleared, or the acknowledge of a lost reference, each of which leaves the locked state. The abort reaches the fb domain through its synchroniser, and the modulator is idle two fb cycles after the locked state ends. The band search begins 64 reference cycles after that;
- `lor` in the fb domain, which also stops the modulator at once, since the reference domain is frozen while the reference is away. The pump is already tri-stated then, so the divider no longer sets the output frequency.

After any restart, lock is reached in integer mode and the mode resumes by itself while the bit is set and N is offered.

While the reference is stopped the flag still comes on the third missed edge. The modulator moves those edges by at most one ring period, and the profile by 0.5% over 3.5 cycles, so we expect at most 3.52 + 0.06 + 0.02 = 3.60 cycles at N = 16. The drift after the stop adds the tail of the last modulated pulse to the guard-cut pulse of the integer mode. That tail starts at up to 2.5% at ff and decays with R1·C1C2/(C1 + C2) = 2.1 ns, so about 0.4% remains 4 ns later. We expect about 4.2% at ff against 5%.

## Noise through the loop

### Quantisation

The modulator's summed error in ring periods is −(1 − z^−1)e2, with e2 the second residue, so its two-sided density is S(f) = (1/(12 f_ref)) · (2 sin(πf/f_ref))² periods²/Hz. The output sees it through H = G/(1 + G), so σ = (1/f_out) · (2∫ |H|² S df)^½ from 10 kHz to 125 MHz. At tt, N = 16, the output phase noise rises at 20 dB/decade to −93.5 dBc/Hz at 8 MHz, stays near −92 dBc/Hz to 30 MHz and falls to −102 dBc/Hz at 100 MHz. The loop leaves the noise unfiltered up to 8 MHz and falls only as 1/f up to 49 MHz, over the range where the shaped noise rises as f.

| At 4.0 GHz (N = 16) | tt | ss | ff |
|---|---|---|---|
| formula, white e2, linear pump | 9.8 ps | 6.5 ps | 10.5 ps |
| sampled loop, the modulator's own sequence, linear pump | 11.0 ps | 7.4 ps | 12.3 ps |
| sampled loop, measured net charge and guard | 13.4 ps | 10.4 ps | 14.2 ps |
| with the random jitter estimate, root sum of squares | 13.8 ps | 11.1 ps | 14.5 ps |

Over N = 12 to 18 the last line of the sampled loop lies between 9.4 and 18.2 ps (ff, N = 12). The figures at N = 12 rest on net charge extrapolated beyond the ±300 ps of the model's fit, so the rows are judged at N = 16, the model bench prints the largest phase error of the spread run, and the spread rows are not measured when it leaves the fitted span. This is deterministic jitter, and with a step of one ring period at a 250 MHz reference and an 8 MHz loop, no whole-N modulator in the logic brings it under 5 ps. Two circuit changes would, and neither is part of this plan. Halving the pump current in the mode gives 5.7 ps at tt (crossover 4.1 MHz, 63°), while the ring's share of the random jitter grows by about (7.85/4.12)^½ = 1.38. A divider that selects among the ring's eight phases cuts the step to an eighth of a ring period and the jitter to about 1.4 ps. The datasheet will state the figure with the mode.

The same kicks move the instantaneous frequency. The largest up pulse raises it by Kvco·Q/C2, about 2.2% at tt and 2.5% at ff, for the first few ns after a reference edge. The shortest output period in the mode is therefore about 2.5% under the nominal period, which the fabric's timing must allow. The model bench prints it.

### Detector and pump nonlinearity

In integer mode the phase error sits near zero. In this mode it crosses zero every few cycles with an amplitude of a ring period, so the step in the net charge acts on every cycle as a term of about +24 or −13 ps with the sign of the error. It folds the modulator's high-frequency noise into the loop's band. In the sampled loop it raises the jitter at N = 16 from 11.0 to 13.4 ps at tt (7.4 to 10.1 ps at ss, 12.3 to 14.2 ps at ff) and moves the mean phase error by about −11 ps (−20 ps at ss).

The fraction moves by 11·N steps every cycle, but over a period it covers only 0.92 to 1.0 of a ring period. A fractional tone near the top of the profile therefore sits close to N × 250 MHz, the top edge of the band, and the peak-reduction figure shows it if it gathers. Near the top of the profile the fraction stays within 0.001 of zero for about 100 cycles (0.4 µs). There the modulator's error pattern is slow, but it stays within ±1 ring period and is held for 0.4 µs of every 30.5 µs.

The usual cure, an offset current that keeps the detector on one side, would need at least 1.15 ring periods of offset (290 ps at N = 16). The fundamental ripple on vctrl is then 2·Icp·t_off/T_ref · |Z(250 MHz)| = 2 × 38.2 µA × 0.0725 × 802 Ω = 4.4 mV, a reference spur of about −27 dBc against the −35 dBc row. We do not take it. A detector whose branches fire together, the open item of the pump linearity row, would remove the step. Until then the mode runs on the present detector, and its jitter row includes the folding.

### In-lock guard

The guard was sized for pulses under 150 ps (Charge pump and loop filter, In-lock guard). This mode produces down pulses up to 1.1 ring periods, so the guard samples one in normal operation. In the sampled loop it does so on 8.2%, 13.8% and 5.9% of cycles at N = 16 (tt, ss, ff), and on 4 to 19% over N = 12 to 18. Most kills land after the reference edge has ended the pulse. The kill then holds until the next reference edge, and that cycle loses its down pulse if fb comes first. This happens on 0.26%, 0.74% and 0.01% of cycles at N = 16 and on up to 3.3% at ss, N = 18, where it raises the jitter from 9.4 to 14.3 ps.

We keep the guard armed in the mode, because the loss-of-reference rows must hold here too and nothing else cuts a down pulse left on by a missing edge within 1 ns. The alternatives fail a row:

- sampling on the second falling pclk edge ends all trips, but a down pulse from a missing edge then runs two ring periods longer, and the drift at ff rises from 3.8% to about 8%;
- disarming the guard for the cycles in which the modulator's error exceeds half a ring period (known one cycle ahead) lets a reference that stops in such a cycle hold the down branch for a whole fb cycle, 10 to 18% slow.

The model carries the guard as built, the spread figures include its trips, and the bench prints the trip rate.

## Peak reduction

For a spread Δf much wider than the bandwidth B, and a modulation much slower than B, the averaged spectrum is flat over Δf and the peak power in B falls by 10·log(Δf/B). At 4.0 GHz Δf = 20 MHz, which gives 13.0 dB. The exact line spectrum of the ideal profile (Fourier series over one period, lines 32.78 kHz apart, a Gaussian resolution bandwidth of 1 MHz at −3 dB) gives 12.74 dB. The loss of 0.3 dB is the overshoot at the top edge of the band, 1.6 MHz below nominal. At N = 12 and 18 the figure is 11.49 and 13.24 dB. With the loop and the modulator, the sampled loop gives 13.0, 12.8 and 13.1 dB at tt, ss and ff.

This holds for an averaged spectrum (an rms detector with a sweep long against 30.5 µs). A peak detector at 1 MHz follows the sweep. The amplitude response of a Gaussian filter to a chirp of rate k is (1 + (0.441·k/B²)²)^−¼, and with k = 1.311 MHz/µs it reads only 0.63 dB below the unspread clock. The datasheet will say so.

## Model runs

Both runs start the cold-start testbench at N = 16. A new argument writes 0x07 to the control register at 2.4 µs. Every lock time so far, crossings included, has been under 1.98 µs. A run that is not locked at the write, or loses lock later, prints no spread figures, so their rows fail as not measured. The testbench also logs the modulator's offset for every loaded period, as exported above, and each kill of the model's guard.

| Run | Length | Logged |
|---|---|---|
| spread | 34.5 µs | clk edges from 3.5 µs, an analysis period of 7626 reference cycles to 34.004 µs |
| spread_lor_low, spread_lor_high | 20 µs each | reference stopped at the bottom of the profile (r near 3813, about 17.7 µs), low and high, clk edges from 17.5 µs |

The model is event-driven at 1 fs resolution with no time step of its own. Its densest events are the ring's half periods (every 125 ps at 4.0 GHz) and the filter's 0.5 ns monitor and tail ticks. The three runs add 51 µs a corner: 31 s of CPU at 0.6 s/µs, or 112 s at the loaded CI speed of 2.2 s/µs. They start in the background after the cold start, two at a time, beside the loss-of-reference runs and the 2-minute jitter estimate. The model bench then grows by about a minute at each corner, and the faults check, whose longest part is the C2 fault's rerun of this bench, by the same. The logic bench cases below add about a minute and the divider case 2.5 minutes a corner. Both are off the path set by the loop bench's 32.6 minutes. We expect 54 to 56 minutes for the whole CI run against 60.

Figures from the spread run, over its analysis period:

- `spread_depth_pct` is N × 250 MHz less the lowest 1 µs mean output frequency, over N × 250 MHz. The means come from the interpolated output phase (clk edge index against time) over windows stepped by one reference cycle, because whole edge counts resolve only 0.025%. A 1 µs mean takes 0.008% off each turn, so we expect 0.492%.
- `spread_top_pct` is the highest 1 µs mean less N × 250 MHz, over N × 250 MHz. We expect −0.008%.
- `spread_reduction_db`: the output phase on a 1 ns grid (clk edge index, linearly interpolated) gives z = exp(j2π(θ − f̄t)), with f̄ the period's mean frequency. z is transformed over exactly one period with no window, since one period is periodic once f̄ is removed, and its power is normalised so that a pure tone reads 0 dB, which is the unspread clock's peak in any resolution bandwidth that holds it. The figure is minus the largest Gaussian-weighted 1 MHz sum.
- `spread_jitter_ps` takes the output phase at every rising reference edge, less the ideal spread clock built from the logged offset of each loaded period. The mean is removed and the rms is divided by N × 250 MHz. The sampling sets the 125 MHz top, and the period's length sets the lowest frequency at 32.78 kHz. Nothing in the mode lies between 10 and 32.78 kHz. The figure is the deterministic jitter of a noiseless model and is never added to `rj_ps`.
- `spread_guard_trips` (kills per 1000 reference cycles) and `spread_min_period_pct` (the shortest clk period against the nominal period) are printed without a row.

The loss-of-reference runs print `spread_lor_cycles` and `spread_lor_drift_pct` as the integer-mode runs do. Each new measurement function gets unit tests with known answers: edges of the ideal triangle (0.4918%, −0.0082%, 12.74 dB, with the period started at several points of the profile), the same profile at half depth (0.2459%, 9.73 dB), N = 12 and 18 (11.49 and 13.24 dB), a known latency between the logged offset and the loaded periods, a pure tone (0 dB, 0 ps), a sinusoidal error of 10 ps amplitude (7.07 ps), an up-spread (top +0.5%), and a truncated or garbled events file, which must fail. The spread run also writes its spectrum to the run folder, from which the datasheet's plot is drawn. The plot shows the spread spectrum at 4.0 GHz and tt in a 1 MHz bandwidth against the unspread carrier, from a named clean-clone CI run.

## Rows

Project rows, every one from the model at tt, ss and ff unless stated.

| Row | Measures | Limit | Unit | Expected |
|---|---|---|---|---|
| spread_depth | N × 250 MHz less the lowest 1 µs mean output frequency, over N × 250 MHz, N = 16 | ≥ 0.45, ≤ 0.52 | % | 0.492 |
| spread_top | highest 1 µs mean output frequency less N × 250 MHz, over N × 250 MHz, N = 16 | ≥ −0.05, ≤ 0.01 | % | −0.008 |
| spread_reduction | peak power of the unspread clock over that of the spread clock in a 1 MHz Gaussian bandwidth, averaged over one profile period, N = 16 | ≥ 11 | dB | 12.8 to 13.1 |
| spread_jitter | rms time interval error against the ideal spread clock at every reference edge of one profile period, N = 16 | ≤ 20 | ps | 10.4 to 14.2 |
| spread_lor_flag | feedback cycles from the last reference edge to the flag, reference stopped low and high while spreading, N = 16 | ≤ 4 | | 3.60 |
| spread_lor_hold | output drift against N × 250 MHz over every output period for 2 µs from the last reference edge, reference stopped at the bottom of the profile, N = 16 | ≤ 5 | % | 4.7 at ff |
| divider_counts_spread | wrong feedback periods with P and S changed after every fb edge (schematic, divider bench) | ≤ 0 | | 0 |

The depth row fails on a spread of half or double the size, and the top row fails on an up-spread or a profile that never returns to nominal. The reduction row fails on a spread of 0.25% (9.5 dB), and the jitter row fails on a first-order modulator (26 ps). The logic's new checks count in `logic_bench`, and its new flops in `logic_reset`. The flow rows time the fb-domain adders. Until each part lands, it stands in the pending list under `spread-mode`.

## Logic bench

Case `spread`, at tt, ss and ff, N = 16, about 15 µs each:

- lock, then 0x07 written while locked; `spreading` reads 1 within 8 reference cycles;
- for 6 µs: `lock`, `pump_en` and `out_en` stay high and `hold` and `lor` low; `p` and `s` change only on fb rising edges, with 2p + s within 14 to 17; every clkout high and low time is at least 40% of the nominal period; each 1 µs holds between 0.994 × 4000 − 2 and 4000 + 2 clkout edges;
- 0x03 written: `spreading` falls within the time spent spreading plus 16 cycles; `p` and `s` then stay at 8 and 0, and the next 1 µs holds 4000 ± 2 edges; lock holds throughout and no clkout pulse is short.

Case `spread_restart`, at tt:

- N = 13 written while spreading: the gate closes within 3 cycles, `p` and `s` stay at 6 and 1 from the start of the search to lock, lock comes within 3 µs, and spreading resumes with 2p + s within 11 to 14;
- N = 19 written with the bit set: lock in integer mode, `spreading` stays 0 for 2 µs, and `p` and `s` stay at 9 and 1;
- reference stopped low while spreading: flag within 4 cycles, `p` and `s` back to the loaded value on the flag's edge; after the return, a restart, lock, and spreading again.

Case `spread_unit` runs the fb-domain module alone on an ideal clock for two periods at N = 12, 16 and 18. It checks that N_out stays within N − 2 to N + 1, that r repeats every 7626 cycles, that the offset is never negative, that the summed error stays within ±1, and that the mean over the two periods equals N(1 − 41 943/2^24) within 2/15 252. It also checks that N = 10, 11 and 19 never start, that a clear at the bottom returns in 3813 cycles, and that an abort stops the module on the next edge. It needs no model and runs in seconds.

## Other benches

- Divider bench: a case drives `p` and `s` from the sequences 17, 14, 16, 15, 17, 16, 14, 15, then 10 to 13 and 16 to 19 in the same manner, changing them after every fb rising edge through the bench's 1 kΩ sources at the ring's top frequency, with the change time swept from the earliest real arrival after the load (about 52 ps at ff plus the register's clock to output) to the latest. It counts each period against the value loaded one edge earlier (row divider_counts_spread). The counters have so far been proven only with static inputs.
- `make spread-pump`, outside CI: 64 reference cycles of the modulator's phase errors at N = 16 through the transistor detector, pump and filter with `lock` high at tt, about 8 minutes. It compares the charge and the guard's trips cycle by cycle with the model. Its result goes to the datasheet's long runs, because the model's guard was fitted to a missing edge only.

## Open points

- The mode's jitter (10 to 14 ps at 4.0 GHz) exceeds the 5 ps of the random-jitter row. Meeting 5 ps needs a lower loop bandwidth in the mode or a phase-selecting divider, which are circuit changes that need their own review.
- The guard trips in normal spreading. A guard that ignores pulses up to about 1.2 ring periods and still cuts a stuck down pulse within 0.5 ns of its start would end the trips. At ff that leaves about 135 ps of extra on-time for the 5% drift row.
- The charge step at zero error folds noise until the detector is linear.
- The fabric must accept periods about 2.5% under nominal while spreading.
