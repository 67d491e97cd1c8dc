# Ring range at the temperature ends

## What failed

At ss and -40 C the ring reached only 4.66 GHz in band 0 with vctrl at the supply (divider bench), below the 4.75 GHz of range_high. The ring bench had not seen it, because it fed the ring from a resistor of about 10 uA in place of the bias block. With the bias block in a scratch run of the first ring, band 0 reached 4.43 GHz at ss and -40 C, and band 15 at 0.20 V stayed at 2.60 GHz at ff and 125 C and 2.53 GHz at ff, 0.665 V and 125 C, against the 2.5 GHz of range_low.

## Cause

The bias block's current is set by the slope of a weak-inversion beta multiplier over a resistor, so it is close to proportional to absolute temperature. It is 6.1 uA at ss and -40 C, 9.5 to 10.0 uA at the three corners and 15.5 uA at ff, 0.665 V and 125 C. The first ring drew a floor of four times that current plus a steered share of eight times it, so its frequency followed the bias current over temperature.

## Fix

The floor now comes from a 4-fin slvt device on the gate voltage of the ring's rvt diode. That voltage stays at 0.42 to 0.46 V at every corner and crossing, where the slvt device is near its zero-temperature-coefficient point, so the floor current no longer rises and falls with the bias current. Only the steered tail (two 40 uA rvt mirrors) still follows it. The stage PMOS grew from 6 to 8 fins so that the starved NMOS side sets more of the period, and the bank was made 1.36 times larger to reach below 2.5 GHz at ff.

The ring bench now includes the bias block. Rows `range_low_temp`, `range_high_temp` and `band_overlap_temp` rerun the ring bench at -40 C and 125 C at every corner. The results are in the ring's block note.
