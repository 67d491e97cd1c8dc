# Loop bench: the whole loop on transistors at tt

The loop bench's rows come from its split: a 500 ns settling run with the transistor detector, pump, filter and bias and a behavioural ring and divider, and ten cycles with all eight blocks on transistors. `make loop-full` runs the whole 500 ns on transistors at tt from the same 100 ps step (`python3 benches/loop.py --full`), with its own characterisation and model comparison, and prints the same figures under the run name "whole run on transistors".

## First run

We ran the whole loop once at tt before the ring started from its balanced operating point (work-tree run `full-tt`, schematic, 1 ps step), which took 72 minutes of ngspice time. It read -34.2 dBc of sideband at 62.9 MHz against the -35 dBc of `lock_sideband`, and its response overshot the 100 ps step by 55% (94.1, 57.2, 17.0, -17.2, -36.2, -45.1, -50.2 and -52.1 ps over the first eight cycles) while the model undershot by 3 ps at most, so the model error over the first 100 ns was 52.9%. The ring then started from 0 V, and its band plates made it run fast and slow down over the first 100 ns (Loop bench: model against the transistor loop, section Ring start in the ten cycles), which the loop took for a phase error.

## Runs with the balanced ring start

| Figure | Whole run (`make loop-full`, ring with plates at vdd) | Whole run, ring before that fix (`loop-full-pre`) | Split at tt (`make lock`, same commit) | Row |
|---|---|---|---|---|
| lock error (ps) | 4.67 | 4.77 | 1.60 | at most 80 |
| reference spur (dBc) | -59.4 | -57.5 | -94.2 | at most -35 |
| peak to peak over the last 20 cycles (ps) | 3.28 | 3.02 | 2.00 | at most 5 |
| largest sideband (dBc) | -43.0 at 65.6 MHz | -36.3 at 62.6 MHz | -38.4 at 45.8 MHz | at most -35 |
| model error (%) | 13.0 over the first 100 ns | 9.71 over the first 100 ns | 22.0 (ten cycles), 2.86 (settling) | at most 20 |

`make loop-full` ran on commit 1c8b459 (schematic, the ring's fix merged, 2 ps step) at tt. Its `make lock` took 11.5 minutes and the whole run's bench 42.7 minutes, of which the 500 ns transient took 2245 s of ngspice time (72 minutes at 1 ps in `full-tt`). The phase error went 95.4, 81.4, 60.8, 40.3, 22.9, 9.2, -0.8 and -6.6 ps over the first eight cycles, against the model's 95.6, 76.4, 52.4, 29.9, 11.2, -3.2, -7.5 and -6.4 ps, so the transistor loop corrects a little more slowly than the model and no longer overshoots. Every row is met by the whole run. Run `loop-full-pre` used the header and netlist of `loop-a2-tt` (commit 7be41f5, the ring before its creep fix) and its first eight phase errors lie within 3.4 ps of these.

## Run on the doubled ring and the 4.3 kOhm, 26 pF filter

`make loop-full` ran again at tt on commit 51a2922 (work-tree run `g1/src-full`, schematic, 2 ps step), after the ring's creep fix, the doubled ring core, the pump tail over 16 cycles and the new filter. Its `make lock` took 19 minutes and the whole run's bench 52.5 minutes, of which the 500 ns transient took 2756 s of ngspice time, with other runs sharing the machine.

| Figure | Whole run | Split at tt (`make lock`, same commit) | Row |
|---|---|---|---|
| lock error (ps) | 3.53 | 1.56 | at most 80 |
| reference spur (dBc) | -63.9 | -100.8 | at most -35 |
| peak to peak over the last 20 cycles (ps) | 1.89 | 1.12 | at most 5 |
| largest sideband (dBc) | -41.0 at 82.7 MHz | -44.2 at 27.9 MHz | at most -35 |
| model error (%) | 11.2 over the first 100 ns | 15.1 (ten cycles), 5.32 (settling) | at most 20 |

The phase error went 95.3, 75.6, 51.8, 29.8, 11.4, -3.1, -11.2 and -12.6 ps over the first eight cycles, against the model's 95.4, 78.1, 57.2, 37.7, 21.1, 7.6, -3.1 and -5.1 ps. The transistor loop now corrects a little faster than the model, and both rest about 3 to 5 ps behind the reference. Every row is met by the whole run at tt. The whole loop has not been run on transistors at ss or ff.

## Run on commit 5a60e28

`make loop-full` ran at tt on commit 5a60e28 (schematic, 2 ps step, ring bank with the trimmed
capacitors), niced beside `make wires`. Its `make lock` step ran the loop bench and then stopped at
the lock plot, because matplotlib had not been installed on the machine yet (`.ci/run` installs it).
After it was installed the plot was made from the same run, and the whole run was started by hand
with the recipe's own command on that run's header and cells. The bench took 58.6 minutes of wall
time and 4215 s of user CPU time, of which the 500 ns transient took 3102 s.

| Figure | Whole run | Split at tt (`make lock`, same commit) | Row |
|---|---|---|---|
| lock error (ps) | 3.53 | 1.55 | at most 80 |
| reference spur (dBc) | -65.4 | -93.8 | at most -35 |
| peak to peak over the last 20 cycles (ps) | 1.93 | 1.81 | at most 5 |
| largest sideband (dBc) | -37.8 at 83.3 MHz | -38.8 at 50.0 MHz | at most -35 |
| model error (%) | 4.21 over the first 100 ns | 16.7 (ten cycles), 5.62 (settling) | at most 20 |

Every row is met by the whole run at tt. The largest sideband is 2.8 dB inside its limit, the
closest margin of the run. The whole loop has not been run on transistors at ss or ff.
