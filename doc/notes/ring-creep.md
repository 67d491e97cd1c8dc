# Ring creep after a start or a band change

## What failed

Started from its operating point with vctrl held, the ring did not hold its frequency. In work-tree scratch runs of the ring alone with the bias block, vctrl at 0.325 V and a 2.5 fC kick on s1p (`ring-scratch/d0_tt_b3`, `d0_ss_b1`), the mean frequency over 50 to 60 ns was 0.069% above that over 5 to 10 ns at tt in band 3 and 0.331% above it at ss in band 1. The plates of the switched-off capacitors rose from about 0.02 V to 0.05 V at tt and to 0.11 V at ss over the same time, and the ring was still speeding up at 120 ns. nbf, vref, vbot and vctrl stayed flat.

This is the open-loop drift by which the ten transistor cycles of the loop bench lag the model at ss (engineering note "Loop bench: model against the transistor loop"). A decaying frequency step of this size in the settling loop gives tens of ps, so it is also the likely cause of the 55% overshoot of the whole transistor loop at tt. Neither loop run has been repeated on the new ring here.

## Cause

There are two parts.

- An off plate had only a 10 MOhm leak to ground, so it sat near 0 V. The stage swing reaches it through the capacitor and takes it below ground, where the off switch conducts. Each cycle pumps the plate up against the leak, and the plate's junction capacitance falls as it rises.
- Even a plate held well above its swing moves when the ring starts. The mean level of a stage node in the balanced operating point (0.457 V at tt) is not its mean while running (0.482 V), the capacitor carries that step onto the plate, and the plate relaxes through its leak. With 10 MOhm the time constant is about 130 ns, so the frequency creeps over the whole run. The same happens to a plate that has just been switched off during the band search.

## Fix

Every off plate is now held at vdd through a resistor and a 1-fin PMOS whose gate is the band bit. The plate swings from about 0.5 V to 0.9 V, so the off switch never conducts and its junction stays reverse-biased. The resistor falls as the capacitor grows (160, 80, 40 and 20 kOhm for bits 0 to 3), so every plate settles with a time constant of about 1 ns at ss, well before the drift check starts at 5 ns. The PMOS turns off with the switch, so an on plate draws no current from vdd. The same holds after a band change, where a plate that has just been switched off now reaches vdd within a few ns. The core was doubled at the same time (engineering note "Ring top frequency with doubled wire loads").

The ring bench now runs codes 0, 7 and 15 for 60 ns at vmid from the balanced operating point, with a 2.5 fC kick on s1p, and prints the largest change of the mean frequency from 5 to 10 ns to 50 to 60 ns as `ring.drift_pct`. The project row `ring_drift` holds it to 0.02% at every corner. The post script also lists the drift of each code with its sign.

## Attempts

Attempts 1 to 4 are scratch runs of the ring alone as above (`ring-scratch/`), attempt 5 is scratch runs and a ring bench run, and attempt 6 is ring bench runs, all on the schematic. Each figure is the drift from 5 to 10 ns to 50 to 60 ns.

| # | Off plate | Drift | Why it was not kept |
|---|---|---|---|
| 1 | 10 MOhm to vss (the old bank) | +0.069% at tt (band 3), +0.331% at ss (band 1) | The plate is pumped up over 100 ns. |
| 2 | 10 MOhm to vdd | -0.019% at tt (band 3), -0.022% at ff (band 7) | The start step on the plate relaxes over 130 ns and was still moving at 120 ns. |
| 3 | 1 MOhm to vdd | -0.038% at tt (band 3), no operating point at ff (band 7) | A 12 ns time constant falls between the two windows, and band 15 would draw 22 uA from vdd through the on switches. |
| 4 | 200 kOhm and a PMOS gated by the band bit | -0.0076% at tt (band 3), +0.0094% at ss (band 1), -0.0041% at ff (band 0) | Met, with half of the limit used at ss. The start step had not settled by 5 ns. |
| 5 | 50 kOhm and the gating PMOS, core doubled | -0.0015% at tt (band 3), +0.0024% at ss (band 1); -0.0185% at ss and -40 C in code 0 (run `ring-a2-ss`) | The largest plate still took 1.7 ns to settle at ss and -40 C, which left 90% of the limit used. |
| 6 | 160 to 20 kOhm falling with the capacitor, gating PMOS, core doubled | at most 0.0045% over the corners and crossings (runs `ring-d2-*`) | Kept. |

The figures of the kept design at every corner are in the ring's block note. The drift of the kept design is at the level of the step's own scatter: with 8 and 10 ps in place of 5 ps, codes 7 and 15 read up to 0.008%, which is why the bench keeps 5 ps for every drift case.

## Other decks

The loop and model benches start the ring from its balanced operating point with a kick, which is the start the drift cases check. The jitter bench starts the stage nodes and the floating plates at 0 V. The plates now belong at vdd, so such a start begins 0.7 V off, but it recovers within a few ns instead of the 10 to 100 ns that the old leak took. The comment on the plates' time constants in the loop bench describes the old leak.
