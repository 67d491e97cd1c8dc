# Measuring the detector-pump charge

## What failed

We first took the net charge of each reference cycle from the pump's output current, integrated over the whole cycle. The figures near zero phase error came out in the wrong order: a cycle with the up branch idle showed up to 5 ps (as charge over 40 uA) of net down charge whenever it followed a cycle with a down pulse.

## Cause

Both pump branches keep conducting after their switch opens, because the source node of the output stack recharges through the output device. With the pump netlist of that time (dummy switches, no kick capacitors) the down branch still drew 30 to 60 nA four ns after a short pulse, falling slowly (pump bench, tt, scratch sweep of the first detector). The tail of one cycle therefore lands in the next ones, and a whole-cycle integral mixes the phase points of a sweep. A supply-side measurement is no better, since the pump's guard logic and input inverters share its supply.

## Fix

`benches/pump.py` now measures each branch from the channel current of its output device (the pump's transistor on vctrl, found in the netlist). The charge is integrated over 1.8 ns from the first input edge, above a straight line fitted to the 0.8 ns before it, so that the recovery left by earlier pulses is not counted. The net charge is the difference of the two branches. Wide points are grouped by sign because the up branch's recovery after a 100 ps pulse still left several ps under the next cycle's line. The whole-cycle output charge is still written to the log for comparison.

The recovery charge belongs to the switched-source pump. At tt a pulse that reaches the up switch delivers about 55 ps more than its width and one that reaches the down switch about 15 ps more, which is why the net charge jumps once a branch fires and why the linearity row cannot be met by the detector alone.
