# Loop phase margin and crossover over corners

## What failed

The stretch row `phase_margin` read 53.7 deg at ff against 55 deg, with 60.9 deg at tt and 61.8 deg at ss (work-tree model bench runs `c-model-tt`, `c-model-ss` and `c-model-ff`, linearised loop on the gains measured on the schematic blocks). The crossover at N = 16 in the band the cold start settles in was 6.11, 8.70 and 8.80 MHz at ss, tt and ff. Only tt is a row (`crossover`), and it is met, but the spread over corners is wider than the plan asks.

## Cause

The passives move with the corner, so the filter zero lies at 1.10 MHz at ss, 1.58 MHz at tt and 2.46 MHz at ff. The smallest margin at ff is at N = 18 in band 2, which reaches 4.5 GHz at 0.201 V, the bottom of the control window. The tuning curve flattens there and the ring gain is 2.81 GHz/V, about 0.6 of the output frequency per volt and below the 0.7 that the filter was sized for. The loop then crosses at 4.4 MHz, only 1.8 times the zero, and keeps 53.7 deg. The next case is N = 10 in band 11 at 0.202 V (54.6 deg). Every other band and N at ff keeps 57.7 deg or more.

The row is taken over every band whose curve reaches N times the reference, as the specification asks for every corner and band. The band search at vmid picks band 4 for N = 18 at ff (crossing at 0.348 V), but a change to the search cannot move the row, so it is not a candidate.

The crossover spread comes from the ring gain in the band the cold start settles in, which is 2.80, 4.61 and 5.51 GHz/V at ss, tt and ff. The loop current is nearly flat (36.9, 38.2 and 39.0 µA) and R follows the passives (6.24, 5.2 and 4.16 kOhm).

## Screening

Every candidate was first taken through the model bench's own `margin_table` on the parameter files of `c-model-*`, with the loop current, R, C1 or C2 scaled. The crossover is at N = 16 in the cold-start band, and the margin is the smallest over every band and N.

| Change | Crossover ss / tt / ff (MHz) | Margin ss / tt / ff (deg) |
|---|---|---|
| none | 6.11 / 8.70 / 8.80 | 61.8 / 60.9 / 53.7 |
| loop current 36 µA | 5.79 / 8.23 / 8.33 | 62.3 / 61.4 / 52.9 |
| R x0.9 | 5.58 / 7.95 / 8.08 | 62.9 / 61.6 / 50.3 |
| C1 x1.1 | 6.12 / 8.71 / 8.78 | 62.5 / 61.7 / 55.7 |
| C1 x1.2 | 6.12 / 8.71 / 8.76 | 63.0 / 62.4 / 57.5 |
| current x0.8, R x1.25 | 6.01 / 8.56 / 8.65 | 60.3 / 60.0 / 57.3 |
| current x5/6, R x1.2, C2 x5/6 | 6.12 / 8.71 / 8.76 | 63.0 / 62.4 / 57.5 |
| C1 x1.1, C2 x0.9 | 6.16 / 8.77 / 8.82 | 63.7 / 62.8 / 56.2 |
| current x1.42 at ss alone | 8.45 / 8.70 / 8.80 | 57.0 / 60.9 / 53.7 |
| current x1.42 at ss, C1 x1.2 | 8.47 / 8.71 / 8.76 | 57.9 / 62.4 / 57.5 |
| current x1.42 at ss, C2 x0.7 | 8.71 / 8.89 / 8.93 | 61.9 / 64.4 / 55.1 |
| current x1.11 at ss alone | 6.74 / 8.70 / 8.80 | 60.6 / 60.9 / 53.7 |

The crossover follows the product of loop current and R. Raising R at a fixed product moves the zero down, which helps the low-gain cases at ff, but it also moves the C2 pole down and costs margin at tt and ss unless C2 falls with it. A larger C1 moves the zero alone and raises the margin at every corner without moving the crossover.

## Attempts

Circuit attempts, each run through the model bench at ss, tt and ff on the schematic. The worst case was N = 13 in band 2 at ss, N = 15 in band 3 at tt and N = 18 in band 2 at ff in every attempt.

| # | Change | Crossover ss / tt / ff (MHz) | Margin ss / tt / ff (deg) | Runs |
|---|---|---|---|---|
| 0 | none | 6.11 / 8.70 / 8.80 | 61.76 / 60.89 / 53.71 | `c-model-ss`, `c-model-tt`, `c-model-ff` |
| 1 | C1 21.3 pF | 6.12 / 8.70 / 8.78 | 62.45 / 61.69 / 55.69 | `a1-model-ss`, `a1-model-tt`, `a1-model-ff` |
| 2 | pump reference diodes `Nrn1` and `Nrn2` of 6 fins (their switch copies of 5), R 6.24 kOhm, C2 0.649 pF | 6.31 / 8.70 / 8.71 | 62.67 / 62.39 / 57.43 | `a2-model-ss`, `a2-model-tt`, `a2-model-ff` |
| 3 | C1 23.3 pF | 6.12 / 7.88 / 8.76 | 63.06 / 62.39 / 57.53 | `a3-model-ss`, `a3-model-tt`, `a3-model-ff` |

Attempt 2 keeps the branch devices and scales the current that the reference stack copies, so both branches carry 5/6 of their former current (32.3 µA fitted at ff against 39.0 µA). R and C2 follow so that the crossover stays put. At ss the bench stopped after the margin table, because the model's cold start locked but rested 135.9 ps off, beyond the bench's 80 ps. The up tail fitted at ss is -6.3 fC with a 36 ns time constant, against -3.3 fC and 14 ns with the full current, and the model loop balances it with a standing up pulse. The ss crossover above is read from that run's margin table in band 1, the band of the other runs.

The other model bench figures of attempt 1 stay inside their rows. The lock from cold start takes 1.594, 1.838 and 1.722 µs at tt, ss and ff (1.594, 1.766 and 1.594 µs before). The loss-of-reference figures and the jitter estimate change by less than 0.02 in their own units.

The loop bench at tt on attempt 1 (run `a1-loop-tt`, schematic) meets every row it judged before:

| Figure | Attempt 1 | Limit |
|---|---|---|
| lock_error_ps | 2.73 | at most 80 |
| spur_dbc | -67.8 | at most -35 |
| lock_pp_ps | 3.56 | at most 5 |
| sideband_dbc | -36.1 (62.6 MHz) | at most -35 |
| ten transistor cycles | count met, correction -37.5 ps | right count and sign |

Its model error (28.4%) was taken against the parameter files of the 19.4 pF filter and stays pending under `model_agreement`.

## Fix

C1 is now 21.3 pF (attempt 1). The margin rises at every corner and meets the stretch row at ff with 55.69 deg, and the crossover at tt stays at 8.70 MHz. C1 sets most of the IP's area, and the change adds 1.9 pF, about 10% of the filter's capacitance. The model parameter files in `model/params/` come from `a1-model-tt`, `a1-model-ss` and `a1-model-ff`. The bias start that they carry is the same with the bias deck's C1 load at 21.3 pF, which was checked at every corner.

The model bench at ss with the passives at 0.8 (work-tree run `a1-passives-ss-model`) stopped in the characterisation, before the margin table, because a pump tail fitted over two idle cycles changes sign (-0.119 fC, then +0.016 fC). That crossing read 54.5 deg on the earlier circuits of the crossings runs and has no figure for the 21.3 pF filter yet.

Attempt 2 gives more margin without area, but its model loop does not settle at ss, as above. R is also 1.2 times larger, and an up firing of fixed charge moves the phase in proportion to R (Loop bench: lock wander at tt with the widened ring), where `lock_wander` has at most 1.4 ps of room at tt. The attempt changes the pump's reference as well, which the detector-pump bench judges, so it was not taken to the loop bench. Attempt 3 buys 1.8 deg more at ff for another 2 pF, and it lengthens the lock at ss to 1.914 µs and the drift after a lost reference at ff to 4.10% (3.89% with attempt 1). Its cold start at tt settled in band 3 instead of band 2, so the `crossover` row read 7.88 MHz (8.71 MHz in band 2). Band 2 crosses 4.0 GHz 31 mV below vmid and band 3 48 mV above it, so at vmid the two miss the search's 32 counts by about 1.1 and 1.6. Why the larger C1 tips the choice was not checked.

## Doubled ring core

Doubling the ring core raised the ring gain, and the ring table taken without a node shunt reads the ring about 9% steeper than the shunted one. With R1 at 4.7 kOhm the crossover at tt read 8.61 MHz (work-tree run `fit-model-tt2`) and the stretch row read 52.97 deg at ff with R1 at 4.3 kOhm (`r43/model-ff`), at N = 10 in band 12, which crosses 2.5 GHz at 0.214 V with 1.96 GHz/V. The screening on those parameter files put the tt crossover at 7.96 MHz with 4.3 kOhm and the ff margin at 55.5, 57.2 and 58.7 deg with C1 at 24, 26 and 28 pF.

| # | Change | Crossover ss / tt / ff (MHz) | Margin ss / tt / ff (deg) | Runs |
|---|---|---|---|---|
| 4 | R1 4.3 kOhm, C1 26 pF, doubled ring core, pump tail over 16 cycles | 6.04 / 7.96 / 8.35 | 65.89 / 64.83 / 57.17 | `f26/model-ss`, `f26/model-tt`, `f26/model-ff` |

The lock from cold start takes 1.978, 1.85 and 1.85 µs at ss, tt and ff, the largest drift after a lost reference is 1.75%, 2.60% and 3.78%, and the jitter estimate reads 3.85, 3.23 and 3.05 ps. C1 is now 26 pF, 4.7 pF more than attempt 1, and the bias deck loads vmid with it.

## Crossover spread

A pump current that tracks the ring gain would have to rise by about 1.42 at ss and stay flat at ff. The screening shows that this moves the ss crossover to 8.45 MHz but costs 4.8 deg at ss, because the passives at 1.2 put the C2 pole at 28 MHz. Recovering the ss margin takes C2 at 0.7 of its value, which moves the crossover at tt to 8.89 MHz, above its row, and raises the drift after a lost reference, which C2 sets (`lor_hold` reads 3.89% against 5% at ff). A weak-inversion reference whose current follows absolute temperature over R would give only about 1.11 at ss and 0.98 at ff, which narrows ss to 6.74 MHz and still costs 1.2 deg at ss. Neither was built, since both lower the margin at ss. The spread stays set by the ring gain, and narrowing it belongs to the ring.
