# Loop bench: the whole loop on transistors at tt

The loop bench's rows come from its split: a 500 ns settling run with the transistor detector, pump, filter and bias and a behavioural ring and divider, and ten cycles with all eight blocks on transistors. `make loop-full` runs the whole 500 ns on transistors at tt from the same 100 ps step (`python3 benches/loop.py --full`), with its own characterisation and model comparison, and prints the same figures under the run name "whole run on transistors".

## First run

We ran the whole loop once at tt before the ring started from its balanced operating point (work-tree run `full-tt`, schematic, 1 ps step), which took 72 minutes of ngspice time. It read -34.2 dBc of sideband at 62.9 MHz against the -35 dBc of `lock_sideband`, and its response overshot the 100 ps step by 55% (94.1, 57.2, 17.0, -17.2, -36.2, -45.1, -50.2 and -52.1 ps over the first eight cycles) while the model undershot by 3 ps at most, so the model error over the first 100 ns was 52.9%. The ring then started from 0 V, and its band plates made it run fast and slow down over the first 100 ns (Loop bench: model against the transistor loop, section Ring start in the ten cycles), which the loop took for a phase error.

## Runs with the balanced ring start

| Figure | Whole run, ring before the creep fix (`loop-full-pre`) | Split at tt (`loop-a2-tt`) | Row |
|---|---|---|---|
| lock error (ps) | 4.77 | 1.57 | at most 80 |
| reference spur (dBc) | -57.5 | -92.3 | at most -35 |
| peak to peak over the last 20 cycles (ps) | 3.02 | 1.47 | at most 5 |
| largest sideband (dBc) | -36.3 at 62.6 MHz | -41.3 at 54.4 MHz | at most -35 |
| model error (%) | 9.71 over the first 100 ns | 15.5 (ten cycles), 4.33 (settling) | at most 20 |

Run `loop-full-pre` used the header and netlist of `loop-a2-tt` (schematic, commit 7be41f5, the ring before the fix of its frequency creep) and a 2 ps step. Its whole run took 2157 s of ngspice time and the bench 40.4 minutes. The phase error went 94.4, 81.4, 60.8, 39.7, 21.4, 6.7, -4.2 and -7.4 ps over the first eight cycles, against the model's 94.5, 76.4, 53.0, 30.9, 12.2, -2.3, -6.8 and -6.1 ps, so the transistor loop corrects a little more slowly than the model and no longer overshoots. Every row is met by the whole run.
