# Model bench: time at ff

## What failed

With the characterisation's retries at ff (pump decks with 1 GOhm shunts, ring decks with other options), the model bench at ff needed 16 minutes before the jitter estimate, and its 20-minute time-out stopped it before `rj_ps` was printed.

## Fix

The bench's time-out is 45 minutes. This is the bench's own allowance for run time, not a limit of the specification. Decks that converge at the first try would also shorten it.

## Runs side by side

The characterisation now runs its independent decks side by side, three at a time, and took 4.1 minutes at tt against 16.0 minutes in a row (Loop and model benches: time in CI).

## Jitter estimate inside the model bench

The jitter estimate runs inside the model bench and takes about 2 minutes of its run at each
corner, so the planted C2 fault, which reruns the model bench at every corner for lor_hold, runs it
too. It can't move to a bench of its own, because the locked row random_jitter names the figure
`model.rj_ps` and signoff refuses a second bench named model ('bench model needs a name of its
own'). The cost stays in CI.
