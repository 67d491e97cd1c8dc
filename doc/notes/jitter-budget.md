# Jitter budget: meeting 5 ps

The estimate at tt is 14.1 ps rms against the specification's 5 ps, so the integrated phase noise must fall by a factor of 8.0. These are design options from the budget of run `jitter/tt1`. The filtering option has since been built into the ring, as recorded below.

## Where the noise comes from

We group the sources by the current that carries them, since that is what a fix would scale. The ring tail and bias figures of the estimate are split among these groups device by device, from the same `.noise` run at vbot.

| Group | Devices | rms jitter (ps) | Share | Power today |
|---|---|---|---|---|
| reference chain | bias core, `Nring`, the ring's diode `Nbias` | 13.0 | 85% | 21 µW (30 µA) |
| ring core | stage devices, `Nsink`, `Nfloor`, tails, control pair, return mirror | 4.6 | 11% | about 0.2 mW |
| vref divider | `Rref1`, `Rref2` in the ring | 2.9 | 4% | 2.2 µW (3.1 µA) |
| rest | filter resistor, dead zone, pump, detector, divider | 0.8 | 0.3% | |

The rest stays as it is, which leaves 4.94 ps for the first three groups together.

## Scaling with power

Thermal noise scales as 1/power when a circuit is widened at a fixed overdrive. For the ring core, every fin, capacitor and current scales by k, the noise currents grow by k, the charge swing by k and the sensitivity in rad/C falls by k, so S_phi goes as 1/k. For the reference chain, the bias core, `Nring` and `Nbias` scale by k and the ring's mirror ratio falls by k, so the ring current stays the same and its relative noise falls by k. For the vref divider, both resistors are divided by k. Flicker falls with area rather than current, but near the crossover it carries at most about a fifth of any device's noise in these groups.

No single group can meet 5 ps alone. Even with the reference chain made noiseless, the ring core, the vref divider and the rest leave 5.5 ps. The smallest total power that meets 4.94 ps has each group grow in proportion to its jitter over the square root of its power:

| Group | Growth | Jitter after (ps) | Power after |
|---|---|---|---|
| reference chain | 15.0x | 3.4 | 0.31 mW |
| ring core | 1.7x | 3.5 | 0.35 mW |
| vref divider | 10.5x | 0.9 | 23 µW |
| total | | 5.0 with the rest | 0.68 mW |

That adds 0.46 mW. The plan budgets 5 mW at 4.75 GHz against the specification's 14 mW, so the power fits with a wide margin. It leaves no margin on jitter at tt, though, which is the worst of the three corners (ss reads 11.1 ps and ff 13.5 ps).

The bias core would run at 150 µA a branch, which its 6.7 kΩ degeneration and 4-fin devices do not allow without a redesign. The pump's mirror must then be scaled down to keep its 10 µA. A ring core of 1.7 times the width keeps Kvco/f and adds about 1 fF on vctrl, which is 0.1% of C2.

## Filtering instead of power

The reference chain's noise reaches vbot through the ring's mirror gate (`ibias`), which has no filter. An RC between the diode `Nbias` and the gates of `Nsink`, `Nfloor` and the tails, with its corner at 160 kHz, would leave about 0.5 ps of the 13.0 ps, from the same spectra. A corner at 1 MHz leaves 2.6 ps. Raising `Cref` from 200 fF to 2 pF moves the vref pole from about 14 MHz to 1.4 MHz and leaves about 0.9 ps of the 2.9 ps. Together these give about 4.8 ps with no added power. Widening the ring core by 1.5 times as well (0.1 mW more) would bring it to about 4.0 ps.

A 160 kHz corner has a 1 µs time constant, so the bias would take several microseconds to settle. That breaks the 0.26 µs bias step of the cold-start budget unless the resistor is shorted while `hold` is asserted. The filter capacitor costs area, of the order of a few picofarads.

## Attempts

The filter was built into the ring as described in the engineering note "Ring bias filter". The 160 kHz corner proposed above was not low enough once the filter resistor's own noise was counted, so the pole is at 20 kHz (4 MOhm, 2 pF). In place of the larger `Cref`, which would have left vref 10% low when the band search starts, the vref divider draws ten times the current.

| # | Change | rj at tt (ps) | Result |
|---|---|---|---|
| 1 | Filter with a switched start mirror in the ring | not estimated | Rejected in scratch runs: the drain switches cost 4.6% of the frequency at ss, and the precharge was too slow. |
| 2 | Filter with replica precharge and bypass, vref divider at 31 uA | 4.85 | Meets 5 ps at tt. The reference chain now gives 0.49 ps, the vref divider 1.18 ps and the ring's own mirrors and pair 2.57 ps. |

The ring core was not widened. With the stages at 3.83 ps and the ring's mirrors at 2.57 ps, a core 1.5 times wider (about 0.1 mW) would bring the total to about 4.0 ps if more margin is needed, and ss and ff have not been estimated with the filter.
