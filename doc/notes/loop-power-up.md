# Loop bench: starting the transistor runs

## What failed

We met five failures in a row while starting the transistor ring and the whole transistor loop from a preset vctrl.

- With the prescaler, counters or gate in the deck, ngspice found no operating point at full supply. Gmin stepping, source stepping and the transient fallback all failed.
- We then ramped vdd from zero with `.ic` on vctrl and vc1. The operating point at zero supply left vctrl at 71 mV, because the unpowered hold switches conduct. With `uic` vctrl kept its preset, but the pump did nothing for the first 35 ns. Its bias node (0.5 pF plus the gates of the current-source stacks) charges from zero through the 10 uA reference.
- From a zero start with both sides of the ring equal, the ring settled in its common-mode latch state (every stage pair at the same level) and never oscillated.
- With the ring started from its own balanced operating point, it ran 0.8% slower than in the fit for more than 15 ns, so the open-loop phase drift was about 30 ps a reference cycle.
- After the ring gained a control pair with an RC-filtered reference (`vref`, about 11 ns time constant), the ring fit from a supply ramp measured the ring before `vref` had settled. Every band then looked flat in vctrl (3.978 to 3.980 GHz over 0.20 to 0.45 V in band 5 at tt) and the fit stopped.

## Cause

The divider has dynamic nodes with no unique DC solution. The pump bias and the ring's reference are slow to charge from zero by design. The ring's symmetry is exact in simulation. The bottom plates of the switched-off band capacitors float, and they reach their running level only through junction leakage. From the balanced operating point they start at 0 V, which loads the stages more than in normal running.

## Fix

- Every run first solves the operating point of the parts that have one at full supply: the bias and the ring with vctrl from a source for the fit, and the detector, pump, filter, ring and bias for the loop. These decks use the same convergence aids as the pump bench (`itl1=500`, then `vntol=1e-5`). At ff a looser `reltol=1e-3` was needed at first. With the ring's start-up aid in place, the loop's operating point at ff converged with none of those, nor with gear or more gmin and source steps. Removing either the ring or the pump from the deck let it converge, and so did `rshunt=1e10` (10 GOhm from every node to ground), which is now the last aid. It leaves vc1 within 1 uV of vctrl. With the ring's stack detector, the ring fit's operating point at ff in bands 0 and 15 needs it as well. These aids serve only the starting point, and the bench report names the one used.
- The transient starts from those node voltages with `uic` at full supply. The ring's stage, band-switch and buffer nodes and the divider and gate nodes start at zero, which charges the band capacitors as a supply ramp does.
- The ring's stage nodes all start at zero, where both outputs of every stage sit low together. The ring's start-up aid splits the stages from there, so no node is kicked off balance. The bench fails if the ring does not oscillate in a fit point or if the dry run shows no regular feedback.
- The ring's start kicks vctrl down by a few millivolts, and this decays through R into C1 within about 10 ns. Reference pairing starts only after vctrl is within 0.5 mV of vc1 in the dry run.

The settling run first kept its own operating point, since it holds no divider or transistor ring. At ff that deck (detector, pump, filter and bias) converged with none of the aids, so it now starts from the loop's operating point with `uic` as well, with vctrl and vc1 at the behavioural ring's locking value.

## Start without a kick

Until the ring had its start-up aid, one node of its first stage (`s1p`) started at 0.1 V to break the symmetry. With the aid in the ring, we ran the fit and the dry run without that kick. The runs marked "stack detector" used the ring whose aid detects each latch state with a four-high NMOS stack on two alternate stages, and the others the ring with the earlier two-PMOS detector.

| Run | Corner | Result |
|---|---|---|
| ring fit, bands 0, 4 and 15 at 0.20 and 0.45 V | ss, ff | first clkp edge after 0.06 to 0.29 ns in every case |
| ring fit, band 3 at 0.340 V | tt | first clkp edge at 0.10 ns |
| whole loop dry run, band 3 at 0.340 V | tt | first clkp edge at 0.10 ns, start-up settled at 12.1 ns |
| whole loop bench | tt | every fit point oscillates, dry runs settled at 12.2 ns (loop/tt2) |
| whole loop bench | ff | every fit point oscillates, dry runs settled at 7.6 and 7.7 ns (loop/ff2) |
| ring fit, band 3 at 0.3333 V, stack detector | tt | oscillates at 3.971 GHz |
| whole loop dry run, band 3 at 0.3333 V, stack detector | tt | first clkp edge at 0.10 ns, start-up settled at 12.3 ns |
| ring fit, band 6 at 0.3344 V, stack detector | ff | oscillates at 3.963 GHz |

The kicked dry run at tt settled at 12.2 ns as well (loop/tt1). The kick was removed from the fit and loop decks.

## Correction

The 0.8% above was measured against a fit that started the ring's stage nodes at 0 V, and that fit was itself fast: the released stage nodes lift the floating plates of the switched-off band capacitors to about 0.4 V, and the ring runs about 1.5% fast while they sink back over tens of nanoseconds. The loop bench now starts the ring from its balanced operating point with a charge kick, in the fit and in the loop decks alike (see Loop bench: model against the transistor loop, section Ring start in the ten cycles). The jitter bench still starts the ring's stage nodes at 0 V, which is listed as pending.
