# Ring top frequency with doubled wire loads

## What failed

With the band plates held at vdd (see the engineering note "Ring creep after a start or a band change") the ring reached 4.955 GHz at ss in band 0 at vctrl 0.45 V, 4.3% above the 4.75 GHz of range_high. With every wire load doubled it reached only 4.516 GHz, which misses the row by 4.9% (work-tree scratch runs `ring-scratch/t_g200_ss` and `t_g100_ss_w2`, schematic). The old ring, which read 4.83 GHz at ss, would fall further.

## Cause

Each stage node carries 0.15 fF of wire, each of its four band plates another 0.15 fF, and the buffer nets their own. A plate's wire adds to the small junction capacitance in series with its switched-off capacitor, so the off capacitor presents more to the node. From the two runs, the wires set 9% of the band-0 period at ss, so doubling them costs 9% and not the 2% that the node's own wire suggests. We did not split the 9% by net.

## Fix

The ring core was doubled: stage devices (24-fin PMOS, 18-fin NMOS, 6-fin cross-coupled pair), band capacitors and switches, start-up aid and its dummies, first buffer inverters, the floor, tail and sink mirrors (about 160 uA of floor and two tails of 90 uA at tt), the control pair (192 fins), its PMOS mirror and the vbot decoupling, with the degeneration resistor scaled down to keep the steering. The wire loads stay at 0.15 fF a net, so their share of the period halves. The ring draws about twice the current, which should also lower the stages' share of the random jitter. The jitter bench has not been rerun on it here.

The bank then had to be trimmed. The faster band 0 made the step from code 0 to code 1 larger against a band's span at ss, and the overlap of codes 0 and 1 fell to 2.60% at ss (run `ring-a2-ss`, before the leak resistors were graded). The capacitors were reduced by 3% (2.18, 4.36, 8.72 and 17.44 fF), the least significant one by a further 5% to 2.07 fF, which evens out the overlaps of codes 0 and 1 and of codes 1 and 2, and the degeneration went from 600 to 580 Ohm.

## Results

Schematic, work-tree scratch runs of single tuning points (first two rows, 1 ps step) and ring bench runs (last row).

| Ring | fmax at ss | fmax at ss, wires doubled | fmin at ff and 125 C | overlap at ss |
|---|---|---|---|---|
| old core, plates at vdd | 4.955 GHz | 4.516 GHz | 2.349 GHz | |
| doubled core, plates at vdd | 5.192 GHz | 4.945 GHz | 2.364 GHz | 2.60% |
| doubled core, bank trimmed (kept) | 5.192 GHz | 4.938 GHz | 2.413 GHz | 3.67% |

The kept ring's runs are `ring-d2-ss`, `ring-d2-ssw2` and `ring-d2-ff125`. With the wires doubled its overlap at ss is 4.53%. The trim costs range_low margin at ff and 125 C, which fell from 6% to 3.5%. The figures at every corner are in the ring's block note.
