# Loop bench: locking vctrl for the transistor runs

## What failed

The ten-cycle transistor run starts 40 ps off lock with vctrl preset to the value that holds 4.0 GHz. Two errors in that preset each gave an open-loop drift as large as the correction the run has to show, so a working loop could have shown the wrong sign.

- With vctrl taken by linear interpolation between ring fit points 62.5 mV apart, the behavioural loop ran 0.1% off 4.0 GHz, and the open-loop drift over ten reference cycles was 42 ps.
- With a good fit, the whole transistor loop still ran 0.1 to 0.2% off the fitted ring at the same vctrl. The dry runs projected -55 ps of drift over the ten cycles at tt and +74 ps at ss. At ss the phase error went from 40 ps up to 79 ps before the loop turned it.

## Cause

The ring's frequency is curved in vctrl, so a chord between two fit points misses the crossing by a few millivolts. The fit drives vctrl from a source, while in the loop vctrl sits behind the filter with the pump's output on it. Putting the filter and pump into the fit moved the ring by 0.06% at tt, which is part of the difference.

## Fix

- After the five-point sweep of the chosen band, the bench simulates the ring once more at the interpolated voltage and takes one secant step with the local gain. The extra point also goes into the behavioural ring's table. On the behavioural loop the drift over the ten cycles fell from 42 ps to 3 ps.
- The first dry run of the whole transistor loop measures the ring's frequency over its last two reference periods. The transistor runs are preset to vctrl less that frequency error over the fitted gain, and a second dry run (`dry_trim`) at that preset places the reference edges. The report gives both frequencies and the drift that remains.
