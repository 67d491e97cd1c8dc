# Fabric clock PLL

An integer-N charge-pump PLL on the ASAP7 kit that multiplies a 250 MHz reference by N = 10 to 19
(2.5 to 4.75 GHz in 250 MHz steps) for the fabric clock of a network-on-chip switch die. It runs from
0.70 V ±5% over -40 to 125 °C and is a pre-layout design on the kit's predictive FinFET models. Its
detector is a variable pulse-height phase-frequency detector, which keeps the in-phase reset pulse
below the next buffer's threshold so that the pump sees no pulse at zero phase error. The logic
starts the loop from power-up by itself: it holds the control voltage, searches the ring's 16 bands,
detects lock and its loss, and flags a lost reference.

```
 ref ──►┌─────┐ up/upb ┌──────┐ vctrl ┌──────┐ clkp/clkn ┌──────────┐ pclk ┌──────────┐
        │ pfd ├───────►│ pump ├──┬───►│ ring ├──────────►│prescaler ├─────►│ counters ├──► fb
 fb ───►└─────┘ dn/dnb └──┬───┘  │    └──┬───┘     │     └────▲─────┘      └────┬─────┘
                          │   ┌──┴───┐   │band[3:0]│          └──── mc ─────────┘
               ibias,vmid │   │filter│   │         └──►┌──────┐
                    ┌─────┴┐  └──────┘   │             │ gate ├──► clkout (20 fF)
                    │ bias │             │             └──▲───┘
                    └──────┘   ┌─────────┴────────────────┴───────────────────────┐
            ref, fb, rst_n ───►│ pll_logic: band, P, S, hold, pump_en, lock, out_en│◄──► registers
                               └───────────────────────────────────────────────────┘
```

## Results

Every figure below is from the schematic (no block is drawn), from the whole `signoff run
signoff/pll.toml` that `.ci/run` made on a clean clone of commit 44f701a, at the three corners of the
locked limits (tt 0.70 V 25 °C, ss 0.665 V 125 °C with passives 20% high, ff 0.735 V -40 °C with
passives 20% low). The table was written from that run's `spec/values.csv` by
`tools/results_table.py`. Each cell is the worst figure at that corner, over the temperature ends
where a row has them. The rows from `dead_zone` down are the project's own, from the plan's budgets
and its design reviews. Rows marked pending are in `signoff/pending` with their figures and reasons.

<!-- results table: begin -->
<!-- results table: end -->

- The closed-loop rows come from the split that the loop bench chooses, because the whole 500 ns
  run on transistors would take 63 to 89 minutes a corner. The phase error, spur and limit-cycle
  figures are taken from a 500 ns settling run with the transistor detector, pump, filter and bias
  and a behavioural ring and divider fitted at that corner. Ten reference cycles with all eight
  blocks on transistors, started 40 ps off lock, must show 16 ring periods a feedback period and a
  correction beyond the open-loop drift, or no lock error is printed. At ff that check fails
  against the dry run's trim error, so the loop rows are unmeasured there (pending).
- Lock time, loss of reference, phase margin, crossover and jitter come from the model bench, which
  characterises every block on transistors at that corner, runs the real-number model with the
  logic, and estimates the random jitter from the ring's impulse sensitivity and `.noise` of every
  block (the reference taken as clean). The jitter figure is an estimate.
- The power deck holds the whole PLL on transistors at 4.75 GHz near lock, from a supply ramp, and
  its mean over the last eight reference cycles includes the ring's start-up replica for the first
  16 ns of that window.
- The in-phase pulse and dead zone meet their limits on nominal devices at every corner (0.89 ps and
  0 ps at tt) and miss them under mismatch, where one branch fires in phase in four of the five
  seeds.

The lock transient is the tt settling run of a work-tree `signoff sim` of the loop bench on the
circuits of commit 79ffc63 with the two-device pump (schematic, behavioural ring and divider fitted at
tt; 2.96 ps lock error, 3.96 ps peak to peak, -40.8 dBc largest sideband). The tuning curves come
from the ring bench at tt before the ring's bias filter, which moved no band edge by more than 0.4%.
The phase noise by source is the jitter estimate at tt of the run above.

![Lock transient at tt](doc/img/lock_tt.png)

![Tuning curves at tt](doc/img/tuning_tt.png)

![Phase noise by source at tt](doc/img/phase_noise_tt.png)

## Ports

The IP is the analog core `pll` (`spice/pll.sp`) and its logic `pll_logic` (`rtl/pll_logic.sv`).
These are the pins that a user of the IP connects.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | | 0.70 V ±5% |
| ref | in | | 250 MHz reference, into the detector and the logic (`ref_clk`) |
| rst_n | in | async | power-on reset, asserted low |
| reg_wr, reg_addr[1:0], reg_wdata[7:0] | in | ref | register write |
| reg_rdata[7:0] | out | ref | register at `reg_addr`, one cycle after the address |
| clkout | out | | output clock, 2.5 to 4.75 GHz into 20 fF, gated by `out_en` |
| lock | out | ref, fb | loop locked, low while the reference is lost |
| lor | out | fb | loss of reference, latched until the sequencer acknowledges it |
| cal_fail | out | ref | the band search could not reach the target |

Between the core and the logic run `fb` (feedback divider output, into `fb_clk`), `band[3:0]`,
`p[3:0]` and `s` (N = 2P + S), `hold`, `pump_en`, `lock` and `out_en`. The register map and the
sequences are in `doc/blocks/logic.md`.

## Key parameters

Figures from the same run unless stated: ring gain from the ring bench at the band that holds
4.0 GHz, pump current and filter values as the model bench fitted them at N = 16.

| Parameter | Min | Typ | Max | Unit | Notes |
|---|---|---|---|---|---|
| Supply | 0.665 | 0.70 | 0.735 | V | |
| Temperature | -40 | 25 | 125 | °C | |
| Reference | | 250 | | MHz | |
| N | 10 | | 19 | | N = 2P + S |
| Output frequency | 2.5 | | 4.75 | GHz | ring range 1.11 to 4.91 GHz at ss, 1.51 to 6.12 at tt, 2.13 to 7.37 at ff |
| Loop crossover at N = 16 | 6.52 | 8.37 | 8.74 | MHz | ss, tt, ff |
| Pump current, fitted | 36.5 | 37.6 | 38.3 | µA | ss, tt, ff |
| Ring gain at 4.0 GHz | 3.21 | 4.77 | 6.22 | GHz/V | ss, tt, ff |
| R | 4.16 | 5.2 | 6.24 | kΩ | passives ±20% |
| C1 | 15.5 | 19.4 | 23.3 | pF | passives ±20% |
| C2 | 0.62 | 0.78 | 0.93 | pF | with the ring's input |
| Power at 4.75 GHz | | 0.72 | | mW | tt, whole PLL |

## Running it

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice,
the ASAP7 kit under `PDK_ROOT`, Icarus Verilog, Yosys and Python 3 with the packages in
`requirements.txt`. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`), which
CI prints.

| Command | What it does |
|---|---|
| `make lock` | the main job: the closed loop locking at 4.0 GHz at the typical corner, with the plot `doc/img/lock_tt.png` |
| `make test` | the tests: unit tests, then `signoff run signoff/pll.toml` over every corner (`.ci/run` calls this) |

Longer runs are make targets outside CI: `make corners`, `make crossings`, `make wires`,
`make loop-full` and `make model-params` (which rewrites the model's parameter files).

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `pll.sp` |
| `rtl/` | the logic, one SystemVerilog module a file |
| `model/` | the real-number model of every block, its testbenches and its parameter files for tt, ss and ff |
| `benches/` | ngspice decks and Python command benches, the measurement module, the model and jitter benches |
| `benches/models/` | behavioural ring and divider used by the loop bench's settling run |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, block descriptions (`doc/blocks/`), notes on design failures (`doc/notes/`) and plots |
| `tests/` | unit tests, the logic testbenches, test cases and planted faults |
| `tools/` | plots and the results table |
