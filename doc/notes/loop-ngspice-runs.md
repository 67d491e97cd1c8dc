# Loop bench: ngspice details met on the way

- A second `tran` in the same ngspice session after `alter` left the XSPICE oscillator output at zero for the whole run. We run every fit point as its own ngspice process.
- `wrdata` prints eight significant digits by default. At 400 ns two time points 1 fs apart printed as the same time and the waveform reader rejected the file. The decks set `numdgt=15`.
- A maximum step of 2 ps made the 500 ns settling run take 334 s. At 10 ps it took 101 s and the phase errors over the last 20 cycles moved by less than 1 ps. The settling run uses 10 ps. The transistor runs keep 1 ps.
- `rusage all` gives the transient CPU time as `Transient analysis time`, which the bench reads from each log.
