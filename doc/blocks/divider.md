# Feedback divider

The feedback divider is a 2/3 prescaler (`spice/prescaler.sp`) clocked by the ring, followed by TSPC program and swallow counters (`spice/counters.sp`) clocked by the prescaler output. It divides by N = 2P + S for P = 5 to 9 and S = 0 or 1. All figures below come from schematic simulations.

## Prescaler

The prescaler is built from two static C2MOS master-slave flops clocked directly by clkp and clkn, in the manner of the complementary clocking D flip-flop of Park, Lee and Yu ("Phase Frequency Detector and Charge Pump for Low Jitter PLL Applications", section 2.3, figure 7b). No clock inverter is used inside the cell. Both flops capture on the rising edge of clkp.

- The first flop takes nor(q1, q2). The logic is merged into its master stage as a clocked nand of q1b and q2b.
- The second flop takes q1 and mc, merged in the same way.
- pclk is q1 inverted. It is low for one clock period and high for one (divide by 2) or two (divide by 3).

mc is sampled on the clock edge that ends q1 high, which is also the edge that raises pclk. The counters therefore have two clock periods from pclk rising to present the next mc, and their own delay from pclk covers the hold time. The master and slave nodes have clocked feedback, so the cell holds its state at any clock rate.

## Counters

The program counter is a four-bit binary down counter of positive-edge TSPC flops. It counts P, P - 1, down to 1, and loads P on the edge after state 1. The swallow counter is one flop that goes high for the pclk cycle after a load when s is high. In that cycle mc makes the prescaler divide the following cycle by 3, so each output period holds S cycles of 3 and P - S cycles of 2.

fb comes from a third TSPC flop that samples the terminal count. It rises on the pclk edge that loads P. The pump's in-lock guard samples on the next falling edge of pclk, one or two clock periods later.

Two details are not usual for TSPC logic:

- Each flop has weak keepers (one fin, 42 nm) on its internal nodes and output, because a TSPC flop leaves nodes held by leakage alone while pclk is static.
- The feedback and swallow flops store a signal that is never high on two successive edges. A TSPC output that should stay high dips while its precharged node discharges, and this polarity keeps the dip away from fb and mc.

Terminal count is decoded in state 1 and in the unused states 0 and 10 to 15, so the counters load within nine pclk cycles of any power-up state (Divider start-up).

## Ports

| Block | Port | Direction | Notes |
|---|---|---|---|
| prescaler | clkp, clkn | in | full-swing ring outputs |
| prescaler | mc | in | high for divide by 3 |
| prescaler | pclk | out | drives the counters and the pump guard flop |
| counters | pclk | in | |
| counters | p0 to p3, s | in | loaded at terminal count, free to change from fb rising to half a clock period before the next load |
| counters | mc | out | to the prescaler |
| counters | fb | out | to the detector |

## Timing and power

Measured at tt with pulse clocks at 4 GHz (N = 16), supplies split per block, 1 ps step.

| Quantity | Value |
|---|---|
| pclk rising to fb rising | 67.5 ps |
| Prescaler supply power (clock inputs excluded) | 0.0095 mW |
| Counters supply power | 0.017 mW |

The clock inputs of the prescaler are charged by the ring's output buffers and are counted in the ring's power.

## Divider bench

`benches/divider.sp` drives the divider from the ring in band 0 with vctrl at the supply, which is the highest voltage the pump can reach, and biases the ring from the bias block. The ring's output also carries the synchroniser inputs of the output gate, pclk carries the pump guard input, and fb carries two detector input gates. p0 to p3 and s are set through 1 kOhm. The bench first measures the clock period, then runs one transient per N from 10 to 19 with a step of a fiftieth of that period. The script `benches/divider_count.py` counts clkp rising edges between successive fb rising edges. It drops fb edges before the first clock edge, which come from the supply ramp, skips the first feedback period, and judges at least four periods for each N. A missing file or too few edges makes it exit with an error.

| Figure | Meaning |
|---|---|
| `miscounts` | feedback periods over all N whose clock count differs from N |
| `ftop_ghz` | ring frequency during the judged periods (lowest over the ten runs) |
| `spread_wrong_periods` | feedback periods of the spread run whose clock count differs from the 2P + S present at their load |

The divider is powered from its own supply, ramped from zero in every run, and the deck sets `rshunt=1e9` (Divider operating point).

### Spread run

In the spread-spectrum mode the logic registers new P and S on every fb rising edge, and the counters load them at the next terminal count. The last transient of the bench drives p and s the same way. XSPICE digital parts and behavioural sources in the deck stand in for the logic's register. They step through a table of entries, one per fb rising edge, and drive each entry through the bench's 1 kOhm sources with a 10 ps edge at a time that the table also sets. Early entries are timed from the fb rising edge. Late entries are timed back from the next load, using the clock period from the first transient and the pclk-to-fb delay and fb high time measured in the last run of the sweep.

| Entry | N | P | Change time (edge midpoint) |
|---|---|---|---|
| 0 | 10 | 5 | at power-up, loaded in the unjudged first period |
| 1 | 12 | 6 | 10 ps after fb rises |
| 2 | 15 | 7 | 1 clock period before the next load |
| 3 | 16 | 8 | 10 ps after fb rises |
| 4 | 19 | 9 | 0.5 clock period before the next load |
| 5 | 14 | 7 | 20 ps after fb rises |
| 6 | 10 | 5 | 10 ps after fb rises, loaded at the end of the last judged period |

The five judged periods load every P from 5 to 9 on the fly, including the changes from 5 to 6, from 7 to 8 (every bit) and from 8 to 9. Every program bit and S changes in both directions. fb rises 52 to 96 ps after the loading pclk edge, and a flop clocked by fb adds its own delay, so the changes 10 ps after fb rises come before any the logic can make. The latest changes come half a clock period before the load (69 to 95 ps over the corners). The run starts from a supply ramp and stops when entry 7 is due, 10 ps after the fb edge that ends the last judged period.

The sequence is kept this short because of the bench's wall time. The run adds about 90 clock periods at tt to the 965 of the sweep, and up to 24 more where the counters wake far from terminal count. A first table with 16 judged periods took 253 clock periods at tt. S is not changed alone, because the swallow flop sees only s, whichever program bits change with it.

The script reads p and s at the pclk rising edge before each fb rising edge, which is the edge that loaded them, and judges every period after the first against 2P + S read there. It writes each period's loaded and counted values and the time of the change that set them to `divider_spread.log`. A level between 20% and 80% of the supply at a load, a judged period that loads the same value as the one before, fewer than 7 fb edges or a missing file makes it exit with an error. The second check catches a register that never fires, which would otherwise leave every period at the power-up entry.

## Results

Divider bench through `signoff sim`, schematic, with the ring as it stood at the time of these runs.

| Corner | vdd | Temperature | ftop_ghz | miscounts |
|---|---|---|---|---|
| tt | 0.70 V | 25 C | 6.12 | 0 |
| ss | 0.665 V | 125 C | 5.13 | 0 |
| ff | 0.735 V | -40 C | 6.95 | 0 |
| ss crossing | 0.665 V | -40 C | 4.66 | 0 |
| ff crossing | 0.665 V | 125 C | 7.39 | 0 |

The spread run has so far been run at tt only (run ssc-div-tt, divider bench through `signoff sim`, schematic). The same run gave `ftop_ghz` 6.42 and `miscounts` 0 on the present ring, and `spread_wrong_periods` 0.

| Period | Loaded N | Counted | Change after the previous fb edge | Change before the load |
|---|---|---|---|---|
| 1 | 12 | 12 | 12 ps | 1467 ps |
| 2 | 15 | 15 | 1645 ps | 155 ps |
| 3 | 16 | 16 | 12 ps | 2255 ps |
| 4 | 19 | 19 | 2345 ps | 78 ps |
| 5 | 14 | 14 | 24 ps | 2866 ps |

Change times are taken where the first bit to move crosses half the supply.

Highest clock frequency with correct counts for N = 10 and 11, from the same bench with the ring replaced by pulse clocks through two inverters, in 1 GHz steps:

| Corner | N = 11 (divide by 2 and 3) | N = 10 (divide by 2 only) |
|---|---|---|
| tt | 12 GHz | 14 GHz or more |
| ss | 8 GHz | 9 GHz |
| ff | 16 GHz | 18 GHz |
| ss crossing | 10 GHz | 10 GHz |
| ff crossing | 12 GHz | 14 GHz or more |

The limit with N = 11 is the swallow path from pclk rising through the swallow flop to the second flop of the prescaler, which must settle within two clock periods. The prescaler itself toggles up to the divide-by-2 limit.

