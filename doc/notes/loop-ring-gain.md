# Loop bench: ring gain at 4.0 GHz

The loop filter was sized for an oscillator gain of about 4 GHz/V at 4.0 GHz, with the phase margin held for a loop gain of 0.7 to 1.3 times nominal.

The first transistor ring put 4.0 GHz in band 4 at vctrl = 0.316 V with a gain of 10.5 GHz/V at tt (band 4 spanned 2.99 to 5.21 GHz over 0.20 to 0.45 V). In the ten-cycle transistor run the phase error went from 40 ps through 47 ps and -28 ps before it settled near 0 ps, which is the ringing of a loop with a crossover well above 8 MHz.

The ring now steers its current with a control pair, and the loop bench fit gives:

| Corner | Band | vctrl at 4.0 GHz | Gain |
|---|---|---|---|
| tt | 3 | 0.340 V | 6.8 GHz/V |
| ss | 1 | 0.303 V | 4.1 GHz/V |
| ff | 4 | 0.328 V | 10.6 GHz/V |

At tt the loop gain is still 1.7 times nominal and at ff 2.6 times, both outside the window of the margin budget. The settling run locks (10 ps over the last 20 cycles at tt), but the phase error undershoots to -38 ps after the 100 ps step and then wanders by about 15 ps peak to peak with a period of five to six reference cycles. The loop bench prints the fitted gain in its report at every corner, so a change of the ring's control pair or of R can be checked against it.
