# Fabric clock PLL

The IP is an integer-N charge-pump PLL on the ASAP7 kit. It multiplies a 250 MHz reference by
N = 10 to 19 and gives the fabric clock of a network-on-chip switch die, 2.5 to 4.75 GHz in 250 MHz
steps, from 0.70 V ±5% over -40 to 125 °C. Its detector is a variable pulse-height phase-frequency
detector, which keeps the in-phase reset pulse below the next buffer's threshold so that the pump
sees no pulse at zero phase error. The logic brings the loop up from power-on without a register
write, provided that `rst_n` is held low until the ring's bias has settled (Start-up). It holds the
control voltage, searches the ring's 16 bands, detects lock and its loss, and flags a lost
reference. The design is pre-layout on the kit's predictive FinFET models and no block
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
runs on the reference, with the loss-of-reference detector, the divider load and the
spread-spectrum modulator clocked by `fb`.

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
| rst_n | in | async | power-on reset, asserted low, released on each clock through its own synchroniser; held low at least 60 µs after the supply is within its range, unless the supply rises from zero within 10 ns (Start-up) |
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
`make wires` on commit 5a60e28 (wire loads at 1x). Min and max are the smallest and largest over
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
| C1 | 22 | 27.5 | 33 | pF | `spice/filter.sp` |
| C2 | 0.62 | 0.78 | 0.93 | pF | 0.779 pF in `spice/filter.sp` and about 1 fF of ring input |

## Operation

### Start-up

The loop starts by itself once `rst_n` rises. The reference domain leaves reset two reference cycles
later, and the cycles below are counted from there in reference cycles of 4 ns (`rtl/pll_sequencer.sv`,
`rtl/pll_band_search.sv`, `rtl/pll_lock_detect.sv`).

`rst_n` must stay low for at least 60 µs after the supply is within its range, unless the supply
rises from zero within 10 ns. The ring's bias is precharged only on a fast supply edge; otherwise its
4 MOhm, 2 pF bias filter settles in five time constants, 60 µs with the passives 20% high, and a
band search on an unsettled ring ends in `cal_fail`.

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

### Spread spectrum

With the `spread` bit set, the locked loop moves the output down from N × 250 MHz by up to 0.5% and
back in a triangle of 7626 reference cycles (30.504 µs, 32.78 kHz). A second-order MASH modulator in
the fb domain (`rtl/pll_spread.sv`) chooses a ratio of N - 2 to N + 1 for every feedback period and
sets `p` and `s` on the fb rising edge, and the counters take them at terminal count as they take a
register write. The mean ratio over a profile period is N(1 - 41943/2^24), 0.25% below N. The mode
is offered at N = 12 to 18, where every ratio stays within the counters' 10 to 19.

The spread bit and the locked state of the sequencer cross into the fb domain through separate
two-flop synchronisers. The modulator copies N from the divider setting when it starts, and that
setting cannot change while the loop stays locked.

| Event | Condition | Result |
|---|---|---|
| enter | bit set while locked, or lock declared with the bit set | the profile starts from zero with the modulator cleared, and `spreading` reads 1 within 8 reference cycles of the write |
| refuse | N = 10, 11 or 19 | integer mode with the bit set, `spreading` stays 0 |
| leave | bit cleared | the profile turns down at once and stops at zero, so the mode ends after as long as the profile has been rising, at most 3813 cycles (15.25 µs), and the counters keep N |
| resume | bit set again before the profile reaches zero | the triangle goes on from where it is |
| abort | the locked state ends (divider or override write, loss of lock, `start` cleared, acknowledge of a lost reference) | the counters take the register's P and S on the fb edge after the end of the locked state has passed its synchroniser, with no ramp |
| abort on `lor` | the flag is set | the counters take the register's P and S on the edge that sets the flag |

After an abort the mode starts again by itself once the loop has left the locked state and locked
again, while the bit is set and N is offered. Lock detection is unchanged in the mode, because it
counts fb edges, whose rate stays the reference's.

## Registers

Registers are written with `reg_wr` on the reference clock and read through `reg_rdata`, which is
registered (`rtl/pll_regs.sv`). Unused bits read 0, and writes to the status register are ignored.

| Address | Register | Bits | Field | Access | Reset | Function |
|---|---|---|---|---|---|---|
| 0 | control | 0 | start | read, write | 1 | low holds the sequencer in hold with the pump off |
| | | 1 | out_en | read, write | 1 | output gate request, effective in lock |
| | | 2 | spread | read, write | 0 | spread-spectrum request, effective in lock at N = 12 to 18 |
| 1 | divider | 3:0 | P | read, write | 8 | program count, clamped to 5 to 9 on write |
| | | 4 | S | read, write | 0 | swallow count, N = 2P + S |
| 2 | status | 0 | lock | read | 0 | loop locked, low while the reference is lost |
| | | 1 | lor | read | 0 | loss of reference, synchronised to the reference |
| | | 2 | cal_fail | read | 0 | the loop could not reach lock |
| | | 3 | spreading | read | 0 | the modulator is running, synchronised to the reference |
| | | 7:4 | band | read | 8 | band code in use |
| 3 | band override | 3:0 | code | read, write | 0 | band used when the override is enabled |
| | | 4 | enable | read, write | 0 | skips the band search |

A write of the divider or the band override restarts the sequence from hold, even when the value is
unchanged. A write of the control register restarts nothing while `start` stays 1, so `start` and
`out_en` are written together with `spread` (0x07 to enter the spread-spectrum mode, 0x03 to leave it). P and S reach the counters at terminal count through a synchronised toggle, so the
counters never see half of a write. Writes in the first two reference cycles after `rst_n` rises are
lost, because the reference domain is still in reset.

Two paths need care when the logic is placed. The echo compare in `pll_lor_detect` is an
asynchronous path into the flag, one flop of the missed-edge shift register and the three phase
flops, and is a false path in the flow's constraint file. A feedback more than three times the reference looks
like a lost reference, while the fastest band gives 2.53 times the reference at vmid and N = 10 (ff
model parameter file, Control logic, section Open points).

## Performance

The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives 20% high) and ff (0.735 V,
-40 °C, passives 20% low). Rows marked pending are listed in `signoff/pending`.

<!-- results: begin -->
<!-- generated by tools/datasheet_tables.py from make wires on commit 5a60e28, updated from `hp3-power-x1` (signoff sim of the power bench at tt on commit 5d09b1e), `hp3-power-x2` (signoff sim of the power bench at tt on commit 5d09b1e) and `pll` (clean-clone CI run of commit 45f4396); do not edit -->
Later runs replaced these cells: `power` at tt from `hp3-power-x1` (signoff sim of the power bench at tt on commit 5d09b1e, schematic, 1x wire load), `power` at tt from `hp3-power-x2` (signoff sim of the power bench at tt on commit 5d09b1e, schematic, 2x wire load) and `range_low`, `range_high`, `band_overlap`, `divider_counts`, `bias_start`, `static_phase_error`, `inphase_pulse`, `pump_linearity`, `gate_pulse`, `lock_corners`, `reference_spur`, `model_agreement`, `lock_time`, `random_jitter`, `lor_flag`, `lor_hold`, `phase_margin`, `dead_zone`, `guard_cut`, `pump_mismatch`, `pump_leakage`, `hold_switch`, `ring_start`, `ring_drift`, `lock_wander` and `lock_sideband` at tt, ss and ff, `lock_typical`, `logic_bench`, `logic_reset`, `flow_setup`, `flow_hold`, `flow_routing` and `crossover` at tt, `range_low_temp`, `inphase_pulse_hot` and `dead_zone_hot` at ff and `range_high_temp`, `band_overlap_temp`, `inphase_pulse_cold`, `inphase_pulse_passives` and `dead_zone_passives` at ss from `pll` (clean-clone CI run of commit 45f4396, RTL, configured, model, schematic and schematic, split loop, 1x wire load).

| Row | Limit | Unit | Source | tt | ss | ff | tt, 2x | ss, 2x | ff, 2x | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 2.5 | GHz | schematic | 1.57 | 1.15 | 2.21 | 1.56 | 1.14 | 2.2 | met |
| range_high | ≥ 4.75 | GHz | schematic | 6.45 | 5.25 | 7.66 | 6.16 | 5 | 7.36 | met |
| band_overlap | ≥ 3 | % | schematic | 14.1 | 3.63 | 21.6 | 14 | 4.17 | 21.5 | met |
| divider_counts | ≤ 0 |  | schematic | 0 | 0 | 0 | 0 | 0 | 0 | met |
| bias_start | ≤ 200 | ns | schematic | 8.82 | 9.25 | 8.61 | 8.8 | 9.23 | 8.57 | met |
| static_phase_error | ≤ 80 | ps | schematic | 4.9 | 5.07 | 14.6 | 3.86 | 3.79 | 6.32 | met |
| inphase_pulse | ≤ 2 | ps | schematic | 20.9 | 27.7 | 17.3 | 31.5 | 38.8 | 18.9 | missed at tt, ss, ff, tt, 2x, ss, 2x, ff, 2x, pending |
| pump_linearity | ≤ 20 | % | schematic | 524 | 838 | 374 | 764 | 1.04e+03 | 621 | stretch, missed at tt, ss, ff, tt, 2x, ss, 2x, ff, 2x |
| gate_pulse | ≥ 40 | % | schematic | 49.8 | 49.7 | 49.9 | 49.8 | 49.7 | 49.9 | met |
| power | ≤ 14 | mW | schematic | 0.992 |  |  | 1.01 |  |  | met |
| lock_typical | ≤ 80 | ps | schematic, split loop | 1.6 |  |  | 3.93 |  |  | met |
| lock_corners | ≤ 80 | ps | schematic, split loop | 1.6 | 3.54 | 1.91 | 3.93 | 3.28 | 4.98 | met |
| reference_spur | ≤ -35 | dBc | schematic, split loop | -98.4 | -60.2 | -121 | -65.5 | -62.7 | -65.8 | met |
| model_agreement | ≤ 20 | % | schematic, split loop | 16.9 | 34.9 | 9.37 | 10.5 | 36 | 9.81 | missed at ss, ss, 2x, pending |
| lock_time | ≤ 3 | us | model | 1.85 | 1.95 | 1.85 | 1.85 | 1.85 | 1.85 | met |
| random_jitter | ≤ 5 | ps | model | 3.33 | 3.92 | 2.95 | 3.23 | 3.59 | 3.06 | met |
| lor_flag | ≤ 4 |  | model | 3.52 | 3.52 | 3.53 | 3.53 | 3.52 | 3.53 | met |
| lor_hold | ≤ 5 | % | model | 2.58 | 1.75 | 3.8 | 2.67 | 1.77 | 3.69 | met |
| phase_margin | ≥ 55 | deg | model | 65.4 | 66.3 | 56.9 | 64.9 | 66 | 59 | stretch, met |
| logic_bench | ≤ 0 |  | RTL | 0 |  |  | not run |  |  | met |
| logic_reset | ≤ 0 |  | RTL | 0 |  |  | not run |  |  | met |
| flow_setup | ≥ 0 | ns | configured | 0.0402 |  |  | not run |  |  | met |
| flow_hold | ≥ 0 | ns | configured | 0.019 |  |  | not run |  |  | met |
| flow_routing | ≤ 0 |  | configured | 0 |  |  | not run |  |  | met |
| dead_zone | ≤ 3 | ps | schematic | 2.25 | 3.05 | 7.16 | 0 | 3.37 | 2.43 | missed at ss, ff, ss, 2x, pending |
| guard_cut | ≤ 1000 | ps | schematic | 382 | 422 | 355 | 387 | 428 | 358 | met |
| pump_mismatch | ≤ 10 | % | schematic | 7.54 | 9.48 | 7 | 7.54 | 9.48 | 7 | met |
| pump_leakage | ≤ 0.1 | uA | schematic | 0.00965 | 0.0238 | 0.00731 | 0.00965 | 0.0238 | 0.00731 | met |
| hold_switch | ≤ 1 | kOhm | schematic | 0.53 | 0.767 | 0.394 | 0.53 | 0.767 | 0.394 | met |
| ring_start | ≤ 5 | ns | schematic | 1.49 | 2.83 | 0.663 | 1.58 | 3.02 | 0.686 | met |
| ring_drift | ≤ 0.02 | % | schematic | 0.000643 | 0.000492 | 0.0015 | 0.00133 | 0.000305 | 0.00179 | met |
| range_low_temp | ≤ 2.5 | GHz | schematic |  |  | 2.46 |  |  | 2.45 | met |
| range_high_temp | ≥ 4.75 | GHz | schematic |  | 5.25 |  |  | 5 |  | met |
| band_overlap_temp | ≥ 3 | % | schematic |  | 3.63 |  |  | 4.17 |  | met |
| inphase_pulse_cold | ≤ 2 | ps | schematic |  | 19.6 |  |  | 27.4 |  | missed at ss, ss, 2x, pending |
| inphase_pulse_hot | ≤ 2 | ps | schematic |  |  | 35.3 |  |  | 44.7 | missed at ff, ff, 2x, pending |
| inphase_pulse_passives | ≤ 2 | ps | schematic |  | 39.1 |  |  | 48.5 |  | missed at ss, ss, 2x, pending |
| dead_zone_hot | ≤ 3 | ps | schematic |  |  | 3.07 |  |  | 1.96 | missed at ff, pending |
| dead_zone_passives | ≤ 3 | ps | schematic |  | 3.1 |  |  | 3.37 |  | missed at ss, ss, 2x, pending |
| lock_wander | ≤ 5 | ps | schematic, split loop | 1.84 | 2.18 | 1.2 | 3.65 | 1.8 | 4.25 | met |
| lock_sideband | ≤ -35 | dBc | schematic, split loop | -47.4 | -53.7 | -43.8 | -37.2 | -50.2 | -43.1 | met |
| crossover | ≥ 7.2, ≤ 8.8 | MHz | model | 7.85 |  |  | 7.73 |  |  | met |
<!-- results: end -->

## Power by block

<!-- power by block: begin -->
<!-- generated by tools/datasheet_tables.py from `hp3-power-x1` (signoff sim of the power bench at tt on commit 5d09b1e); do not edit -->
Mean supply power over the last 8 reference cycles with the loop near lock at 4.74 GHz, tt, N = 19 in band 1, schematic. The window includes the ring's start-up replica for its first 16 ns, so these figures are above the power drawn in lock. The filter has no supply pin.

| Block | Power (µW) | Share |
|---|---|---|
| ring | 743.9 | 75.0% |
| bias | 101.6 | 10.2% |
| gate | 100.2 | 10.1% |
| counters | 18.3 | 1.8% |
| prescaler | 11.1 | 1.1% |
| pfd | 9.4 | 0.9% |
| pump | 7.9 | 0.8% |
| **total** | 992.5 | |
<!-- power by block: end -->

## Area

<!-- area: begin -->
<!-- generated by tools/area.py, through tools/datasheet_tables.py, from spice/; do not edit -->
| Block | Transistors | Fins | Transistor area (µm²) | Capacitance (pF) | Capacitor area (µm²) | Resistance (kΩ) | Resistor area (µm²) | Area (µm²) |
|---|---|---|---|---|---|---|---|---|
| filter C1 | 0 | 0 | 0.0 | 27.500 | 13750.0 | 0.0 | 0.0 | 13750.0 |
| pfd | 48 | 144 | 1.4 | 0.000 | 0.0 | 0.0 | 0.0 | 1.4 |
| pump | 88 | 486 | 4.4 | 1.012 | 506.0 | 0.0 | 0.0 | 510.4 |
| filter without C1 | 0 | 0 | 0.0 | 0.779 | 389.5 | 4.3 | 0.2 | 389.7 |
| ring | 149 | 2102 | 18.0 | 2.961 | 1480.4 | 9383.2 | 375.3 | 1873.7 |
| prescaler | 48 | 82 | 1.0 | 0.000 | 0.0 | 0.0 | 0.0 | 1.0 |
| counters | 182 | 256 | 3.8 | 0.000 | 0.0 | 0.0 | 0.0 | 3.8 |
| bias | 13 | 185 | 1.7 | 1.000 | 500.0 | 786.7 | 31.5 | 533.2 |
| gate | 68 | 224 | 2.1 | 0.000 | 0.0 | 0.0 | 0.0 | 2.1 |
| **total** | 596 | 3479 | 32.4 | 33.252 | 16625.9 | 10174.2 | 407.0 | 17065.3 |

Every figure is an estimate from the schematics, because no analog block is drawn yet.

- A transistor of nfin fins and length l takes (nfin + 2) fin pitches by (ceil(l / 21 nm) + 1) contacted gate pitches. The fin pitch of 27 nm and the gate pitch of 54 nm are FIN.S.1 and GATE.S.1 of the ASAP7 PDK Design Rule Manual (sections 3.3 and 3.4).
- The 2 extra fins are what the kit's 7.5-track cells spend on active spacing and rails. Those cells are 270 nm tall (7.5 M2 tracks at the 36 nm pitch of section 3.12) and hold two rows of at most 3 fins. The extra gate pitch is the diffusion break.
- Transistor areas include a factor of 2 for wiring and guard rings.
- Capacitors are metal-oxide-metal fingers in M1 to M3 at an assumed, conservative 2 fF/µm², since the kit draws no capacitor. No layout factor is applied.
- Resistors are an assumed 500 Ω/sq film drawn 0.1 µm wide on a 0.2 µm pitch, since the kit draws no resistor. The pitch covers their spacing and no further factor is applied.
- The 343 wire-load capacitors (Cw...) stand for wires, not drawn parts, and are left out.
- The logic of rtl/ is standard cells placed and routed by the kit's flow. It is left out here, and its area is given under Logic layout.
<!-- area: end -->

## Logic layout

The logic is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
asap7), run by `flow/run.sh` from `flow/config.mk` and `flow/constraint.sdc`. Synthesis maps on the
slow library, and placement, the clock trees and routing are repaired at the slow and the fast
library corner together. The flow bench then times the routed block one library corner at a time,
with the extracted parasitics, propagated clocks and a 5% derate on every delay.

| Clock | Port | Period | Reason |
|---|---|---|---|
| ref | `ref_clk` | 4000 ps (250 MHz) | the reference |
| fb | `fb_clk` | 1300 ps (769 MHz) | the ring's fastest, band 0 at ff at the top of the control window (7.65 GHz), over the smallest N of 10, which the band search can reach |

- Every path between the two clocks passes a two-flop synchroniser, a held handshake or a Gray count.
  It is held to 1300 ps, one fb period, and not checked for hold.
- The echo compare of the loss-of-reference detector is a false path, because it is unsynchronised by
  design (see Loss of reference).
- `rst_n` is a false path. It asserts at once and each domain releases it through its own synchroniser.
- Each input and output is given a fifth of its clock's period outside the block, with 2 fF on every output.

<!-- logic layout: begin -->
Flow bench in the clean-clone CI run of commit 2496dab (extracted layout of the logic). The library
corners are the kit's slow (SS, 0.63 V, 100 °C) and fast (FF, 0.77 V, 25 °C) Liberty.

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| worst setup slack (ns) | 0.040 | 0.334 | ≥ 0 |
| worst hold slack (ns) | 0.047 | 0.019 | ≥ 0 |
| routing and antenna violations | 0 | | 0 |
| power, the flow's estimate (mW) | 0.342 | 0.546 | |

The block is 29.9 µm square (894 µm²) and holds 301 µm² of cells, 46% of its core. The
power is the flow's vectorless estimate with its default activity and the fb clock at 769 MHz, not a
workload of the locked loop, where fb runs at 250 MHz.

![Routed logic](img/logic_layout.png)

The routed logic from the same run, metals M1 (grey) to M7, drawn by `tools/plot_layout.py` from the
flow's final GDS. The wide M5 and M6 bands are the power grid.
<!-- logic layout: end -->

## Long runs

<!-- long runs: begin -->
Runs outside CI, each made once on commit 5a60e28 on this machine, schematic.

`make loop-full` at tt: the whole 500 ns loop on transistors from a 2 ps step, after `make lock`
(note "Loop bench: the whole loop on transistors at tt", section Run on commit 5a60e28). The `make lock` step
first stopped at its plot, because matplotlib was missing on the machine; the plot was made once it
was installed, and the whole run was started by hand with the same header and cells.

| Figure | Whole run on transistors | Split at tt (`make lock`, same commit) | Limit |
|---|---|---|---|
| lock error | 3.53 ps | 1.55 ps | at most 80 ps |
| reference spur | -65.4 dBc | -93.8 dBc | at most -35 dBc |
| peak to peak over the last 20 cycles | 1.93 ps | 1.81 ps | at most 5 ps |
| largest sideband | -37.8 dBc at 83.3 MHz | -38.8 dBc at 50.0 MHz | at most -35 dBc |
| model error | 4.21% over the first 100 ns | 16.7% (ten cycles), 5.62% (settling) | at most 20% |
| 500 ns transient | 3102 s of ngspice CPU time | | |
| whole bench | 58.6 min wall, 4215 s of user CPU time, niced beside `make wires` | | |

`make crossings`: every bench at ss and -40 °C and at ff, 0.665 V and 125 °C, and the pump, loop
and model benches at ss with the passives at 0.8 (runs `cold-ss`, `hot-ff` and `passives-ss`,
about 32 minutes of wall time side by side). The deck benches cannot run at the passives crossing
(`crossings` in `signoff/pending`).

| Figure | ss, -40 °C | ff, 0.665 V, 125 °C | ss, passives 0.8 | Limit |
|---|---|---|---|---|
| ring range (GHz) | 1.075 to 5.358 | 2.384 to 7.285 | not run | ≤ 2.5 and ≥ 4.75 |
| smallest band overlap | 9.71% | 9.53% | not run | at least 3% |
| ring start | 2.89 ns | 0.88 ns | not run | at most 5 ns |
| lock error, split loop | 3.17 ps | 3.77 ps | 3.06 ps | at most 80 ps |
| reference spur | -61.5 dBc | -56.1 dBc | -58.9 dBc | at most -35 dBc |
| peak to peak | 3.91 ps | 2.82 ps | 1.35 ps | at most 5 ps |
| largest sideband | -38.0 dBc at 59.5 MHz | -51.3 dBc at 62.0 MHz | -54.4 dBc at 103.4 MHz | at most -35 dBc |
| model error | 12.2% | 18.8% | 18.6% | at most 20% |
| crossover, model | 6.37 MHz | 6.88 MHz | 4.66 MHz | row held at tt only |
| phase margin, model | 65.7° | 60.1° | **54.7°** | at least 55° (stretch) |
| random jitter, model | 4.22 ps | 2.70 ps | 3.45 ps | at most 5 ps |
| lock time, model | 1.85 µs | 1.85 µs | 1.98 µs | at most 3 µs |
| in-phase pulse | **19.6 ps** | **35.3 ps** | **39.1 ps** | at most 2 ps |
| dead zone | 1.95 ps | **3.07 ps** | **3.10 ps** | at most 3 ps |
| pump linearity | 685% | 688% | 906% | at most 20% (stretch) |

Figures in bold are missed. The in-phase pulse and dead zone miss for the same threshold spread
under mismatch as at the corners, and the stretch phase margin missed only with the passives at 0.8.
With C1 at 27.5 pF it reads 55.85° there (Benches at the crossings, section Model at the crossings
with C1 at 27.5 pF).
<!-- long runs: end -->

## Spread-spectrum mode

In this mode the locked loop moves the output down from N × 250 MHz by up to 0.5% and back in a
triangle of 32.78 kHz, as described under Operation. No analog block changes. The figures below are
from the model at N = 16 (4.0 GHz), in the model bench of the clean-clone CI run of commit 2496dab at each
corner. The model's gains and block parameters were measured on the schematic in the same run. The
depth, top, reduction and jitter are taken over one profile period (7626 reference cycles from
3.5 µs), and the loss-of-reference runs stop the reference at the bottom of the profile.

| Row | Measures | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| spread_depth | N × 250 MHz less the lowest 1 µs mean output frequency, over N × 250 MHz | 0.45 to 0.52 % | 0.496 % | 0.495 % | 0.496 % | met |
| spread_top | highest 1 µs mean output frequency less N × 250 MHz, over N × 250 MHz | -0.05 to 0.01 % | -0.0026 % | -0.0044 % | -0.0021 % | met |
| spread_reduction | peak power of the unspread clock over the spread clock in a 1 MHz Gaussian bandwidth | at least 11 dB | 13.0 dB | 12.9 dB | 13.0 dB | met |
| spread_jitter | rms time interval error against the ideal spread clock at every reference edge | at most 20 ps | 13.4 ps | 10.0 ps | 15.2 ps | met |
| spread_lor_flag | feedback cycles from the last reference edge to the flag, reference stopped low and high | at most 4 | 3.54 | 3.48 | 3.50 | met |
| spread_lor_hold | output drift against N × 250 MHz for 2 µs from the last reference edge | at most 5 % | 2.35 % | 1.70 % | 3.64 % | met |

Run `ssc-model-tt-serial` of the model bench on commit ed4dafd (model, gains measured on the
schematic in the same run) gave three figures at tt that have no row:

| Figure | tt, model |
|---|---|
| largest phase error at the detector while spreading | -281 ps, inside the ±300 ps of the fitted net charge |
| in-lock guard trips | 87.9 per 1000 reference cycles |
| shortest output period against the nominal period | -1.58 % |

Note the following when the mode is used:

- The jitter figure is the deterministic jitter of the modulator through the loop, taken from a
  noiseless model. It is not random jitter, and it is more than the 5 ps that the specification
  allows for random jitter, which stays a figure of the integer mode.
- The reduction holds for an averaged spectrum, measured with an rms detector and a sweep long
  against 30.5 µs. A peak detector in a 1 MHz bandwidth follows the sweep and reads only about
  0.6 dB below the unspread clock (Spread-spectrum mode: plan, section Peak reduction).
- The fabric must accept output periods 1.6% under the nominal period while spreading, because the
  pump's kicks after each reference edge raise the instantaneous frequency.
- The depth is 0.004% more than that of the ideal profile (0.492%), and the top 0.006% higher. The
  modulator's phase error, up to one ring period, is not wholly removed by the loop and moves each
  1 µs mean by a few thousandths of a percent.

![Spread spectrum at 4.0 GHz and tt](img/spread_tt.png)

Power in a 1 MHz Gaussian bandwidth of the spread clock against the unspread carrier at 4.0 GHz and
tt, over one profile period of the spread run of the model bench in the clean-clone CI run of commit
2496dab (model, with gains measured on the schematic in the same run).

## Plots

![Ring tuning curves at tt](img/tuning_tt.png)

Ring frequency against vctrl in every band at tt, five points a band, from the ring table of the model
bench in the clean-clone CI run of commit 2496dab (schematic).

![Lock transient at tt](img/lock_tt.png)

Phase error and control voltage over 500 ns from a 100 ps step at tt, the settling run of the loop
bench in the clean-clone CI run of commit 2496dab (schematic detector, pump, filter and bias with the
behavioural ring and divider fitted in that run).

![Phase noise by source at tt](img/phase_noise_tt.png)

Output phase noise by source at 4.0 GHz and tt, the random-jitter estimate (3.33 ps) of the model
bench in the clean-clone CI run of commit 2496dab, built from schematic sensitivities and device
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
