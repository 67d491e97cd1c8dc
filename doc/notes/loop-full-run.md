# Loop bench: the whole loop on transistors at tt

## What failed

The loop bench's rows come from its split: a 500 ns settling run with the transistor detector, pump, filter and bias and a behavioural ring and divider, and ten cycles with all eight blocks on transistors. We ran the whole 500 ns on transistors once at tt (`make loop-full`, work-tree run `full-tt`, schematic, widened ring, held start), which took 72 minutes of ngspice time. From the 100 ps step it measured:

| Figure | Whole run on transistors | Split settling run (`held-tt`) | Row |
|---|---|---|---|
| lock error (ps) | 4.68 | 3.24 | at most 80 |
| reference spur (dBc) | -61.3 | -73.2 | at most -35 |
| peak to peak over the last 20 cycles (ps) | 3.14 | 4.79 | at most 5 |
| largest sideband (dBc) | -34.2 at 62.9 MHz | -36.7 at 50.4 MHz | at most -35 |
| model error over the first 100 ns | 52.9% | 7.1% | at most 20% |

The whole run misses the sideband row by 0.8 dB. Its response to the step also overshoots far more than the model's. The phase error went 94.1, 57.2, 17.0, -17.2, -36.2, -45.1, -50.2 and -52.1 ps over the first eight cycles and came back through zero only at cycle 15, while the model undershoots by 3 ps at most. A 55% overshoot is what a loop with about 35° of phase margin gives, against the 61° that the model bench computes at tt.

## Cause

Not found yet. The settling run shares the detector, pump, filter and bias with the whole run and agrees with the model within 7%, so the extra gain or delay lies in the transistor ring or the divider. The ten-cycle runs at every corner show the same faster first correction (see Loop bench: held start instead of uic). Candidates are the ring's response to fast steps of vctrl through its control pair and `Cdec`, which the static gain of the ring fit does not hold, and a delay in the divider that the fit's delays miss.

## Status

The CI rows stay on the split, and the whole run is recorded here with its miss. `model_agreement` and this run stay pending until the ring's dynamic response is measured and modelled.
