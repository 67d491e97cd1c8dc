# Pump start in the loop bench transistor runs

## What failed

In the ten-cycle transistor run of the loop bench at tt (`step`), `pump_en` rose at 9.7 ns with `lock` high, and the detector gave up pulses of about 60 ps from 11.7 ns on. The pulses at 11.7, 15.7, 19.7 and 23.7 ns moved `vctrl` by less than 0.012 mV each. The next ones moved it by 0.13, 0.75 and 1.31 mV, where a 60 ps pulse should give about 3 mV.

## Cause

The cause is the start of the run, not the pump. The transistor runs start with `uic` from the operating point of the detector, pump, filter, ring and bias, and the supply node `vdd` carries no `.ic`. With `uic`, ngspice takes the starting voltage of every capacitor from the `.ic` values and uses 0 V for any node without one, so `vdd` counts as 0 V there. The 0.5 pF capacitor `Cbp` from the PMOS gate `vbp` to `vdd` therefore starts with 0.264 V across it instead of -0.436 V. When the supply source sets `vdd` to 0.7 V, `vbp` goes to 0.96 V and cuts off the up stack. It then falls at about 19 mV/ns, driven by the 10 µA copy in the PMOS gate leg, and the up branch conducts again only once `vbp` is below about 0.45 V, some 25 ns after the start. The down branch is not affected, since its gate capacitor `Cbn` goes to `vss`.

We reproduced this with a scratch transient at tt on the schematic. It contains the pump, filter and bias, with `up`, `upb`, `ref` and `pclk` (2 GHz) from pulse sources through 200 Ω and two inverters, 50 ps up pulses once every 4 ns, and `dn` held low. `pump_en` and `lock` were high from the start. The operating point was solved first, and the transient started from it with `uic`, once without and once with `.ic v(vdd)=0.7`. In both runs `kill` fell below 2 mV within 1 ns and stayed there, so the guard and the enable path play no part.

| Up pulse at | vctrl step, no vdd in .ic | vctrl step, vdd in .ic |
|---|---|---|
| 2.05 ns | 0.18 mV | 0.43 mV |
| 6.05 ns | 0.10 mV | 4.68 mV |
| 10.05 ns | 0.05 mV | 4.25 mV |
| 14.05 ns | 0.02 mV | 4.05 mV |
| 18.05 ns | 0.01 mV | 3.98 mV |

Each step is taken from 50 ps before the pulse to 600 ps after it. Without the supply in `.ic`, `vbp` was 0.963 V at the start and still 0.546 V at 21.9 ns. With it, `vbp` stayed within 2 mV of its operating point of 0.264 V.

In a real power-up the supply comes up with `pump_en` and `lock` low, and `vbp` settles long before the pump is enabled, so this state never occurs.

## Fix

Every deck that starts with `uic` from a solved operating point now also sets the supply, with `.ic v(vdd)` at the corner's supply. This covers the `step`, `full`, `dry`, `dry_trim` and `settle` runs. The `settle` run enables the pump at time zero from the same start, so its first cycles of up current are short in the same way. The fit decks drop `vdd` from their starting point as well. Note that the dry run waits for `ibias_pump` to settle before pairing edges, and that node does not show this fault.

The missing `.ic` also starts every device charge that is referred to `vdd` at the wrong level. This kicks many nodes at time zero (in `step`, `up` was at 0.30 V and `dn` at 0.22 V at the first time point).

## First pulse after a long idle time

With the supply set correctly, the first up pulse in the scratch run still moved `vctrl` by only 0.43 mV. At the operating point the source node `ps` of the up stack sits at 0.16 V, and the first pulse mostly charges `ps` and the nodes within the stack. Between later pulses `ps` falls back only to about 0.45 V. The first up pulse after the pump has been idle for a long time therefore delivers about a tenth of its charge, and the pulses after it deliver their full charge. We left the pump unchanged.

## Correction check of the ten-cycle run

With the up branch dead, the ten-cycle run still passed its correction check, because the phase error fell through open-loop drift of the preset while vc1 stayed flat (-0.007 mV), and the check took either a falling error or a rising vctrl. The check now needs both, the error falling toward zero and vc1 moving the way that corrects it.

With the supply set, the ring's start now kicks vctrl by about 4.7 mV against vc1 at tt, and the kick takes until 12.6 ns to fall below 0.5 mV. At ss the difference does not fall below 0.5 mV at all, because leakage through R holds about 0.4 mV across it at 125 °C. The start is now judged settled once the difference stays within 0.5 mV of its value at the end of the dry run, and the dry run, whose last three reference cycles must come after that, was lengthened from 24 to 32 ns.
