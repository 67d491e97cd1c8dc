# Control logic

## Design

The logic (`rtl/`, top `pll_logic`) is synthesisable SystemVerilog, one module a file. It runs on the 250 MHz reference, with a few parts clocked by the feedback divider output `fb_clk`. It starts the loop from power-on without a register write, searches the band with the control voltage held at vmid, detects lock and its loss, and flags a lost reference.

| Module | Clock | Function |
|---|---|---|
| `pll_logic` | both | top level, gates `pump_en` and `lock` with the loss-of-reference flag |
| `pll_reset_sync` | either | reset released on the clock, one for each domain |
| `pll_sync` | either | two-flop synchroniser |
| `pll_regs` | ref | register block, registered read data |
| `pll_sequencer` | ref | start-up sequencer, drives `hold`, `pump_en`, `lock`, `out_en` and `cal_fail` |
| `pll_band_search` | ref | band search, drives `band` |
| `pll_lock_detect` | ref | lock and loss of lock from feedback counts |
| `pll_fb_counter` | fb, ref falling | free-running Gray count of fb edges, read on the reference's falling edge |
| `pll_lor_detect` | fb, ref falling | loss-of-reference detector |
| `pll_divider_load` | ref, fb | carries P and S to the counters through a synchronised toggle |
| `pll_spread` | fb | spread-spectrum profile and MASH 1-1 modulator, drives `p` and `s` |

Feedback edges are never sampled by the reference clock. In lock, fb and ref rise together, so a sampled fb would be constant. Every count of fb edges comes from the Gray counter in the fb domain, read through two flops on the reference's falling edge, half a period away from the fb edges. A count over a window is the difference of two readings.

### Ports

| Signal | Direction | Domain | Function |
|---|---|---|---|
| ref_clk | in | | 250 MHz reference |
| fb_clk | in | | feedback divider output, rising edge at terminal count |
| rst_n | in | async | power-on reset, asserted low |
| reg_wr, reg_addr[1:0], reg_wdata[7:0] | in | ref | register write |
| reg_rdata[7:0] | out | ref | register at `reg_addr`, one cycle after the address |
| band[3:0] | out | ref | ring band code, 0 is the fastest |
| hold | out | ref | holds vctrl and vc1 at vmid |
| pump_en | out | ref, fb | pump enable, low while `lor` is set |
| lock | out | ref, fb | lock, low while `lor` is set |
| out_en | out | ref | output gate request |
| p[3:0], s | out | fb | program and swallow counter settings, N = 2P + S |
| lor | out | fb | loss of reference, latched |
| cal_fail | out | ref | the loop could not reach lock (search, acquisition time-out or repeated loss of lock) |

### Registers

| Address | Name | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0 | control | 0 start | read, write | 1 | low holds the sequencer in hold with the pump off |
| | | 1 out_en | read, write | 1 | output gate request, effective in lock |
| | | 2 spread | read, write | 0 | spread-spectrum request, effective in lock at N = 12 to 18 |
| 1 | divider | 3:0 P | read, write | 8 | clamped to 5 to 9 on write |
| | | 4 S | read, write | 0 | |
| 2 | status | 0 lock | read | 0 | |
| | | 1 lor | read | 0 | synchronised to the reference |
| | | 2 cal_fail | read | 0 | |
| | | 3 spreading | read | 0 | synchronised to the reference |
| | | 7:4 band | read | 8 | |
| 3 | band override | 3:0 code | read, write | 0 | |
| | | 4 enable | read, write | 0 | skips the search and uses the code |

A write of the divider or the band override restarts the sequence from hold, even when the value is unchanged. Writes in the first two reference cycles after the reset is released are lost, because the reference domain is still in reset.

## Start-up sequence

The sequencer starts from the power-on reset with `hold` asserted and the pump tri-stated. Times are in reference cycles of 4 ns, counted from the release of the reference domain's reset, which comes two cycles after `rst_n` rises.

| Cycles | State | hold | pump_en | lock | out_en | Events |
|---|---|---|---|---|---|---|
| 0 to 63 | bias | 1 | 0 | 0 | 0 | bias settles; the state also waits for P and S to reach the counters |
| 64 to 329 | search | 1 | 0 | 0 | 0 | one launch cycle, three steps of 40 cycles and two of 72, one cycle to leave |
| 330 to lock | acquire | 0 | 1 | 0 | 0 | windows of 32 cycles; lock after four exact windows in a row |
| from 459 | locked | 0 | 1 | 1 | `out_en` bit | the earliest lock, with the first window exact |

With a loop that settles within the first window, the sequence takes 1.842 us from the release of `rst_n` (lock case at tt, below), against the 2.2 us of the plan's budget. A write of P, S or the band override, a loss of lock, or `start` going high sends the sequencer back to bias. The outputs change on the clock edge that enters the new state, so the gate closes and the pump is tri-stated one cycle after the write strobe.

Lock needs the feedback count to equal 32 in four windows in a row. Once locked, lock is lost when one window is off by 2 or more, or when the difference between feedback and reference counts summed since lock reaches 2. The sum catches a lasting error of a few percent, which moves no single window by 2 (2.5% gives 31 or 32 counts a window).

### Failure

A loop that cannot reach its target ends in the failed state, with `cal_fail` set, vctrl held at vmid, the pump tri-stated and the gate closed. It stays there until a write of the divider or the band override, or `start` cleared and set again.

| Condition | Cycles | Result |
|---|---|---|
| the search ends on code 0 or 15 beyond its reach | end of search, cycle 330 | failed |
| no lock in acquisition | 512 after acquisition begins | failed |
| lock lost | | restart from bias, restart count plus one |
| lock lost with three restarts counted | | failed |
| lock held | 16384 (65.5 us) | restart count cleared |
| divider or override write, `start` low, reference returned | | restart count cleared |

A loop whose feedback stays 3% off in every band sets `cal_fail` 3.374 us after `rst_n` rises. One 0.4% off passes the lock windows and loses lock about every 3 us, and the fourth loss sets `cal_fail` (12.6 us at tt).

## Band search

Every step sets a code, lets the ring settle for 8 cycles, and counts fb edges over the next 32 cycles, or 64 in the last two steps. The target is 32 counts, or 64. Higher codes are slower, so a count at or above the target keeps the bit just tried.

| Step | Code tried | Cycles of the step | Decision |
|---|---|---|---|
| 0 | 8 | 0 to 7 settle, 8 to 39 count | count ≥ 32 keeps bit 3 |
| 1 | bit 2 added | same | keeps bit 2 |
| 2 | bit 1 added | same | keeps bit 1 |
| 3 | bit 0 added (an odd code) | 0 to 7 settle, 8 to 71 count | count ≥ 64 keeps it |
| 4 | neighbour of step 3's code: one up if its count was at or above 64, else one down | same | |

The target lies between the codes of steps 3 and 4, and the one whose count is nearer 64 wins. A count is good to one, so the two codes' errors are compared to within two counts (3.1%). On a tie the code that counted low wins, because the window pulls a band further up than down at ss. A wrong decision in an earlier step can only come from a code within one count of the target, and the binary steps then end with that code as step 3 or step 4. Step 4 measures code 0 when every earlier trial counted low, so a band 0 result always comes from a count.

`cal_fail` is set when code 0 or 15 wins with a count more than 6 away from 64. At ss the window pulls band 0 up by 10.1% and band 15 down by 8.2% from vmid (model parameter file of ss), which are 5.9 and 5.7 counts. With the count's own error of one, a count of 57 or 71 is beyond both, so the search never fails a band that reaches at ss. At tt and ff the window reaches further (12.3% to 15.7%), and an end band between the two reaches is failed there although it could lock. An end band just beyond its reach passes the search and is caught by the acquisition time-out. With the override enabled, the search is replaced by one cycle that loads the override code.

## Loss of reference

The detector runs on fb with its own reset, released by two fb edges. Every falling edge of the reference copies the fb domain's 3-bit Gray phase count into an echo register. An fb edge that finds the echo behind the phase has seen no falling edge since the fb edge before it. The flag is set on the third such edge in a row. It is latched until the sequencer, clocked again by the returned reference, acknowledges it, and the acknowledge clears it only on an fb edge that has seen a falling reference edge.

The phase count stops while the three-miss condition holds. A phase that ran on would come round to the stale echo every eight fb edges and read as a reference edge. That matters when the reference stops again during the acknowledge, because the reference domain then stops with the acknowledge raised.

The echo is compared with the phase without a synchroniser, because one more stage would move the flag a feedback cycle later. In lock the echo changes half a period away from the fb rising edge. The compare is sampled by the flag, one flop of the missed-edge shift register and the phase flops, of which only one changes on an edge, so the Gray count never takes a value between two steps. A toggle, which the echo replaces, shows nothing when two falling edges fall within one slow fb period during the search.

Times are in fb cycles of 4 ns in lock, counted from the last falling edge of the reference.

| Time | Reference stopped low | Reference stopped high |
|---|---|---|
| 0 | last falling edge | last falling edge |
| 0.5 | fb edge, edge seen | last rising edge, then fb edge, edge seen |
| 1.5, 2.5 | fb edges, missed | fb edges, missed |
| 3.5 | third miss: `lor` set, `pump_en` and `lock` low, phase held | same, 3.0 cycles after the last rising edge |

While the flag is set the band, `hold` and `out_en` stay as they were, so the ring runs on from the held control voltage. When the reference returns, the sequencer acknowledges the flag and restarts.

| Reference cycles after the first edge | Event |
|---|---|
| 1 to 2 | flag passes the reference-domain synchroniser |
| 2 | sequencer acknowledges: `hold` high, `out_en` low |
| 2 plus 2 fb edges | flag cleared in the fb domain |
| about 6 | cleared flag seen by the sequencer, which enters bias |
| about 6 plus the sequence | lock again |

With the reference back for only 14 ns (stopped low 500 ns before, `stop_in_ack` case at tt), times in locked fb cycles from the last falling edge before the second stop:

| Time | Event |
|---|---|
| before 0 | flag synchronised, sequencer acknowledges |
| 0 | last falling edge, then the reference stops with the acknowledge raised |
| about 0.5 | acknowledge reaches the fb domain on an edge that saw the falling edge: flag cleared |
| 3.48 | third miss: flag set again, phase held |
| until the return | flag held, no further change |

## Divider setting

A register write changes P and S in the reference domain. When no transfer is in flight and the staged value differs, the logic copies P and S into a staging register and toggles a request. The fb domain synchronises the request with two flops and loads `p` and `s` from the staging register on the next fb rising edge, which is the counters' terminal count. The staging register cannot change until the fb domain has answered, so the counters never see half of a write. The bias state waits until the counters hold the register values.

## Spread spectrum

The modulator (`pll_spread`) runs on fb beside the divider load and drives `p` and `s` while the
loop is locked with the `spread` bit set and N in 12 to 18. Its input word is x = N·2^23 - offset,
and the offset follows a triangle.

- The profile count r runs 0 to 3813 and back to 1 (7626 fb cycles), and the offset, 11·N·r in
  units of 2^-23 ring periods, is held in a 20-bit register that adds or subtracts 11·N every cycle.
- The first 23-bit accumulator subtracts the offset, so its borrow gives the integer part N - 1 or
  N. The second adds the first one's registered sum, and the borrow is delayed a cycle to match its
  carry. No path holds more than one 23-bit adder.
- The output is N - borrow + c2 - c2 delayed, within N - 2 to N + 1. It is registered on the fb
  rising edge as P and S, and a flop (`running`) selects it or the register's P and S for the
  counters.
- The offset held after fb edge j reaches `p` and `s` on edge j + 3, and the counters divide by it
  from edge j + 4. The module keeps `period_offset` for testbenches, registered with `p` and `s`.
  Read on an fb rising edge, it is the offset of the period that begins there, so that period's
  ideal length is N - period_offset/2^23 ring periods. It drives nothing and is removed in
  synthesis.

The spread bit and the sequencer's locked state each pass their own two-flop synchroniser. A
cleared bit turns the profile down, and the modulator stops after the period of r = 0. A locked
state gone stops it on the next fb edge after its synchroniser, and the counters take the
register's P and S on that edge. The loss-of-reference flag stops it on the edge that sets the flag,
through the flag's next state. After a stop by the flag the modulator waits for the locked state to
fall before it can start again, because the acknowledge clears the flag and drops the locked state
through two different synchronisers, and the flag may clear one fb edge first. The profile starts
from r = 0 with both accumulators cleared, and N is copied from the divider setting in the fb
domain, which cannot change while the loop stays locked.

The status bit `spreading` comes from an fb flop that is set when the profile starts and cleared
with `running`, through a two-flop synchroniser on the reference.

## Verification

The bench `logic` (`benches/logic.py`) compiles the RTL, the testbench `tests/logic/pll_logic_tb.sv` and the model `model/pll_model.sv` in Icarus Verilog 13, and runs one simulation a case with the model's parameter file of a corner. It prints `failures`, the number of failed checks over every case, and `reset_unknowns` from the reset testbench. A compile error, a missing file, a simulated time-out at 60 us, or a log that does not give its counts fails the bench with a non-zero exit.

| Case | Corners | Checks |
|---|---|---|
| lock | tt, ss, ff | lock from power-up at N = 16, then after writes of N = 10 and 19, each within 3 us; lock held for 2 us; clkout edges in 1 us within 2 of N × 250; counters, gate, pump, flags and status register; the band within two counts of 64 (3.1%) of the band nearest the target at vmid |
| dead_reference | tt | reference low from power-up: flag within 8 fb edges of reset release, pump off, no lock, hold on, gate closed; flag held until acknowledged when the reference starts; lock |
| stop_low, stop_high | tt | flag within 4 locked fb cycles of the last falling reference edge, pump off and lock low, band frozen, gate open through the stop; after the return the flag stays set until `hold` rises, gate closed; lock again |
| stop_in_ack | tt | reference stopped low for 500 ns, back for 14 ns and stopped for 3 us: the reference domain stops with the acknowledge raised, the flag is set within 4 cycles of the last falling edge and held to the return, and rises at most twice; lock again |
| cal_fail_high | tt | 500 MHz reference with N = 19: code 0 measured for a whole 72-cycle step, `cal_fail` after the five steps (264 cycles), stays in hold |
| cal_fail_low | tt | 125 MHz reference with N = 10: the same with code 15 |
| write_locked | tt | two divider writes a cycle apart while locked: gate closed within 3 cycles, restart from hold, lock at N = 11; band override set and cleared while locked: restart (without a search when set), lock; gate request cleared and set without losing lock; start cleared holds the sequencer in hold for 3 us, set again locks; P written as 3 reads back as 5 and locks at N = 10 |
| slip | tt | fb into the logic switched to a clock 2.5% slow, then 2.5% fast, while the model stays locked: lock drops within 1.5 us, restart from hold, lock again |
| fb_slow, fb_fast | tt | fb into the logic from a clock 3% slow (fast) from power-up, in every band: no lock, gate never open, `cal_fail` within 4 us and 512 cycles after the pump came on; stays failed in hold for 2 us |
| fb_drift | tt | the same 0.4% slow: lock asserted and lost four times, `cal_fail` with the fourth loss and within 25 us; stays failed |
| reach_fast | ss | reference 1.3% fast at N = 19, beyond band 0's reach: search ends on code 0 with `cal_fail`, no lock, stays failed; then code 0 forced by the override: vctrl reaches the top of the window, no lock, `cal_fail` 512 cycles after the pump came on |
| reach_slow | ss | reference 1.3% slow at N = 19: lock on code 0 within 3 us and held, clkout edges at N times the reference's own rate |
| spread | tt, ss, ff | lock at N = 16, 0x07 written: `spreading` within 8 reference cycles; for 6 us lock, `pump_en` and `out_en` high and `hold` and `lor` low, 2P + S within 14 to 17, every 1 us within 0.994 × 4000 - 2 to 4000 + 2 clkout edges; 0x03 written: `spreading` low within the time spent spreading plus 16 cycles, then P = 8, S = 0 held and 4000 ± 2 edges in 1 us; lock held throughout and no clkout high or low time under 40% of the nominal period |
| spread_restart | tt | N = 13 written while spreading: gate closed within 3 cycles, P = 6 and S = 1 from the search to lock, lock within 3 us, spreading again with 2P + S within 11 to 14; N = 19 written with the bit set: lock in integer mode, `spreading` stays 0, P = 9 and S = 1; N = 16, then the reference stopped low while spreading: flag within 4 cycles, P = 8 and S = 0 on the flag's edge, lock and spreading again after the return |
| spread_unit | none | `pll_spread` alone on an ideal 250 MHz clock (`tests/logic/pll_spread_tb.sv`), two profile periods at N = 12, 16 and 18: the modulator sets the counters 3 edges after the profile starts, r repeats every 7626 cycles, the offset equals 11·N·r, N_out within N - 2 to N + 1, `period_offset` equal to the offset 3 edges before, the summed error of N_out against N - period_offset/2^23 within ±1, the mean within 2/15252 of N(1 - 41943/2^24); N = 10, 11 and 19 never start; a clear at r = 3813 returns to 0 in 3813 cycles and stops after that period; set again while falling, the profile turns up at 0; an abort stops it on the edge after the synchronised abort, the flag on its own edge, and no restart follows until the locked state has fallen |

Every case also checks that `p` and `s` change only at an fb rising edge and only to a value the divider register held or, while the modulator runs, one within N - 2 to N + 1 of its N, that no output is unknown after reset, that `pump_en` and `lock` are low at every sample while `lor` is set (0.1 ns after every clock edge and every change of the flag), and that the model's vctrl stays inside its window while the pump runs. The cases without a stop check that `lor` never rises.

The reset testbench (`tests/logic/pll_logic_reset_tb.sv`) holds `rst_n` low with every other input unknown for 50 ns, then toggling at random (seed 7) for 100 ns, and releases it in three scenarios: both clocks running, feedback stopped, and reference stopped. It samples every output each 0.5 ns from the assertion of the reset to 3.4 us after the release, and counts the samples with an unknown bit.

## Results

`signoff sim signoff/pll.toml logic --corner tt` on the work tree of the acquisition time-out (run `logic-final`) printed `failures = 0` and `reset_unknowns = 0`, so both rows (`logic_bench`, `logic_reset`) are met. The loop is the model on its committed parameter files of tt, ss and ff. The figures below are from the case logs of that run.

| Case | Failed checks | Figures |
|---|---|---|
| lock at tt | 0 of 29 | lock 1.842 us from power-up at N = 16 (band 2), 1.839 us after N = 10 is written (band 8), 1.967 us after N = 19 (band 1) |
| lock at ss | 0 of 29 | 1.970 us (band 1), 1.839 us (band 4) and 2.351 us (band 0, 8.9% below the target at vmid) |
| lock at ff | 0 of 29 | 1.970 us (band 6), 1.839 us (band 15) and 1.839 us (band 3) |
| dead_reference | 0 of 15 | lock 1.883 us after the reference starts |
| stop_low | 0 of 24 | flag 3.52 locked fb cycles after the last falling reference edge, lock 1.995 us after the return |
| stop_high | 0 of 24 | flag 3.52 cycles, lock 1.869 us after the return |
| stop_in_ack | 0 of 24 | flag cleared once while the reference was back, set again 3.48 cycles after its last falling edge and held; lock 1.979 us after the return |
| cal_fail_high | 0 of 11 | search ends on code 0 with `cal_fail` |
| cal_fail_low | 0 of 11 | search ends on code 15 with `cal_fail` |
| write_locked | 0 of 53 | lock 1.855 us after the two writes, 0.791 us with the override |
| slip | 0 of 30 | feedback 2.49% slow and 2.51% fast, lock dropped 299 ns after each |
| fb_slow, fb_fast | 0 of 10 each | `cal_fail` 3.374 us after reset release, 512 cycles after the pump came on |
| fb_drift | 0 of 10 | lock asserted and lost four times, `cal_fail` 12.6 us after reset release |
| reach_fast | 0 of 13 | search ends on code 0 with `cal_fail` 1.305 us after the write; with code 0 forced, vctrl held at 0.450 V and `cal_fail` after 512 cycles |
| reach_slow | 0 of 13 | lock on code 0 1.862 us after the write, vctrl at most 0.431 V |

The reset testbench gave no unknown sample in any of its three scenarios.

The spread-spectrum cases come from run `ssc-logic` (`signoff sim signoff/pll.toml logic` on the work
tree that added the modulator), which printed `failures = 0` and `reset_unknowns = 0` with every
earlier case as above.

| Case | Failed checks | Figures |
|---|---|---|
| spread at tt | 0 of 22 | `spreading` read 5 cycles after the write; 3999 down to 3992 clkout edges a microsecond over the 6 us; `spreading` low 1515 cycles after 0x03, after 1508.5 cycles of spreading; 4000 edges in the next microsecond; shortest clkout high or low time 123.0 ps |
| spread at ss | 0 of 22 | 5 cycles; 4000 down to 3993 edges; low 1514 cycles after 0x03, after 1508.5; 4000 edges; 123.8 ps |
| spread at ff | 0 of 22 | 6 cycles; 3999 down to 3993 edges; low 1514 cycles after 0x03, after 1509.5; 4001 edges; 122.1 ps |
| spread_restart | 0 of 46 | lock 1.838 us after N = 13, 1.839 us after N = 19 and 1.967 us after N = 16; flag 3.50 cycles after the last falling edge while spreading; lock 1.867 us after the return |
| spread_unit | 0 of 35 | summed error within 0.99998 at N = 12, 16 and 18; mean ratio 11.969971, 15.960005 and 17.955022 against 11.970000, 15.960000 and 17.955000; first ratios at N = 16 are 16, 15, 17 and 16 |

The flow bench on the same work tree (run `ssc-flow`) met both timing rows. Setup slack was 40 ps at
the slow library and 334 ps at the fast one, hold slack 47 ps and 19 ps, with no routing or antenna
violation. The block grew to 29.9 µm square with 301 µm² of cells (46%). The worst setup path runs
from the offset register through the first accumulator's subtract, which the flow maps to one chain
of full adders of about 1.15 ns. A carry-select split of the two accumulators would be the first step
if that margin is needed.

In every lock case the band is the one nearest the target at vmid. The lock at tt and N = 16 is the sequence itself (bias, five steps and four windows) with no acquisition transient, and ss and ff at N = 16 take one more window.

With the planted fault `logic_lor_late_flag` applied to a copy of the project (run `logic-fault`, one case at a time), the flag came 4.52 locked fb cycles after the last falling edge in both stop cases and 4.46 cycles in `stop_in_ack`, 0.46 to 0.52 cycles past the 4-cycle limit. Each of the three cases counted one failed check and the bench printed `failures = 3`, so `logic_bench` is missed.

The stronger checks were also run against single changes in a copy (runs under `logic-mut`). With `pump_en` no longer gated by the flag, `stop_low` failed both the level check and the pump check at the end of the stop. The earlier detector gave 98 rises of the flag in `stop_in_ack` and failed two checks. The earlier RTL failed `fb_slow` (no `cal_fail` in 4 us), `fb_drift` (8 losses of lock in 25 us and no `cal_fail`) and `reach_fast`.

## Synthesis and lint

`yosys -p "read_slang rtl/*.sv --top pll_logic; synth -top pll_logic"` (Yosys 0.69, TMPDIR=/tmp) reads the RTL with no error or warning and infers no latch (`select -assert-none t:$dlatch t:$_DLATCH*` passes). The generic netlist has 1590 cells, of which 287 are flip-flops (with the spread-spectrum modulator, which added 113). It has 826 cells and 174 flip-flops without it. `verilator --lint-only -Wall rtl/*.sv --top-module pll_logic` (Verilator 5.046) is clean. The waivers are on the unused write-data bits 7:5 in `pll_regs` and on `period_offset` in `pll_spread`, which only testbenches read.

## Open points

- The compare of the echo in the loss-of-reference detector is an asynchronous path into the flag, one flop of the missed-edge shift register and the three phase flops, which the flow must treat as a false path.
- A feedback more than three times the reference (a count above 96 of 32) looks like a lost reference. At 250 MHz the fastest band gives 2.53 times at vmid and N = 10 (model parameter file of ff).
- Where the target lies within about half a count of the middle between two bands (4.0 GHz between bands 2 and 3 at tt), the fine steps can choose either band from one run to the next. Both reach the target.
- The negative-edge synchronisers and the positive-edge reads leave half a reference period (2 ns) for the Gray-to-binary conversion.
