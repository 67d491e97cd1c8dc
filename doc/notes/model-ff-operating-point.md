# Model characterisation: no operating point at ff

## What failed

`make model-params` stopped at ff, so there was no ff parameter file. The detector-pump deck of the characterisation (`pump_near`) ended in "Transient op failed, timestep too small" with every node NaN, after gmin and source stepping had failed as well. The deck had no node shunt, unlike the pump's own benches.

After the ring's start-up aid was changed, the ring decks at tt and ff failed their operating point in the same way, with the trouble at the bias block's `nbias`.

## Cause

At ff and -40 C the leakage of off devices nearly vanishes, so the nodes that only off devices reach (stack midpoints, the switched sources) have no usable DC path. This is the failure that the detector and pump benches already work around. We did not trace which node of the new ring decks lacks a path, but the same shunt lets them converge at every corner.

## Fix

- The two detector-pump decks run with `.options rshunt=1e10`, as the pump bench does. A 10 GOhm shunt on every node draws about 30 pA at vctrl, about 0.1 aC over a reference cycle.
- At ff that is not enough for either deck, so a failed deck is repeated with `rshunt=1e9` and then with `klu`. The log names every failed attempt. A 1 GOhm shunt draws about 0.3 nA at vctrl, near 1 aC a cycle. A looser `vntol` also converged but moved some points by up to 0.45 fC, so it is not used.
- Each ring deck runs with `rshunt=1e10` as well, and is repeated without it and then with `rshunt=1e9` when it fails.
- A deck that fails with every option set still fails the bench.

## Start of the pump decks

The same runs showed that the first cycles after the operating point do not give the charge of a settled pump. At ff the zero-error cycles gave -0.26, -0.19, -0.11, -0.08 and -0.07 fC in turn, and at tt the 20 ps point moved from 2.54 to 3.48 fC when only the shunt changed. Each deck now starts with four zero-error cycles instead of one before the first measured point.

## First try of the ring decks

In the clean-clone run of commit 44f701a, 13 of the 16 ring decks at ff failed with the 10 GOhm shunt and then with none, and ran with 1 GOhm on the third try (bands 0, 2 to 7, 9 and 11 to 15); at tt and ss every ring deck ran first time. The same decks with `rshunt=1e9` from the first try (work-tree run `model/ring-first-try`, the decks of that run with only the option changed) ran first time in all 16 bands at ff and in bands 0, 3, 6, 9, 12 and 15 at tt and ss, so the ring decks now try 1 GOhm first, then 10 GOhm, then none. The 1 GOhm shunt draws 0.7 nA at the supply against about 100 uA in the ring.

## Ring with gated plate leaks

With the ring that holds its switched-off band plates at vdd through gated leaks, the loop bench's characterisation at ff (work-tree run `loop-b1-ff`) stopped in the ring table. Bands 7 and 12 failed their operating point at 0.2 V with 1 GOhm and 10 GOhm ("Timestep too small", trouble at the bias block's `nbias`) and band 12 failed without a shunt as well. Band 12 at 0.2 V converged with `itl1=500 rshunt=1e9 vntol=1e-5`, and band 11, which converged both ways, read 2.537288 GHz with it against 2.537290 GHz with 1 GOhm alone. That set is now the ring decks' fourth try. The vntol that was kept out of the pump decks moves the ring's frequency by 1 ppm, far below what the table needs.
