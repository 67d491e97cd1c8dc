# Loop and model benches: time in CI

## What failed

CI must finish within 60 minutes on 8 cores, faults included, and the loop bench took 33 minutes a corner and the model bench 18 to 27. Both ran every ngspice deck one after the other. The loop bench fitted the ring at 11 points (about 25 s each), then ran up to four 32 ns dry runs in a row at a 1 ps step (4.5 to 8.5 minutes each) before its ten transistor cycles. The model bench ran its 16 ring bands and its six detector and pump decks in a row, and the C2 fault reruns the whole model bench at every corner.

## Fix

- Independent ngspice runs of one bench go side by side, at most three at a time and one thread each. Every run takes a slot first, so nested jobs never hold more. A waiting run of the loop bench's chain (operating point, dry runs, ten cycles) goes ahead of the characterisation and the settling run, which fill the idle slots. The figures do not depend on the order, since every deck is the same whichever slot it gets.
- The model bench's ring table runs in three chains of bands. Each band's run time comes from the slowest point of the band three codes faster, not from the band just before it.
- The loop bench takes its band, preset, behavioural ring and divider from the model bench's characterisation, which it runs anyway for the model comparison (Loop bench: model compared on a committed parameter file). Its own 11-point ring fit is gone.
- The first three dry runs go side by side, 0.3% in frequency either side of the table's preset, and the trim interpolates between them. One secant step was enough at tt, against two to three in a row before.
- The transistor loop decks run at a 2 ps maximum step instead of 1 ps, which halves their CPU time (Loop bench: ngspice details met on the way).

The dry runs keep their 32 ns, because the ten cycles are trimmed on their last two reference cycles and the ring still creeps after its start. The start-up check, the schedule checks, the ten-cycle count and the correction beyond the projected drift are unchanged.

## Results

Wall time at tt, schematic, one bench at a time. The load of the machine differed: about 13 on 8 cores for the runs before, about 6 for the runs after.

| Run | Before (`base-loop`, `base-model`, main 99fb90a) | After (`loop-a2-tt`, `loop-model-tt`) |
|---|---|---|
| ring fit or ring table | 5.0 min, 11 points in a row | 2.5 min, 16 bands in three chains |
| operating point | 14 s | 9 s |
| dry runs | 498, 321 and 273 s in a row | 161, 174 and 176 s side by side, then 179 s |
| settling run | 135 s | 152 s, beside the dry runs |
| ten transistor cycles | 438 s | 243 s |
| detector and pump characterisation | 8.2 min in a row (model bench) | pump_near 156 s, the others beside it |
| loop bench | 33.0 min | 13.3 min |
| model bench characterisation | 16.0 min | 4.1 min |
| model bench without the jitter estimate | 16.3 min | 4.6 min |

At the other corners the loop bench took 11.0 minutes at ss (`loop-a2-ss`) and 16.7 minutes at ff (`loop-a2-ff`). At ff 4.6 minutes of that went into the 4 ms transient that finds the disabled pump's rest for the start, since Newton misses it there. That transient now runs at a reltol of 3e-4 (95 s against 275 s at ff, stack nodes within 0.12 mV of the end at 1e-4), and a run solves each rest once, so the characterisation of the pump no longer repeats it. The loop bench at ff then took 11.6 minutes (`loop-a3-ff`). Its ten cycles and model errors came out as in `loop-a2-ff` (11.20% and 3.67%), while the settling run read 1.88 ps of lock error, 0.88 ps peak to peak and -44.1 dBc of sideband against 2.85 ps, 2.15 ps and -40.6 dBc, so the settled loop's wander moves this much with a start that differs by 0.1 mV. The model bench without its jitter estimate took 4.9 minutes at ff (`loop-model-ff`, with the looser rest transient) and 6.2 minutes at ss with two ngspice runs at a time (`loop-model-ss`).

With the ring's plates held at vdd (merged at 4b9ac91) the loop bench took 11.5 minutes at tt (`make lock` of `make loop-full`), 13.8 minutes at ss (`loop-b1-ss`) and 17.0 minutes at ff (`loop-b2-ff`). The ss and ff runs had two ngspice runs at a time, since the whole run of `make loop-full` held the third, and at ff bands 7 and 12 of the ring table went through three failed option sets first (Model characterisation: no operating point at ff). `make loop-full` took 54 minutes in all, 11.5 for `make lock` and 42.7 for the whole run. The model bench at ff on that ring took 5.8 minutes for its characterisation and 6.1 minutes without the jitter estimate (`loop-model-b-ff`).

The figures of the ten cycles moved by at most 0.9 ps from the 1 ps run (34.5, 27.6, 16.5, 5.1, -4.4, -7.1, -5.3, -2.2, -1.6, -4.6 and -6.0 ps against 34.5, 27.6, 16.4, 5.1, -4.3, -7.1, -5.2, -2.1, -1.7, -5.3 and -6.9 ps), and the model agreement reads 15.5% with the parameters of the run against 18.0% with the committed file. The settling run read 1.47 ps peak to peak and -41.3 dBc of sideband against 4.06 ps and -35.9 dBc in `base-loop`. Its behavioural ring now runs on the five points of the model's table instead of the fit's six, and the limit cycle at tt has moved this much between runs before (1.57 ps and -41.4 dBc in the work-tree run `agree-tt`, see Loop bench: model against the transistor loop).
