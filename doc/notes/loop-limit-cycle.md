# Loop bench: limit-cycle figures

The settling run at tt hunted by about 16 ps peak to peak with a period of about 4.5 reference cycles, and the phase error over the last 20 cycles stayed well inside the 80 ps of the lock rows. Two figures now show it, held by the project rows `lock_wander` (at most 5 ps) and `lock_sideband` (at most -35 dBc).

- `lock_pp_ps` is the peak-to-peak phase error over the last 20 reference cycles.
- `sideband_dbc` is the largest sideband of the output phase from 200 ns to the end of the run. Each output edge is compared with the least-squares ideal clock through the edges, the phase deviations are windowed by Hann and taken on a frequency grid a sixteenth of a bin apart, and the peak deviation beta gives 20 log10(beta/2) dBc as narrowband FM. `sideband_mhz` gives its frequency.

The 300 ns window resolves sidebands from 6.7 MHz, not from 1 MHz. In the settling run the behavioural ring's output is an event node that wrdata cannot write, so the edges are those of pclk with their phase doubled. The whole transistor run (`--full`) uses the ring's clkp.

| Corner | lock_pp_ps | sideband_dbc | at | Run |
|---|---|---|---|---|
| ss | 1.54 | -39.7 | 62.4 MHz | loop/ss3, settling run |
| tt | 8.91 | -27.9 | 42.2 MHz | loop/tt3, settling run |

At tt both rows are missed: the hunt is 8.9 ps peak to peak and its sideband near 42 MHz is -27.9 dBc. ff has not been run with these figures.
