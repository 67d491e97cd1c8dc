# Loop bench: run chosen by CPU time

## What failed

The loop bench chose between the whole 500 ns run on transistors and the split (settling run and ten transistor cycles) by the CPU time of its dry run, projected to 500 ns against 30 minutes. A dry run of 86.0 s gave the whole run and one of 86.8 s the split, and both printed their figures under the same names. The load of the machine could therefore decide which run judged the rows. The whole run at tt reads -34.2 dBc of sideband against the -35 dBc of `lock_sideband`, where the split reads -35.9 dBc.

## Fix

The choice is fixed. The bench always runs the split, which is what CI judges, and `make loop-full` (`python3 benches/loop.py --full`) runs the whole 500 ns on transistors alone, with its own characterisation and model comparison. The CPU figures `cpu_s_per_ns` and `full_run_min` are gone.

Every figure names its run:

- in the bench's log, on the line after it (`lock_error_ps from the settling run`);
- in the run column of `loop_report.txt`, which also describes each run;
- in `model_agreement.txt`, for each comparison.

The runs are the settling run, the ten transistor cycles and the whole run on transistors. The whole run's figures against the same rows are in Loop bench: the whole loop on transistors at tt.
