# Ring band bank switch and floating plates

## What failed

The first bank had the NMOS switch between the stage output and the top plate of a grounded capacitor. At ff the bank moved the frequency by only 1.9x from code 0 to code 15, against 2.5x at ss, and band 15 did not reach down to 2.5 GHz with the first capacitor size. With a bit switched off, the operating point also failed (nan on every node) at ff and -40 C, and at tt when the band inputs came from inverters.

## Cause

The stage outputs swing from vbot (up to 0.37 V at ff) to vdd. A switch with its gate at vdd stops conducting once its source passes vdd minus its threshold, so the capacitor saw only a small part of the swing. The operating point failure came from the capacitor plate that an off switch leaves floating. At -40 C the leakage is too small to give that node a DC level.

## Fix

We moved the switch to the bottom plate (output, capacitor, switch to vss). The switch now has its source at vss and full gate drive in every state, and the capacitor sees the whole swing. Each bottom plate has a 10 MOhm resistor to vss. It gives the plate a DC level for the operating point and loads the node by about 1 uS at 5 GHz, which is negligible. A keeper to a supply was not an option, because it would hold the off capacitor at AC ground and leave it in circuit.

The frequency at code 0 changed by less than 0.1% when the resistors were added (scratch runs at tt and ff).
