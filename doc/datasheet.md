# Fabric clock PLL

The IP is an integer-N charge-pump PLL on the ASAP7 kit. It multiplies a 250 MHz reference by
N = 10 to 19 and gives the fabric clock of a network-on-chip switch die, 2.5 to 4.75 GHz in 250 MHz
steps, from 0.70 V ±5% over -40 to 125 °C. Its detector is a variable pulse-height phase-frequency
detector, which keeps the in-phase reset pulse below the next buffer's threshold so that the pump
sees no pulse at zero phase error. The logic brings the loop up from power-on without a register
write. It holds the control voltage, searches the ring's 16 bands, detects lock and its loss, and
flags a lost reference. The design is pre-layout on the kit's predictive FinFET models and no block
is drawn, so every figure below comes from the schematic or from the real-number model, as stated
with it.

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

The IP is delivered as two cells. The analog core `pll` (`spice/pll.sp`) holds the detector, pump,
filter, ring, prescaler, counters, bias and output gate. The logic `pll_logic` (`rtl/pll_logic.sv`)
runs on the reference, with the loss-of-reference detector and the divider load clocked by `fb`.

## Ports

### Analog core `pll`

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | supply | 0.70 V ±5% |
| ref | in | ref | 250 MHz reference, rising edge active |
| band0 to band3 | in | ref | ring band code, high switches a capacitor in, code 0 is the fastest band |
| p0 to p3, s | in | fb | program and swallow counts, N = 2P + S, loaded at terminal count |
| hold | in | ref | high connects vctrl and the C1 node to vmid |
| pump_en | in | ref, fb | low tri-states both pump branches |
| lock | in | ref, fb | high arms the pump's in-lock guard |
| out_en | in | ref | high passes the ring clock to `clkout`, synchronised to the ring inside the gate |
| clkout | out | analog | output clock, whole pulses only, drives 20 fF |
| fb | out | fb | feedback divider output, rising edge at terminal count |

### Logic `pll_logic`

| Port | Direction | Domain | Function |
|---|---|---|---|
| ref_clk | in | ref | 250 MHz reference |
| fb_clk | in | fb | feedback divider output from the core's `fb` |
| rst_n | in | async | power-on reset, asserted low, released on each clock through its own synchroniser |
| reg_wr | in | ref | register write strobe |
| reg_addr[1:0] | in | ref | register address |
| reg_wdata[7:0] | in | ref | write data |
| reg_rdata[7:0] | out | ref | register at `reg_addr`, one cycle after the address |
| band[3:0] | out | ref | ring band code |
| p[3:0], s | out | fb | divider setting, changed only at an fb rising edge |
| hold | out | ref | control voltage held at vmid |
| pump_en | out | ref, fb | pump enable, low while `lor` is set |
| lock | out | ref, fb | loop locked, low while `lor` is set |
| out_en | out | ref | output gate request, high only in lock |
| lor | out | fb | loss of reference, latched until the sequencer acknowledges it |
| cal_fail | out | ref | the loop could not reach lock |

The logic's `band[3:0]`, `p[3:0]`, `s`, `hold`, `pump_en`, `lock` and `out_en` drive the core's
`band0` to `band3`, `p0` to `p3` and the pins of the same names. The core's `fb` drives `fb_clk`, and
the reference drives both `ref` and `ref_clk`.

## Key parameters

Filter values are those of `spice/filter.sp`, scaled by ±20% over the corners (20% low at ff, 20%
high at ss). The loop figures at N = 16 are those that the model bench fitted to schematic block
simulations in the band the cold start settles in, in the runs `x1-tt`, `x1-ss` and `x1-ff` of
`make wires` on commit 413bcc5 (wire loads at 1x). Min and max are the smallest and largest over
the three corners, and the corner is named.

| Parameter | Min | Typ | Max | Unit | Source and conditions |
|---|---|---|---|---|---|
| Supply | 0.665 | 0.70 | 0.735 | V | specification |
| Junction temperature | -40 | 25 | 125 | °C | specification |
| Reference frequency | | 250 | | MHz | specification |
| N | 10 | | 19 | | N = 2P + S, P = 5 to 9, S = 0 or 1 (`rtl/pll_regs.sv`) |
| Output frequency | 2.5 | | 4.75 | GHz | N × 250 MHz into 20 fF |
| Loop crossover at N = 16 | 5.97 | 7.85 | 7.85 | MHz | min at ss, max at tt (7.64 at ff), model, linearised loop with the fitted gains |
| Pump current, loop slope | 37.1 | 38.2 | 39.0 | µA | ss, tt, ff, model, mean of the branch slopes of the measured net charge |
| Pump current, DC each branch | 37.9 | 40 | 42.6 | µA | typ is the design value (4 × 10 µA), min (down, ss) and max (up, ff) over 0.20 to 0.45 V from the `pump_dc` runs, schematic (Charge pump and loop filter, section Results) |
| Kvco at 4.0 GHz | 3.23 | 4.93 | 5.68 | GHz/V | ss, tt, ff, model, in the band the cold start settles in (1, 3 and 7) |
| Control voltage window | 0.20 | | 0.45 | V | range of the ring table and the pump's compliance (Ring oscillator, section Design) |
| vmid | 0.314 | 0.329 | 0.344 | V | ss, tt, ff, bias bench, schematic (Bias, section Results) |
| R1 | 3.44 | 4.3 | 5.16 | kΩ | `spice/filter.sp` |
| C1 | 20.8 | 26 | 31.2 | pF | `spice/filter.sp` |
| C2 | 0.62 | 0.78 | 0.93 | pF | 0.779 pF in `spice/filter.sp` and about 1 fF of ring input |

## Operation

### Start-up

The loop starts by itself once `rst_n` rises. The reference domain leaves reset two reference cycles
later, and the cycles below are counted from there in reference cycles of 4 ns (`rtl/pll_sequencer.sv`,
`rtl/pll_band_search.sv`, `rtl/pll_lock_detect.sv`).

| Step | hold | pump_en | Leaves when | Cycles |
|---|---|---|---|---|
| Bias | 1 | 0 | 64 cycles have passed and the counters hold P and S | 0 to 63 |
| Band search | 1 | 0 | the fifth step is done | 64 to 329 |
| Acquire | 0 | 1 | four windows of 32 cycles in a row each count exactly 32 fb edges | from 330, at least 128, time-out at 512 |
| Locked | 0 | 1 | lock is lost, see below | `lock` high from cycle 459 at the earliest |

`out_en` follows the control register's `out_en` bit in the locked state and is low in every other
state. A loop that settles within the first window locks 1.842 µs after `rst_n` rises (logic bench
run `logic-final`, lock case at tt and N = 16, model, Control logic, section Results).

A write of the divider or the band override, a loss of lock, or `start` set again sends the
sequencer back to bias. The outputs change on the clock edge that enters the new state, so the gate
closes and the pump is tri-stated one cycle after the write strobe. Clearing `start` holds the
sequencer with `hold` asserted and the pump off.

### Band search

The search runs with vctrl and the C1 node held at vmid. Every step sets a code, lets the ring settle
for 8 cycles and counts fb edges over the next 32 cycles, or 64 in the last two steps. Higher codes
are slower, so a count at or above the target keeps the bit just tried.

| Step | Code tried | Settle, count | Decision |
|---|---|---|---|
| launch | 8 | 1 cycle | |
| 0 | 8 | 8, 32 cycles | count ≥ 32 keeps bit 3 |
| 1 | bit 2 added | 8, 32 cycles | count ≥ 32 keeps bit 2 |
| 2 | bit 1 added | 8, 32 cycles | count ≥ 32 keeps bit 1 |
| 3 | bit 0 added | 8, 64 cycles | count ≥ 64 keeps the code |
| 4 | one code above step 3's if it counted ≥ 64, else one below | 8, 64 cycles | of steps 3 and 4, the code nearer 64 wins, the lower count on a tie |

The search takes 266 cycles with the cycle that hands over to acquisition. `cal_fail` is set when
code 0 or 15 wins with a count more than 6 away from 64. With the override enabled the search is a
single cycle that loads the override code.

### Lock and loss of lock

| Event | Condition | Time |
|---|---|---|
| Lock | exactly 32 fb edges in each of four windows of 32 reference cycles in a row | 128 cycles at the least |
| Loss of lock | one window off by 2 or more, or the fb count less the reference count, summed since lock, reaching ±2 | at the end of the window |

A loss of lock restarts the sequence from bias. The summed count catches a lasting error of a few
percent, which moves no single window by 2.

### Failure

A loop that cannot reach its target ends with `cal_fail` set, vctrl held at vmid, the pump
tri-stated and the gate closed. It stays there until a write of the divider or the band override, or
until `start` is cleared and set again.

| Condition | When | Result |
|---|---|---|
| search ends on code 0 or 15 beyond its reach | end of search, cycle 330 | failed |
| no lock in acquisition | 512 cycles after acquisition begins | failed |
| lock lost | end of the window | restart from bias, restart count plus one |
| lock lost with three restarts counted | end of the window | failed |
| lock held | 16384 cycles (65.5 µs) | restart count cleared |

### Loss of reference

The detector (`rtl/pll_lor_detect.sv`) runs on fb with its own reset. Every falling reference edge
copies the fb domain's Gray phase count, and an fb edge that finds the copy behind its phase count
is a miss.
`lor` is set on the third miss in a row and at once drives `pump_en` and `lock` low. `band`, `hold`
and `out_en` stay as they were, so the ring runs on from the held control voltage. Times are in
locked fb cycles of 4 ns from the last falling reference edge.

| Time | Reference stopped low | Reference stopped high |
|---|---|---|
| 0 | last falling edge | last falling edge |
| 0.5 | fb edge, reference edge seen | last rising edge, then fb edge, reference edge seen |
| 1.5, 2.5 | fb edges missed | fb edges missed |
| 3.5 | third miss, `lor` set, pump off, `lock` low | the same, 3.0 cycles after the last rising edge |

The logic bench read the flag 3.52 cycles after the last falling edge with the reference stopped low
and high (run `logic-final` at tt, model).

When the reference returns the sequencer acknowledges the flag and restarts. Times are in reference
cycles from the first returned edge.

| Cycles | Event |
|---|---|
| 1 to 2 | flag passes the reference-domain synchroniser |
| 2 | acknowledge, `hold` high, `out_en` low |
| 2 and two fb edges | flag cleared in the fb domain |
| about 6 | sequencer sees the cleared flag and enters bias |
| about 6 and the start-up sequence | lock again |

The flag is cleared only on an fb edge that has seen a reference edge, so a reference that stops
again during the acknowledge keeps it set.

## Registers

Registers are written with `reg_wr` on the reference clock and read through `reg_rdata`, which is
registered (`rtl/pll_regs.sv`). Unused bits read 0, and writes to the status register are ignored.

| Address | Register | Bits | Field | Access | Reset | Function |
|---|---|---|---|---|---|---|
| 0 | control | 0 | start | read, write | 1 | low holds the sequencer in hold with the pump off |
| | | 1 | out_en | read, write | 1 | output gate request, effective in lock |
| 1 | divider | 3:0 | P | read, write | 8 | program count, clamped to 5 to 9 on write |
| | | 4 | S | read, write | 0 | swallow count, N = 2P + S |
| 2 | status | 0 | lock | read | 0 | loop locked, low while the reference is lost |
| | | 1 | lor | read | 0 | loss of reference, synchronised to the reference |
| | | 2 | cal_fail | read | 0 | the loop could not reach lock |
| | | 7:4 | band | read | 8 | band code in use |
| 3 | band override | 3:0 | code | read, write | 0 | band used when the override is enabled |
| | | 4 | enable | read, write | 0 | skips the band search |

A write of the divider or the band override restarts the sequence from hold, even when the value is
unchanged. P and S reach the counters at terminal count through a synchronised toggle, so the
counters never see half of a write. Writes in the first two reference cycles after `rst_n` rises are
lost, because the reference domain is still in reset.

Two paths need care when the logic is placed. The echo compare in `pll_lor_detect` is an
asynchronous path into the flag, one flop of the missed-edge shift register and the three phase
flops, and must be a false path in the flow. A feedback more than three times the reference looks
like a lost reference, while the fastest band gives 2.53 times the reference at vmid and N = 10 (ff
model parameter file, Control logic, section Open points).

## Performance

The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives 20% high) and ff (0.735 V,
-40 °C, passives 20% low). Rows marked pending are listed in `signoff/pending`.

<!-- results: begin -->
<!-- results: end -->

## Power by block

<!-- power by block: begin -->
<!-- power by block: end -->

## Area

<!-- area: begin -->
<!-- area: end -->

## Long runs

<!-- long runs: begin -->
<!-- long runs: end -->

## Plots

![Ring tuning curves at tt](img/tuning_tt.png)

Ring frequency against vctrl in every band at tt, five points a band, from the ring table of the model
bench in the clean-clone CI run of commit ad82116 (schematic).

![Lock transient at tt](img/lock_tt.png)

Phase error and control voltage over 500 ns from a 100 ps step at tt, the settling run of the loop
bench in the clean-clone CI run of commit ad82116 (schematic detector, pump, filter and bias with the
behavioural ring and divider fitted in that run).

![Phase noise by source at tt](img/phase_noise_tt.png)

Output phase noise by source at 4.0 GHz and tt, the random-jitter estimate (3.23 ps) of the model
bench in the clean-clone CI run of commit ad82116, built from schematic sensitivities and device
noise with the reference taken as clean. It is an estimate, since ngspice has no periodic noise
analysis.

## Changes from the 1.8 V original

The detector and the prescaler's flip-flops come from Park, Lee and Yu ("Phase Frequency Detector and Charge Pump for
Low Jitter PLL Applications", 2018). The table gives what was changed for a 0.7 V FinFET supply. The
original's figures are from its section 3 unless another section is named.

| Part | 1.8 V original | This design | Reason |
|---|---|---|---|
| Detector voltage-divider stack | four series NMOS in each stack (section 2.1.3) | two series NMOS of one fin each | four FinFET thresholds in series do not fit in 0.665 V |
| Detector at 0.7 V | in-phase one-shot pulse 13.5 ps wide and 1.96 µV high, 77.36 µW at 100 MHz | every channel 21 nm, threshold set by fins and flavours, five buffer stages on dn and six on up, 0.89 ps in-phase on-time at tt on nominal devices (pump bench, clean-clone CI run of 8b59412, schematic), 2.03 µW at 250 MHz in lock (pump bench run `pump2/pump_tt`, schematic) | the level node passes the buffer's trip point for a few ps even in phase, so the stage acts as a pulse-width threshold placed just above the reset pulse, and a fixed gate pitch allows no trim by channel length. The sixth up stage makes `up` switch after `upb`, as the pump's up kick capacitor needs |
| Prescaler and counters | synchronous 4/5 prescaler of complementary-clocking flip-flops and asynchronous 16/32 ripple stages of TSPC flip-flops, dividing by 64, 65, 128 or 129 (section 2.3) | 2/3 prescaler of complementary-clocked flip-flops, TSPC program counter (P = 5 to 9) and swallow counter (S = 0 or 1), N = 2P + S, correct counts to 8 GHz at ss for N = 11 with pulse clocks (divider bench, schematic, Feedback divider, section Results) | N is only 10 to 19, and a 2/3 cell is the fastest dual-modulus stage |
| Charge pump | symmetrical pair of cascode pump-up and pump-down circuits (section 2.2), ±100 µA | switched-source pump, two stacked 42 nm devices a source, 40 µA a branch, enable and hold switches, in-lock guard | a cascode leaves no control window at 0.665 V. The stacked pair keeps each branch within a few percent over 0.20 to 0.45 V, and the guard cuts a down pulse left on by a missing reference edge |

The original's in-phase figure is a pulse width at the detector output, and ours is the pump charge
over the branch current, so the two are not directly comparable.

## Open items

The in-phase suppression of the detector holds on nominal devices only. Under the specification's
mismatch one branch fires in phase in four of five seeds, so the in-phase pulse rows and the dead
zone at ss and ff are missed. Every row still missed, and every part not yet done, is listed in
`signoff/pending` with its reason and best figure. The IP is signed off by the `signoff` command
installed on the machine, and only a last line of `SIGNOFF PASS` from `signoff run` means signed
off.
