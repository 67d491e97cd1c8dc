# Ring output buffer and the starved swing

## What failed

With a plain rvt inverter pair as output buffer, clkp never crossed vdd/2 at ff with vctrl at 0.20 V. The bench's measure failed there while the ring itself oscillated.

## Cause

The stages run between vdd and vbot, and vbot rises to about 0.37 V at ff with the least current. The stage output then swings from 0.37 V to 0.735 V, which hardly crosses the threshold of a balanced inverter.

## Fix

The first buffer inverters are skewed high (4-fin slvt PMOS, 2-fin rvt NMOS), so they switch near the middle of the reduced swing. A small cross-coupled pair between the two first-stage outputs keeps them complementary, and a second inverter of 4 fins each drives clkp and clkn rail to rail. The bench now measures every band at both window ends at tt, ss and ff, and at the two crossings.
