# Jitter estimate: drift of the ring in the sensitivity run

## Failure

The first impulse-sensitivity transient started every node of the ring and the bias block at 0 V (`uic`), with the first stage node at 0.1 V. In a 40 ns scratch run at tt (band 3, vctrl 0.32 V) the period grew from 211 ps at 5 ns to 253 ps at 39 ns, and the starving node rose from 0.228 V to 0.271 V. The phase steps of the kicks (about 0.4 ps) sit on top of that drift, and the ring was not at the frequency of the loop while it was kicked.

## Cause

The ring's reference divider for the control pair (`vref`, about 56 kOhm with 200 fF) charges with a time constant of about 11 ns, and the bias block's `vmid` buffer and the floating band plates settle over tens of nanoseconds. A start from 0 V puts all of them at the start of that settling.

## Fix

The bench now solves the operating point first and starts the transient from it, with only the stage nodes, the band plates and the output buffers at 0 V and the first stage node at 0.1 V, as the loop bench does. The band plates still move the period by about 0.02 ps a cycle, so each kick is fitted with a quadratic drift and a step over the settled edges before and after it. A second run of the same start, with 2 uA drawn from the starving node, is timed over the same window, so the start-up drift cancels in the frequency per current.
