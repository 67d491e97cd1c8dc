# Ring tuning spread over corners

## What failed

The first ring was starved by two NMOS sinks on the stages' common source node (vbot). One was a 6x mirror of ibias and the other an slvt device with its gate on vctrl. It covered the range at every corner, but the band span over the 0.20 to 0.45 V window moved from 35% at ss to 60% at tt and 95% at ff. That put Kvco at 8 GHz/V at the 4.0 GHz band (tt), twice the loop's assumption.

## Cause

The window lies around the slvt threshold, so the sink's current at 0.45 V against 0.20 V changes by a factor of 13 at ss (hot) and 50 at ff (cold). The fixed part stays at about the same current at every corner, so the share that vctrl controls followed the device corner.

## Fix

We replaced the single device with a differential pair that compares vctrl with a 0.325 V divider reference and steers a tail mirrored from ibias (80 uA). The reference side is returned into vbot through a PMOS mirror, and the floor mirror carries the whole tail in addition, so the ring draws a 40 uA floor plus the vctrl side of the tail. The controlled share is now set by mirror ratios and no longer by the corner.

The plain pair, in weak inversion, steered the tail over about 100 mV. The curve was an S with 11.6 GHz/V at vmid for the 4.0 GHz band at tt. A 1.2 kOhm degeneration resistor between the two halves of the tail brought that to 7.0 GHz/V. A larger resistor (3 kOhm) made the curve almost linear but cut the span at ss to 18%, below the 25% that the overlap needs, so we kept 1.2 kOhm.

Band spans are now 26 to 28% at ss, 39 to 43% at tt and 54 to 59% at ff (schematic, bench `ring`). The remaining spread comes from the ring itself. At ss hot the stages are close to their unstarved speed, so extra current buys less frequency.
