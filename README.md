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

RESULTS_TABLE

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
