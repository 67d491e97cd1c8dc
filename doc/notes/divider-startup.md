# Divider start-up

## What failed

The first counters decoded terminal count in state 1 only. After a supply ramp the flops came up outside the range 1 to 9, and the counter then stepped down through the unused states before its first load. The first feedback edge came 31 clock periods after power-up with pulse clocks at 6 GHz, and still 21 clock periods after it on the ring at 8.1 GHz once the flops stored the state itself instead of its inverse. Every run of the divider bench paid for this before its first judged period, and a loop started from a supply ramp would see the same late first edge.

## Cause

A binary down counter that only loads in state 1 passes through all sixteen states when it starts outside the range 1 to 9, and the power-up state of a TSPC flop is whatever the supply ramp leaves on its output node.

## Fix

Terminal count is now also decoded in state 0 and in the unused states 10 to 15 (tc = c3 xor (c1 nor c2)). States 8 and 9 are still counted. From any power-up state the counters reach a load within nine pclk cycles, and the divider bench allows 24 clock periods for it. In normal operation tc is still high on one edge in P, which keeps the feedback flop free of the TSPC output dip.
