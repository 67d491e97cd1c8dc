# Ring start from its latch states

## What failed

The four-stage ring held still when it was started with stages 1 and 3 high and stages 2 and 4 low (or the reverse), both sides of each stage equal but for 1 mV. It stayed there at tt, ss and ff in bands 0 and 15, and a 1 mV offset decayed to microvolts within 10 ns. The loop and power decks only started the ring because they held one stage node off balance.

## Cause

Each stage inverts the common mode of its two outputs, so the common-mode loop has four inversions and is a latch. In that state every stage sits at a rail, so the differential loop has no gain and cannot grow out of it. Any static state of the ring has both outputs of every stage equal, because one differential inversion around four stages has no static solution.

In the latch state the low outputs do not reach ground. They sit near vbot, which the sink holds at 0.26 to 0.32 V, and the high outputs sit at 0.60 to 0.66 V. Anything that detects the state from the low outputs therefore has little gate drive.

## Fix

Each of two detectors is a four-high stack of 1-fin rvt NMOS on both outputs of two alternate stages (s1p, s1n, s3p, s3n for latch state 1, and s2p, s2n, s4p, s4n for latch state 2). In its latch state every gate sits at the high level, so the stack pulls sense1 or sense2 down against 200 kOhm, and a minimum inverter drives the aid gate (held1 or held2) to the rail. While the ring runs, stage 3 lags stage 1 by a quarter period, so one of its outputs is low whenever stage 1 crosses and the stack barely conducts.

The aid on stage 1 is a 4-fin slvt NMOS stack from s1p to ground, gated by held1 and by s1n, and the aid on stage 2 is the same on s2p. It pulls the p output down only while the n output is high, which is the direction the cross-coupled pair already pulls. Its full gate drive beats the 8-fin stage PMOS, whose gate rests near vbot, so the stage splits outright. The split travels round the ring, the stack lets go as s1p falls, and the gating by s1n turns the aid off when the split comes back. Dummy devices give s1n and s2n the same load as s1p and s2p.

The ring bench runs both latch states with a 1 mV offset in bands 0 and 15, and a 2 ns supply ramp from zero with each n side 1 mV above its p side, at every corner. It prints the slowest start as `ring.start_ns`, held to 5 ns by the project row `ring_start`, and a case that never starts prints 1000 ns. The highest aid gate voltage over the tuning runs after 1 ns is printed as `ring.aid_run_mv`. Every tuning run also starts from latch state 1, so the aid is exercised at every band and control voltage.

## Attempts

| # | What was tried | Slowest start | Why it failed |
|---|---|---|---|
| 1 | A two-PMOS rvt stack on each of stages 1 and 2 that charged held1 or held2 through 200 kOhm when both outputs sat low, each driving the aid of the other stage | never (1000 ns) at tt and ss, latch state 1, band 15 | The low outputs rest near 0.34 V, so the stack had about 0.36 V of gate drive and lifted the aid gate only to 0.10 V at tt and 0.19 V at ss. While the ring ran the same stack reached 0.14 to 0.17 V. At ss the aid balanced the stage PMOS with s1p at 0.598 V and s1n at 0.621 V, and the split never reached stage 2. |
| 2 | NMOS stacks on the high outputs of two alternate stages with an inverter to the aid gate (the fix above) | 1.10 ns at ss, 0.76 ns at tt, 0.54 ns at ff | Met. |

The figures of attempt 2 are in the ring's block note.

## Other decks

Without the old kick the power deck could not be started in the latch state. With both sides of stage 1 at the supply, with all four stages set to latch state 1, and with the output buffer pair also held split, the operating point of the whole PLL failed to converge each time at tt. The deck now ramps the PLL supply from zero in 1 ns and holds no ring stage node, and the ring gave its first clock edge at 0.66 ns. During the ramp the ring's vref lagged on its 11 ns divider time constant and ran the ring up to 5.7 GHz, so vref now starts at its final value.

The ring now runs faster at a given vctrl. With the old kick and vctrl at 0.336 V the power deck ran at 5.07 GHz, where the ring with the first aid had given 4.74 GHz. The likely cause is the first aid's gate, which sat at 0.14 to 0.17 V while the ring ran and pulled on s1p and s2p. The power deck's starting vctrl was moved to 0.299 V, and the gain figures of the ring's earlier notes predate this change. With the supply ramp and no kick the power deck ran at 4.752 GHz with clkout toggling and gave 0.395 mW at tt (run `ring-start/power-tt6`).

The loop decks can start without a kick. In a scratch run of the ring bench at ss with every stage node preset to zero and no offset between the sides, which is how a deck started with `uic` at full supply begins, the ring started within 1.0 ns in band 15 and 0.36 ns in band 0.
