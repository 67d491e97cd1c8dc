# Loop bench: model against the transistor loop

The loop bench compares the real-number model with the transistors on the same phase step, in two places:

- the ten transistor cycles from 40 ps off lock (`step`, eleven phase errors from the first paired edge);
- the first 100 ns of the settling run from a 100 ps step (`settle`, 26 phase errors).

For each run the model testbench `tb_step` runs in Icarus from lock with the committed parameter file of the bench's corner (`model/params/CORNER.txt`). It is stepped by the first phase error that the transistor run measured, not by the nominal offset, so a misplaced reference edge does not count as disagreement. The largest cycle-by-cycle difference in percent of the step is printed for each run (`model_error_step_pct`, `model_error_settle_pct`), and the larger of the two is `model_error_pct`. The whole transistor run (`--full`) is compared over its first 100 ns in the same way. The run folder holds both responses cycle by cycle in `model_agreement.txt`. A missing or unreadable parameter file, or a failed model run, leaves the figure unprinted and fails the bench.

## What failed

The tt runs with the comparison missed the specification's 20% by far. Run loop/tt1 used the committed tt parameter file, and run loop/tt2 a tt parameter file regenerated since, whose band 3 holds 4.0 GHz at 0.3446 V with 4.51 GHz/V.

| Run folder | Run | Step | Difference | Worst cycle (transistor against model) |
|---|---|---|---|---|
| loop/tt1 | step | 31.4 ps | 88.9% | 2 (16.0 ps against -11.9 ps) |
| loop/tt1 | settle | 100.0 ps | 68.5% | 3 (43.8 ps against -24.7 ps) |
| loop/tt2 | step | 31.4 ps | 56.4% | 2 (15.8 ps against -1.8 ps) |
| loop/tt2 | settle | 100.0 ps | 41.3% | 2 (78.4 ps against 37.1 ps) |
| loop/ff2 | step | 40.0 ps | 97.7% | 5 (-17.8 ps against 21.3 ps) |
| loop/ff2 | settle | 100.0 ps | 38.6% | 1 (107.4 ps against 68.8 ps) |

In every tt run the transistor loop corrects a cycle later than the model, and it then undershoots further (-16.3 ps against -9.1 ps in the step run of loop/tt2). At ff the model (parameter file `model/params/ff.txt`, band 6 at 0.3393 V) starts 3.5 ps above the step from its own static error and then falls by only 2 to 6 ps a cycle for nine cycles, while the transistor loop crosses zero at the fourth cycle. That slow model response at ff is not explained here.

## Cause

We found two causes. Neither is in the comparison itself.

- The committed tt parameter file puts 4.0 GHz in band 3 at 0.343 V with a gain of 6.62 GHz/V. The loop bench fit of the same band gives 0.3335 V and 4.67 GHz/V, so the model loop has 1.4 times the loop gain. At 0.325 V the model table gives 3.874 GHz and the fit 3.958 GHz. The model's ring deck times two periods within the first 2 ns after a kick from the balanced operating point, with capacitors standing in for the prescaler. The loop bench fit times the ring from 1.5 to 4 ns after a start from zero, with the prescaler and gate on transistors.
- In both transistor runs the first up pulse delivers almost no charge. In the first paired cycle of `step` (31.4 ps error) vctrl - vc1 stays below 0.2 mV, and in the next cycle it reaches 3 mV. The settling run shows the same (0.1 mV, then 7 mV). This is the pump's first pulse after a long idle time, described in the note on the pump start in the loop bench transistor runs (section "First pulse after a long idle time"). The transistor response therefore lags by one reference cycle. The model's detector and pump take their charge from a table of phase error and have no memory of the idle time.

With the fitted ring written into a scratch copy of the committed tt parameter file, the model gave 45.3% (`step`) and 41.7% (`settle`) against loop/tt1. Comparing that model with the transistor response one cycle later gave 27.3% and 14.3%. The regenerated parameter file gives 21.2% and 14.8% on the same shifted comparison against loop/tt1, so the first-pulse lag is the larger part of what remains, and the deeper undershoot of the transistor loop the rest.

## Fix

The bench is left as it is, since both causes lie outside it and the row must not be judged on a shifted or corrected response.

- The model's ring characterisation must time the ring where the loop runs it, so that its gain at 4.0 GHz agrees with the loop bench fit. The regenerated tt file (4.51 GHz/V against 4.67 GHz/V) comes close.
- Either the model's detector and pump must carry the charge deficit of the first pulse after idle, or the pump must deliver its full charge from the first pulse (its source node starts at 0.16 V at the operating point against about 0.45 V between later pulses).

Until then the row `model_agreement` is missed at tt and ff. ss has not been run with the comparison.
