# Ring gain at the 4.0 GHz band

## What failed

The first ring's gain at the band that holds 4.0 GHz was 4.1, 6.8 and 10.6 GHz/V at ss, tt and ff (loop bench fit), against the 4 GHz/V that the filter was sized for. With the nominal pump and filter the loop crossed near 8, 13 and 19 MHz.

## Cause

The ring drew a floor of 40 uA and a control pair steered a further 80 uA, so the steered share was two thirds of the current and every band spanned 27 to 59% of its frequency over the window. The pair ran in weak inversion, where its steering sharpens at cold and softens when hot, and only 1.2 kOhm of degeneration set the slope. ff (cold) therefore had more than twice the gain of ss (hot).

## Fix

The floor is now a slvt device of about 60 uA that does not follow the bias current, and the pair steers two 40 uA tails through 1.8 kOhm of degeneration. The steered share is smaller, so the span of a band over the window fell to about 26% at tt. The spread over corners narrowed because the floor is stronger where the ring is faster. The ring bench printed the gain where the band that holds 4.0 GHz crosses it, nearest vmid, as `ring.kvco_ghz_v`, until its inner tuning points were dropped to save run time. The model bench measures the gain at five points in every band.

A smaller share would bring tt to 4 GHz/V but cut the span at ss, where the step from code 0 to code 1 is largest, below what band_overlap needs.
