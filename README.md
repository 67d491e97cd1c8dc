# Fabric clock PLL

An integer-N charge-pump PLL on the ASAP7 kit that multiplies a 250 MHz reference by N = 10 to 19
(2.5 to 4.75 GHz in 250 MHz steps) for the fabric clock of a network-on-chip switch die. It runs from
0.70 V ±5% over -40 to 125 °C and is a pre-layout design on the kit's predictive FinFET models. Its
detector is a variable pulse-height phase-frequency detector, which keeps the in-phase reset pulse
below the next buffer's threshold so that the pump sees no pulse at zero phase error. Every other
block is plain.

```
 ref ──►┌─────┐ up/upb ┌──────┐ vctrl ┌──────┐ clkp/clkn ┌──────────┐ pclk ┌──────────┐
        │ pfd ├───────►│ pump ├──┬───►│ ring ├──────────►│prescaler ├─────►│ counters ├──► fb
 fb ───►└─────┘ dn/dnb └──┬───┘  │    └──┬───┘     │     └────▲─────┘      └────┬─────┘
                          │   ┌──┴───┐   │band[3:0]│          └──── mc ─────────┘
               ibias,vmid │   │filter│   │         └──►┌──────┐
                    ┌─────┴┐  └──────┘   │             │ gate ├──► clkout (20 fF)
                    │ bias │             │             └──▲───┘
                    └──────┘     logic (not built yet: band, P, S, hold, pump_en, lock, out_en)
```

## Results

Every figure below is from the schematic (no block is drawn), from one whole `signoff run
signoff/pll.toml` at the three corners of the locked limits (tt 0.70 V 25 °C, ss 0.665 V 125 °C,
ff 0.735 V -40 °C), run on a copy of the working tree at commit 58da761 with the pump bench's input checks added, before C2 was set to 0.779 pF and before the loop bench's start-up fixes. The rerun on the final commit by `.ci/run` was still running when this table was written. The bench that printed each
figure is named with it. Rows marked pending are in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| Lowest output frequency | ≤ 2.5 GHz | 1.6 | 1.23 | 1.99 | ring | met |
| Highest output frequency | ≥ 4.75 GHz | 6.2 | 4.95 | 7.24 | ring | met |
| Smallest band overlap | ≥ 3% | 26.1 | 12.1 | 42.6 | ring | met |
| Divider miscounts, N = 10 to 19 at the ring's top frequency | 0 | 0 | 0 | 0 | divider | met |
| Bias start after a 10 ns ramp | ≤ 200 ns | 8.8 | 9.2 | 8.6 | bias | met |
| Static phase error, nominal and 5 mismatch seeds | ≤ 80 ps | 5 | 4.75 | 10.3 | pump | met |
| In-phase on-time of either branch | ≤ 2 ps | 0.236 | 0.869 | 0.0508 | pump | met |
| Dead zone (plan budget) | ≤ 3 ps | 0.47 | 0 | 3.55 | pump | pending at ff |
| Pump linearity, 3 to 200 ps (stretch) | ≤ 20% | 860 | 758 | 338 | pump | missed |
| In-lock guard cut (plan budget) | ≤ 1000 ps | 437 | 484 | 401 | pump | met |
| Up against down current (plan budget) | ≤ 10% | 6.75 | 9.7 | 6.27 | pump_dc | met |
| Shortest output pulse through enable and disable | ≥ 40% | 49.8 | 49.7 | 49.9 | gate | met |
| Power at 4.75 GHz | ≤ 14 mW | 0.383 | | | power | met |
| Closed-loop phase error, last 20 cycles at 4.0 GHz | ≤ 80 ps | 10.5 | 3.96 | 8.74 | loop | met at tt and ff, ss pending |
| Reference spur at 4.0 GHz | ≤ -35 dBc | -60.7 | -60.5 | -56 | loop | met at tt and ff, ss pending |
| Lock time, jitter, loss of reference, model agreement, logic, flow | | | | | | pending |

The closed-loop figures come from the split that the loop bench chooses because the whole 500 ns
run on transistors would take 74 to 78 minutes a corner on one thread. The phase error and the spur are taken
from a 500 ns settling run with the transistor detector, pump, filter and bias and a behavioural ring
and divider fitted at that corner, and the spur is an estimate from the vctrl ripple through the
fitted ring gain. Ten reference cycles with all eight blocks on transistors, started 40 ps off lock,
must show 16 ring periods a feedback period and a correction of the right sign, or the phase error
is not printed. The power deck holds the whole PLL on transistors at 4.75 GHz near lock for ten
reference cycles.

The detector's divider stacks are what keep the in-phase pulse off the pump. In a scratch run at tt
with the stacks removed, each branch was on for 70 ps (up) and 36 ps (down) per reference cycle at
zero phase error, against the figures above with them.

The main gaps are listed in `signoff/pending`. The ring's gain at the 4.0 GHz band is 6.8 GHz/V at tt
and 10.6 GHz/V at ff against the 4 GHz/V the filter was sized for, so the loop rings for a few cycles
after the step. The dead zone is 3.55 ps at ff. Since the supply is set in the loop bench's starts, the bench stops at ss in its dry run, because vctrl against vc1 does not settle within its 0.5 mV start-up check there. The real-number model, the logic and its flow are not
built yet, so no row that rests on them is measured.

The lock transient below is the tt settling run of the `.ci/run` on a clean clone of 53474fb, which has the loop bench's start-up fixes (schematic, behavioural ring and divider fitted at tt). That run gave lock_error_ps = 11.8 ps and spur_dbc = -57.9 dBc at tt, and its ten transistor cycles counted 16 ring periods in every feedback period and corrected the 40 ps offset by -39 ps with vc1 rising 0.2 mV.

![Lock transient at tt](doc/img/lock_tt.png)

The ring's tuning curves at tt, from the ring bench:

![Tuning curves at tt](doc/img/tuning_tt.png)

## Running it

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice,
the ASAP7 kit under `PDK_ROOT` and Python 3 with the packages in `requirements.txt`. Only a last
line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list (`signoff/pending`), which CI prints.

| Command | What it does |
|---|---|
| `make lock` | the main job: the closed loop locking at 4.0 GHz at the typical corner, with the plot `doc/img/lock_tt.png` |
| `make test` | the tests: unit tests of the measurement code, then `signoff run signoff/pll.toml` over every corner (`.ci/run` calls this) |

Longer sweeps are make targets outside CI: `make corners`, `make crossings` and `make wires`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `pll.sp` |
| `benches/` | ngspice decks and Python command benches, one a block, the loop bench and the measurement module |
| `benches/models/` | behavioural ring and divider used by the loop bench's settling run |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `tests/` | unit tests of the measurement code |
