# Loop bench: start-up check at ss

## What failed

Once the supply was set in the uic starts, the loop bench stopped at ss in its dry run with "loop still settling at 26.4 ns of the dry run". Pairing of the reference waits until vctrl - vc1 has settled, and that check compared every sample of vctrl - vc1 with the last sample of the 32 ns dry run, allowing 0.5 mV.

## Cause

The dividers put a ripple at the feedback rate on vctrl - vc1, about 0.3 mV peak to peak at ss. The last sample falls on an arbitrary point of that ripple, so samples near the opposite peak read as unsettled however settled the mean is. Over each feedback period of the ss dry run the mean was:

| Period from (ns) | 0.32 | 4.33 | 8.35 | 12.36 | 16.37 | 20.39 | 24.40 |
|---|---|---|---|---|---|---|---|
| Mean of vctrl - vc1 (mV) | -4.48 | -2.86 | -1.79 | -1.21 | -0.90 | -0.70 | -0.57 |

The start-up kick had decayed to within 0.5 mV of the last period by 16.4 ns. The instantaneous samples still swung between -0.81 and -0.20 mV in the last 8 ns.

## Fix

The check now takes the mean of vctrl - vc1 over each feedback period of the dry run and compares it with the mean of the last whole period, still with 0.5 mV. Pairing starts at the end of the last period outside that band, and not before the pump bias is within 1% of its final value. The bench tests cover a steady offset under 0.8 mV peak to peak of ripple (settled at once), a decaying 5 mV kick (settled at the period the arithmetic gives), a kick still moving at the end (stops the run) and a late pump bias.

## Result

With the check replaced, the ss run (`signoff sim signoff/pll.toml loop --corner ss`, schematic, run folder loop/ss3) paired from 16.4 ns of its dry runs and gave lock_error_ps = 3.21 ps and spur_dbc = -64.3 dBc. In its ten transistor cycles every feedback period held 16 ring periods, and the error went from 31.8 ps to 2.0 ps, 27.0 ps beyond the -2.8 ps of open-loop drift projected from the dry run.

## What remains

At the end of the first ss dry run the feedback period still moved by 1 to 1.5 ps a period (4011.8, 4012.3, 4013.4 and 4014.8 ps). The ring's switched-off band capacitors float on a 10 MOhm leak, so their plates settle over tens of nanoseconds after the uic start. The ten-cycle check projects the open-loop drift from the last two periods of the dry run, so a drift that keeps changing is not fully removed from the correction it judges.
