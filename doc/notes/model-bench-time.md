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

## Spread-spectrum runs

The bench now adds three model runs at N = 16 (`spread`, 34.5 µs, and `spread_lor_low` and `spread_lor_high`, 20 µs each). They start in the background when the cold start ends, while the loss-of-reference runs and then the jitter estimate go on in the foreground.

In the first run at tt the spread runs went two at a time. They overlapped the jitter estimate's two ngspice runs for about 80 s, so the bench held four processes, one more than its three. They now go one at a time, spread first. We timed both at tt on this machine with `signoff sim signoff/pll.toml model --corner tt`, while other runs loaded it.

| Run | `ssc-model-tt` (bc860e0) | `ssc-model-tt-serial` (ed4dafd) |
|---|---|---|
| spread runs at a time | 2 | 1 |
| load average | 10 to 15 | 15 to 24 |
| characterisation | 8.4 min | 8.6 min |
| last spread run done, from the first start | 107 s | 254 s |
| waiting for the spread runs at the end | 0.0 min | 0.1 min |
| model bench | 11.7 min | 13.0 min |

The figures of both runs are the same to the last printed digit.

The spread runs cost about 4 minutes of one core a corner, and that time is hidden behind the jitter estimate. The model bench took 22.4 minutes a corner in the clean-clone CI run of 47d8538, and we expect it to grow by well under a minute. The faults check reruns the bench for the C2 fault and pays the same. The loop bench, at about 32 minutes, still sets the length of CI, so the runs were not shortened. They keep one whole profile period, because the reduction and jitter figures are exact only over a whole period. We have not yet rerun CI with them.
