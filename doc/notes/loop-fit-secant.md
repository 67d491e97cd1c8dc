# Loop bench: locking vctrl from the ring fit

## What failed

The ten-cycle transistor run starts 40 ps off lock with vctrl preset to the value that the ring fit gives for 4.0 GHz. With vctrl taken by linear interpolation between fit points 62.5 mV apart, the ring ran 0.1% away from 4.0 GHz in the behavioural loop, and the open-loop drift over ten reference cycles was 42 ps. That is as large as the correction the run has to show, so a working loop could have shown the wrong sign.

## Cause

The ring's frequency is curved in vctrl, and a chord between two fit points misses the crossing by a few millivolts.

## Fix

After the five-point sweep of the chosen band the bench simulates the ring once more at the interpolated voltage and takes one secant step with the local gain. The extra point also goes into the behavioural ring's table, so the settling run sees the same crossing. On the behavioural loop the open-loop drift over the ten cycles fell from 42 ps to 3 ps. The dry run logs the drift of the transistor loop at every run.
