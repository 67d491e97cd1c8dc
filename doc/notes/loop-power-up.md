# Loop bench: operating point of the transistor loop

## What failed

With the transistor prescaler or gate in the loop, ngspice found no operating point at full supply (gmin and source stepping and the transient operating point all failed), and the run stopped before the transient.

We then ramped the supply from zero and kept `.ic` on vctrl and vc1. The operating point converged at zero supply, but vctrl started at 71 mV instead of the preset 316 mV, so the loop started far from lock.

## Cause

The dynamic nodes of the divider flip-flops have no unique solution at full supply. At zero supply the hold switches are not off, and the operating point with vctrl forced by `.ic` ends with vctrl pulled towards the unpowered vmid.

## Fix

The decks that hold the whole transistor loop (dry run, ten-cycle run, full run) and the ring fit ramp vdd from zero in 100 ps and start the transient with `uic`, so vctrl and vc1 start at their preset and every other node at zero. The bias settles within 1 ns of the ramp. vctrl moved by less than 2 mV during power-up and vc1 by less than 0.1 mV. The settling run holds no divider, so it keeps a normal operating point at full supply.
