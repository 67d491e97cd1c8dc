# Ring tuning runs at ss and -40 C

## What failed

At ss and -40 C the ring bench printed no figures. The tuning point of code 10 at vctrl 0.20 V was judged unsteady, so the deck's post script exited with status 1 and the range rows at that crossing had no value.

## Cause

The tuning runs started from the ring's balanced operating point, where the ring starts only on numerical noise. At ss and -40 C the low bands run at 1.0 to 1.4 GHz, so the growth from that point took 1.1 ns at code 10 and 1.5 ns at code 15 (vctrl 0.20 V). The first period after 1 ns was still growing, at 688 ps against a steady 724 ps, which is a spread of 5.3% against the 5% that the bench allows.

## Fix

Every tuning run now starts from latch state 1 with 1 mV between the sides, like the start cases, and the start-up aid takes the ring out of it within 0.35 ns. The steadiness check and its 5% were kept. At ss and -40 C every tuning point runs at its steady period from 0.93 ns at the latest (code 9 at 0.20 V), and the bench prints every figure at that crossing.
