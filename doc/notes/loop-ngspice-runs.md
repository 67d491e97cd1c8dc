# Loop bench: ngspice details met on the way

- A second `tran` in the same ngspice session after `alter` left the XSPICE oscillator output at zero for the whole run. We run every fit point as its own ngspice process.
- `wrdata` prints eight significant digits by default. At 400 ns two time points 1 fs apart printed as the same time and the waveform reader rejected the file. The decks set `numdgt=15`.
- A maximum step of 2 ps made the 500 ns settling run take 334 s. At 10 ps it took 101 s and the phase errors over the last 20 cycles moved by less than 1 ps. The settling run uses 10 ps.
- The transistor runs take every step at the maximum step, so their CPU time halves from 1 to 2 ps. Trapezoidal integration runs the ring slow by a fixed amount (the tt dry run of `base-loop` read 4.00472 GHz at 1 ps, 221 ppm less at 2 ps and 556 ppm less at 3 ps), which the trim on the dry runs takes out. The ten cycles of `base-loop`, rerun at 2 ps with the preset raised by the 0.19 mV that offsets those 221 ppm, moved by 0.2 to 0.45 ps in cycles 0 to 8 and by 1.6 and 2.2 ps in cycles 9 and 10, where the error is within 7 ps of zero and the detector's narrow pulses set it. The bench with its own trim at 2 ps (`loop-a1-tt`) read the ten cycles within 0.9 ps of the 1 ps run. The transistor runs use 2 ps.
- `rusage all` gives the transient CPU time as `Transient analysis time`, which the bench reads from each log.
