# Ring bench without the shunt on nbf

## What was wrong

The ring bench ran with `.option rshunt=1e9`, which puts 1 GOhm from every node to ground. Without it the operating point with the bias block failed at ff, and with 10 GOhm it failed at ss and ff at -40 C. The shunt stayed in every transient and read the ring slow. Scratch runs with 10 GOhm (`c-ring-tt`, `c-ring-ss` and `c-ring-ff125-1e10`, schematic) read fmin 1.563, 1.146 and 2.452 GHz at tt, ss and ff at 125 C, against 1.519, 1.126 and 2.413 GHz with 1 GOhm. The bench could not be run at 10 GOhm everywhere, and even 10 GOhm leaves a tenth of the error.

## Cause

ngspice adds the shunt to the diagonal of every node, internal device nodes included. Three of those sit on nbf, the mirror gate node behind the 4 MOhm filter resistor: nbf itself and one internal node of each bypass switch. Together they draw about 1.3 nA through the resistor, which holds nbf 4 to 6 mV below its unloaded level. The tails, the floor and the sink all hang on nbf, so the whole ring runs slow. The other nodes that set the frequency carry microamps and do not notice 1 GOhm. The filter's time constant is several microseconds, so nbf cannot recover within a run of 60 ns. The error is set by the operating point the run starts from.

## Fix

Each case now solves its operating point twice.

- The first solve is a 1 ps run with the deck's 1 GOhm shunt and nothing else, which converges as the bench always did.
- The control section copies every node that no source drives (119 of them) into parameters `guess_*`, sets `guided = 1` and resets the circuit. Under `.if (guided == 1)` those parameters become `.nodeset` values.
- The run then starts with `option rshunt=1e13` (10 TOhm), and Newton begins at the shunted point and lets the nodes go from there. This removes the load on nbf from the operating point and from the run.

Some details had to be found by trial.

- A transient after a shunted `op` does not start from that solution. ngspice clears the node voltages before every operating point, so with the shunt raised for the run the tuning cases at ff and -40 C failed as from a cold start.
- The first solve must run without nodesets. Nodesets left over from the other latch state made latch state 2 fail at ff and -40 C, and nodesets all at zero made it fail at ss and -40 C. The `.if` switches them off for that solve.
- Even from the shunted point, the second solve failed at tt with 100 GOhm or more on every node. The off detector stacks (`stack1a` to `stack2c`) and the aid taps (`aid1x`, `aid2x`) sit on leakage alone. The bench now gives those eight nodes their own 1 GOhm resistors, which load nothing that sets the frequency. With them the second solve converges at 10 TOhm at every corner. At 100 GOhm on every node without them it converged at ff and -40 C but not at tt.
- The balanced drift cases still need source stepping in the first solve at ff and -40 C, as before. The second solve converges directly from the balanced point and stays balanced.

The bench writes nbf from both solves of every run to `ring_nbf.csv`. The post script fails the bench if any powered run starts less than 1 mV above its shunted solve, since that run would still carry the shunt. The ramp runs start from a dead supply and are left out. It prints the smallest rise as a note, 4 to 6 mV in the runs below. A run that does not converge prints an ngspice error and fails the bench as before.

## Results

All figures are from the schematic. The 1 GOhm figures are from the ring bench as it was (runs `ring-d2-tt`, `ring-d2-ss`, `ring-d2-ff`, `ring-d2-ff125`, `ring-d2-sscold`). The new figures are from runs `rs-ring-tt`, `rs-ring-ss`, `rs-ring-ff`, `rs-ring-ff125` and `rs-ring-sscold`.

| Corner | Runs (1 GOhm, now) | fmin GHz | fmax GHz | Overlap % | Drift % | Start ns |
|---|---|---|---|---|---|---|
| tt, 25 C | `ring-d2-tt`, `rs-ring-tt` | 1.519, 1.568 | 6.300, 6.444 | 14.40, 13.39 | 0.0011, 0.0009 | 1.493, 1.493 |
| ss, 125 C | `ring-d2-ss`, `rs-ring-ss` | 1.126, 1.148 | 5.192, 5.252 | 3.67, 2.98 | 0.0012, 0.0011 | 2.829, 2.829 |
| ff, -40 C | `ring-d2-ff`, `rs-ring-ff` | 2.149, 2.211 | 7.480, 7.662 | 21.96, 21.48 | 0.0009, 0.0071 | 0.665, 0.665 |
| ff, 125 C | `ring-d2-ff125`, `rs-ring-ff125` | 2.413, 2.457 | 7.506, 7.586 | 11.75, 11.05 | 0.0006, 0.0013 | 0.637, 0.637 |
| ss, -40 C | `ring-d2-sscold`, `rs-ring-sscold` | 1.025, 1.075 | 5.155, 5.357 | 9.72, 8.97 | 0.0017, 0.0014 | 2.895, 2.895 |

The ring now reads 1.8 to 4.8% faster at the bottom of its range and 1.1 to 3.9% faster at the top, a little more than the 10 GOhm scratch runs showed. The largest shift is at ss and -40 C, where nbf rises most (6.2 mV). The runs `rs-ring-tt`, `rs-ring-ss` and `rs-ring-ff` also ran the other temperature ends of their corners, and their figures at ff and 125 C and at ss and -40 C match the dedicated runs exactly.

Two rows move against their limits.

- `band_overlap` at ss now reads 2.98% between codes 0 and 1, against at least 3%, where the loaded bench read 3.67%. The row `band_overlap_temp`, which is judged at the same point, misses with it. The shunt had been hiding this, and the fix belongs in the band bank, not in the bench.
- `range_low_temp` at ff and 125 C reads 2.457 GHz against at most 2.5 GHz, 1.7% inside, where the loaded bench showed 3.5%.

The drift of code 0 at ff and -40 C rose from +0.0009% to +0.0071%, inside the 0.02% of `ring_drift`. The other codes and corners stayed within 0.0015%. In a scratch rerun of that case (`rs-scratch/drift_new`, schematic) nbf, vbot, the tails and the bias nodes held their mean level from 5 to 60 ns within 0.02 mV, and with a 3 ps step the same case read -0.0001%. The change is therefore step scatter in the fastest band at 5 ps, not a drift of the circuit, and we kept the step.

## Time

The second solve, the copy of the guesses and the extra reset add about 27 s to a run of 41 cases, 9%. On an idle machine the same deck at tt took 339 s against 312 s for the bench as it was, both run by hand one after the other (scratch folders `rs-scratch/full_new` and `rs-scratch/full_old`). Through signoff on a shared machine the runs took 779 s for the three temperatures at tt, 783 s at ss, 980 s at ff, 293 s at ff and 125 C and 332 s at ss and -40 C, against 222 to 275 s a temperature for the `ring-d2` runs under a different load.
