# Output gate

## Design

The gate (`spice/gate.sp`) passes the ring clock to `clkout` while `out_en` is high and never cuts a pulse short. `out_en` comes from the logic at the reference rate and has no timing relation to the ring, so it is taken through a two-flop synchroniser and a latch before it reaches the clock AND.

- The flops are static master-slave flops with weak one-fin keepers. They sample on the rising edge of `fck`, which is `clkn` through three inverters, so the second flop changes only after `clkp` has risen and the latch has closed.
- The latch is transparent while `ck` is low and holds while it is high. Its clocks are taken after `ck` so that it opens only once the NAND has seen `ck` fall.
- The NAND of `ck` and the latched enable drives a buffer of 6, 14 and 32 fins, which drives 20 fF at `clkout`.

The enable therefore changes only while `ck` is low, and `clkout` starts and stops on whole pulses. All devices are lvt.

| Port | Direction | Notes |
|---|---|---|
| clkp, clkn | in | ring outputs, two fins each as load |
| out_en | in | asynchronous, high passes the clock |
| clkout | out | 20 fF load |

## Gate bench

`benches/gate.sp` drives `clkp` and `clkn` at 4.75 GHz through two lvt inverters each, and `out_en` through one inverter from a pulse source. Two transients are run.

- The coarse sweep repeats the request every 8.032 clock periods, so 34 enables and 34 disables step by 3.2% of a period through every phase.
- The fine sweep first takes the phase of the `fck` rising edge and the request-to-`out_en` delay from the coarse run at the same corner. It then repeats the request every 8 periods and 1 ps, so 40 enables and 40 disables step by 1 ps from 24 ps before that edge to 15 ps after it.

`benches/gate_pulse.py` measures every `clkout` pulse, high and low, at half the supply, and takes the shortest against the clock period. An excursion that leaves a rail past 20% or 80% of the supply and returns to the same rail counts as a pulse of zero width, so a runt is seen even when it never reaches half the supply. The script fails unless each sweep shows at least 30 requests and 30 bursts. For the fine sweep it also fails unless the delay from request to the first or last output pulse changes by at least half a period, which shows that the requests crossed the synchroniser's sampling edge.

| Figure | Meaning |
|---|---|
| `min_pulse_pct` | shortest pulse of both sweeps, in percent of the clock period (row `gate_pulse`) |
| `coarse_pulse_pct`, `fine_pulse_pct` | the same for each sweep |
| `power_mw` | mean gate supply power while enabled, from the coarse sweep |

## Results

Gate bench through `signoff sim`, schematic, 40 fine steps. The crossings are in the note Benches at the crossings.

| Corner | min_pulse_pct | power_mw |
|---|---|---|
| tt | 49.81 | 0.0959 |
| ss | 49.70 | 0.0896 |
| ff | 49.93 | 0.1145 |
