# Power deck at doubled wire loads

## What failed

In `make wires` on commit 5a60e28 the power bench gave no figure at tt with `wire_scale = 2` (run
`x2-tt`, schematic). Its post script stopped with "v(clkp): the clock runs at 4.61408e+09 Hz, more
than 1% from 4.75e+09 Hz". At 1x the same deck read 0.994 mW at 4.777 GHz (run `x1-tt`).

## Cause

The deck started vctrl and the C1 node at 0.283 V in band 1 with N = 19, the point where the ring ran
at 4.75 GHz at 1x and tt, and its window is too short for the loop to pull the ring the rest of the
way. The doubled wire loads slow the ring by about 3% at that control voltage, so the window ran at
4.61 GHz and the deck's own check, which is right to refuse a power figure at the wrong frequency,
rejected it.

## Fix

The deck now finds its start point in its own run, at the run's own wire load:

- The pump is held off, so vctrl and C1 stay where the initial condition puts them.
- A secant search on the start voltage runs the free ring for 8 ns from the supply ramp and times
  8 periods from 5 ns. The first try is 0.283 V, the first step 10 mV toward 4.75 GHz, and the
  search stops within 0.2% of 4.75 GHz or after six tries.
- The power window then runs from that point with the pump on. Without a start point the deck
  writes no waves, so the post script fails and no power is printed.

## Runs

Both runs are `signoff sim` of the power bench at tt on commit 5d09b1e, on the schematic. The 2x
run sets `wire_scale = 2` with `--at`, as `make wires` does.

| Run | Wire load | Start vctrl (V) | Free ring (GHz) | Tries | Window (GHz) | Power (mW) |
|---|---|---|---|---|---|---|
| `hp3-power-x1` | 1x | 0.2766 | 4.750 | 3 | 4.740 | 0.992 |
| `hp3-power-x2` | 2x | 0.3043 | 4.752 | 3 | 4.742 | 1.010 |

The row `power` (at most 14 mW) is met at both loads. The window runs 0.2% below the free ring and
0.2% below 4.75 GHz, well inside the post script's 1%, and clkout agrees with the ring in both. The
doubled loads add 17 µW. The ring takes 6.6 µW of it and the gate 4.2 µW, the prescaler, counters,
detector and pump the rest, and the bias is unchanged. At 1x the window now runs at 4.740 GHz
rather than 4.777 GHz, and the figure is 1.2 µW below that of `x1-tt`. The power by block in the
datasheet is taken from `hp3-power-x1`.

## Random jitter at 1x

The 1x model runs of `make wires` on 5a60e28 gave no `random_jitter`, because Python's matplotlib
was missing and the estimate stopped at its plot. A model run at 1x at tt, ss and ff on commit
17a86b4 (`hp-model-x1`) was lost with its folder before any figure was recorded, so the 1x cells of
`random_jitter` in the wire-load table still read "not run". They will be taken from the model bench
of the next clean-clone CI run, which runs the three corners at 1x.

## Tables

The run folders of `make wires` on 5a60e28 are no longer on disk, so the wire-load table and the
datasheet's results could not be written again from them. `tools/wires_table.py --update` and
`tools/datasheet_tables.py --update` replace in place the cells that later runs measured, at the
same row, corner and wire load, and keep every other cell. The generated-by line of each table
names the later runs, and a sentence above it says which cells came from which run. Here the two
runs above replaced the `power` cells at tt at both loads, and `hp3-power-x1` the power by block.

A later run can also be taken for some rows alone, named after the folder and its words, so the
folder that `signoff run` leaves (with every bench's figures in one `spec/values.csv` and the model
bench's corners under `spec/model`) can give the 1x `random_jitter` cells and nothing else. A run
taken for other rows alone leaves the loop-gain lines and the power by block as they are. The runs
of an earlier update need not be given again: their part of the sentence and of the generated-by
line is kept, and the update fails if a new run replaces a row at the load where a kept run did.
