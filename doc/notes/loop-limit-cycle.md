# Loop bench: limit cycle in lock

In lock the settling run does not rest at a fixed phase error. It hunts by several picoseconds with a period of four to six reference cycles, well inside the 80 ps of the lock rows. Two figures show it, held by the project rows `lock_wander` (at most 5 ps) and `lock_sideband` (at most -35 dBc).

- `lock_pp_ps` is the peak-to-peak phase error over the last 20 reference cycles.
- `sideband_dbc` is the largest sideband of the output phase from 200 ns to the end of the run. Each output edge is compared with the least-squares ideal clock through the edges, the phase deviations are windowed by Hann and taken on a frequency grid a sixteenth of a bin apart, and the peak deviation beta gives 20 log10(beta/2) dBc as narrowband FM. `sideband_mhz` gives its frequency.

The 300 ns window resolves sidebands from 6.7 MHz, not from 1 MHz. In the settling run the behavioural ring's output is an event node that wrdata cannot write, so the edges are those of pclk with their phase doubled. The whole transistor run (`--full`) uses the ring's clkp.

| Corner | lock_pp_ps | sideband_dbc | at | Run |
|---|---|---|---|---|
| ss | 1.54 | -39.7 | 62.4 MHz | loop/ss3, settling run |
| tt | 8.91 | -27.9 | 42.2 MHz | loop/tt1, settling run |
| tt | 9.09 | -30.1 | 43.1 MHz | loop/tt2, settling run |
| ff | 0.61 | -37.7 | 40.8 MHz | loop/ff2, settling run |

Both rows are missed at tt and met at ff. The runs loop/tt2 and loop/ff2 started the ring without a kick (see the note on starting the transistor runs), which moved the tt preset by 0.2 mV and the tt figures by 0.2 ps and 2.2 dB.

## A real hunt, not the measurement

We checked the tt figures against the window, the detrend, the edge-to-phase conversion and the time step of the settling run (run loop/tt1):

| Check | lock_pp_ps | sideband_dbc |
|---|---|---|
| bench figures (pclk edges, least-squares detrend, 10 ps maximum step) | 8.91 | -27.9 at 42.2 MHz |
| phase error over the last 40 and 60 cycles | 8.91 and 8.91 | |
| feedback edges in place of pclk, phase times 16 | | -27.6 at 42.2 MHz |
| phase errors at the reference edges, no detrend | | -27.3 at 42.2 MHz |
| same deck rerun with a 2 ps maximum step | 8.49 | -26.3 at 50.0 MHz |

Every route gives the same hunt within 1.6 dB and 0.4 ps. With the 2 ps step the pattern repeats exactly every five reference cycles, with phase errors of 0.1, 2.0, -3.4, -6.3 and -4.0 ps. A sine of 8.5 ps peak to peak would read -25.5 dBc, so the sideband agrees with the phase error as well.

## Cause

The hunt comes from the fixed charge that every firing of the detector and pump delivers on top of its width (see the note on the fixed charge per pump pulse). We took the net charge into the filter over each reference cycle as C1 times the change of vc1 plus C2 times the change of vctrl, and give it as time at 40 uA, so a linear pump would deliver about the phase error itself. In the 2 ps run:

| Cycles (of 59) | Phase error | Charge |
|---|---|---|
| 12 up firings | 1.7 to 2.1 ps | 40 to 47 ps |
| 23 down firings | -6.5 to -3.6 ps | -24 to -20 ps |
| 24 without a firing | -3.7 to 0.2 ps | within 5 ps |

An up firing at 2 ps of error delivers about 43 ps of charge. About 1.6 fC beyond the linear charge lands on C2 (0.78 pF) as a 2 mV step on vctrl, which decays through R in about 3.9 ns. At the fitted gain of 4.67 GHz/V this moves the next feedback edge by about 9 ps, which is the size of the hunt. The loop cannot make a correction smaller than one such firing, so it overshoots to the down side, where two smaller firings bring it back, and the cycle repeats.

The bench measures this correctly. The fix lies in the pump (the variant with two stacked devices in the note on the fixed charge per pump pulse), and the rows stay missed until then. The whole transistor run, which would show the hunt without the behavioural ring and dividers, has not been run with these figures.
