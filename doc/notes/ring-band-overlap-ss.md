# Ring band overlap at ss

## What failed

Once the ring bench ran without its node shunt, the overlap of adjacent bands at ss and 125 C read 2.98% against the 3% of `band_overlap` and `band_overlap_temp` (run `rs-ring-ss`, schematic). Codes 0 and 1 overlapped least, then codes 1 and 2 with 3.07%. Every other pair at ss overlapped by 6% or more, and tt and ff by more than 7%.

## Cause

A band spans about 1.20x at ss over the 0.20 to 0.45 V window, and the step between bands is largest where the bank adds least to the ring's own load. Code 0 to code 1 adds the smallest capacitor (a 1.168x step at 0.20 V), and code 1 to code 2 swaps it for the next (1.171x). The bank was binary with its smallest capacitor at 0.95, so both steps sat within 3% of a band's span. Shrinking only the smallest capacitor would have widened the step from code 1 to code 2 by the same amount.

## Fix

The two smallest capacitors were reduced together, from 2.07 and 4.36 fF to 1.97 and 4.15 fF, and the largest went from 17.44 to 17.75 fF, so code 15 keeps its total and the bottom of the range does not move. The steps from code 3 to 4 and from code 7 to 8, which grow, had 6.3% and 10% of overlap to give.

| Figure | Bank before (`rs-ring-ss`, `rs-ring-ff125`) | Bank now (`b1/ring-ss`, `b1/ring-ff125`) | Limit |
|---|---|---|---|
| overlap of codes 0 and 1 at ss | 2.98% | 3.72% | at least 3% |
| overlap of codes 1 and 2 at ss | 3.07% | 3.63% | at least 3% |
| overlap of codes 3 and 4 at ss | 6.3% | 4.3% | at least 3% |
| fmax at ss (code 0, 0.45 V) | 5.252 GHz | 5.253 GHz | at least 4.75 GHz |
| fmin at ss (code 15, 0.20 V) | 1.148 GHz | 1.148 GHz | at most 2.5 GHz |
| fmin at ff and 125 C | 2.457 GHz | 2.457 GHz | at most 2.5 GHz |

All figures are from the schematic, ring bench runs on the work tree with the new bank. This was the first attempt on the bank, and it met both rows. The figures at tt and ff and at doubled wire loads are in the table of doubled wire loads.
