# Loop bench: operating point at ff with the ring's bias filter

## What failed

After the ring's bias mirror was put behind a 4 MOhm and 2 pF filter, the loop bench's whole-PLL operating point (`start`) failed at ff (-40 C) with every aid of its list, up to a 10 GOhm shunt from every node to ground, and the bench stopped before its dry run.

## Cause

The filtered node and the timer nodes of the ring's fast start are reached only through megohms and off devices, so at -40 C the Newton iteration has almost no conductance to hold them.

## Fix

A last aid of 1 GOhm from every node to ground. Only operating points take an aid, never a transient, and the log names the aid that served. The same start then converged at ff in a scratch rerun of the failed deck.
