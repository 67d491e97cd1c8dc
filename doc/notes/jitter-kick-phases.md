# Jitter estimate: kicks bunched in the cycle

## Failure

The model bench at tt stopped its jitter estimate with "kicks leave 77 degrees of the cycle unsampled" (run `jitter/base`). The 30 kicks fell in three clusters around 40 to 80, 160 to 200 and 270 to 320 degrees of the first stage node's cycle, and nothing was sampled between 83 and 158 degrees, where the sensitivity swings from -0.2e14 to -2.3e14 rad/C.

## Cause

The kick times were laid out in periods of the 4.0 GHz carrier. The ring runs at the band and vctrl that the model fit gives for 4.0 GHz, which on the ring alone was 4.026 GHz. The 0.6% difference adds about 0.05 cycles a kick over eight periods, which together with the golden-ratio offsets bunched the phases.

## Fix

The estimate first runs the ring free for eight carrier periods after the warm-up from the same start, and lays out the kicks in periods of the measured frequency. The run with current drawn from the starving node has the same start and length, so its frequency is compared over exactly the same window. We also raised the number of kicks from 30 to 40. At tt the widest gap is now 32 degrees against the 60 degrees allowed (run `jitter/tt1`).
