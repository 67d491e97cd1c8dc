# Ring oscillator

## Design

The ring (`spice/ring.sp`) has four pseudo-differential stages. Each stage is two slvt inverters (8-fin PMOS, 6-fin NMOS) and a cross-coupled slvt pair of 2 fins that holds the two outputs complementary. The inputs of stages 2 to 4 are crossed and those of stage 1 are not, so the ring has one differential inversion and oscillates differentially. Every stage device uses l = 42n, since flicker noise sets the ring's phase noise and the stages are fast enough at that length.

The NMOS sources of all stages share the node vbot, which is the starving point. The mirror gates sit on nbf, which is the gate voltage of the ring's rvt diode behind a 4 MOhm and 2 pF low-pass (20 kHz), so the bias block's noise is removed above the loop bandwidth. A 4-fin slvt floor device on nbf sinks about 60 uA, which changes little with temperature (see `ring-range-temperature.md`). A differential pair of 64-fin slvt devices compares vctrl with vref (a 31 uA divider at 0.325 V for vdd = 0.7 V) and steers two 40 uA tails that are joined by 1.8 kOhm of degeneration. The reference side is returned into vbot by an lvt PMOS mirror, so the ring draws the floor plus the vctrl side of the tails, and higher vctrl gives higher frequency (see `ring-gain.md`).

Each of the eight stage outputs carries a binary bank of 0.748, 1.496, 2.992 and 5.984 fF (scaled by `cap_scale`). Each capacitor is switched at its bottom plate by an rvt NMOS of 1, 2, 4 or 8 fins with its gate on the band bit, and each bottom plate has a 10 MOhm leak to vss (see `ring-band-bank.md`). Code 0 switches nothing in and is the fastest band.

The stage-4 outputs drive two skewed inverters, a small cross-coupled pair and a final inverter of 4 fins on each side, giving full-swing clkp and clkn (see `ring-buffer-swing.md`).

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V nominal |
| vctrl | input | control voltage, window 0.20 to 0.45 V |
| ibias | input | 10 uA sourced by the bias block into the diode Nbias |
| band0..band3 | input | full-swing band code, high switches a capacitor in |
| clkp, clkn | output | complementary full-swing clock |

## Start-up

The common mode of the four stages is a latch, so the ring can also rest with stages 1 and 3 high and stages 2 and 4 low, or the reverse. In that state no stage has gain and a small offset decays. The start-up aid takes the ring out of either state by itself (see `ring-start.md`).

- A four-high stack of 1-fin rvt NMOS on s1p, s1n, s3p and s3n pulls sense1 down against 200 kOhm in latch state 1. A stack on s2p, s2n, s4p and s4n does the same for sense2 in latch state 2.
- A minimum inverter on each of sense1 and sense2 drives the aid gate held1 or held2 to the rail.
- The aid of stage 1 is a 4-fin slvt NMOS stack from s1p to vss, gated by held1 and s1n. The aid of stage 2 is the same on s2p, gated by held2 and s2n. Dummies give s1n and s2n the same load.

While the ring runs, stage 3 lags stage 1 by a quarter period, so one output of the later stage is low whenever the earlier stage crosses, and the stacks barely conduct. The aid pulls only in the direction of the stage's own cross-coupled pair, so it cannot stop a running ring. The power deck no longer holds a stage node off balance to start the ring.

## Bias start-up

The bias filter would take tens of microseconds to settle from a supply ramp, so two RC timers that rise from zero with the supply bring nbf up. Until `fast` falls (25 ns at tt) a 160-fin replica of the diode at 5 uA a fin holds ibias through a transmission gate and charges the filter capacitor through a bypass from ibias to nbf. Until `slow` falls (150 ns at tt) the bypass stays closed with the replica off, so the diode alone trims nbf. The bypass then opens and the filter alone feeds nbf. A run that starts from an operating point starts with both timers settled. The sequence, the leakage into nbf and the settling times are in the engineering note "Ring bias filter".

## Bench

`benches/ring.sp` feeds the ring from the bias block, drives vctrl through 1 kOhm with 0.78 pF (`cap_scale`) to ground and the band bits through 2-fin inverters. Each output carries 4 fF and a 4-fin inverter. Codes 0 to 7 are run at five points over the window and codes 8 to 15 at its ends, with code 15 also at vmid. Every tuning run starts from latch state 1 with 1 mV between the sides (see `ring-cold-tuning.md`). The start cases are both latch states in bands 0 and 15 with 1 mV between the sides, and a 2 ns supply ramp from zero in bands 0 and 15 with each n side 1 mV above its p side.

`benches/ring_tuning.py` takes each frequency from clkp's rising crossings of vdd/2 after 1 ns and fails unless the periods agree within 5%. It prints these figures:

| Figure | Meaning | Row |
|---|---|---|
| `fmin_ghz` | lowest frequency over every band and the window | range_low, range_low_temp |
| `fmax_ghz` | highest frequency over every band and the window | range_high, range_high_temp |
| `overlap_pct` | smallest of 100·(f_hi(k+1) − f_lo(k))/f_lo(k) over adjacent codes | band_overlap, band_overlap_temp |
| `f0_vmid_ghz`, `f15_vmid_ghz` | codes 0 and 15 at vmid | |
| `kvco_ghz_v` | gain where the band that holds 4.0 GHz crosses it, nearest vmid | |
| `kvco_vctrl_v` | control voltage of that crossing | |
| `start_ns` | slowest start over the six start cases, 1000 if one never starts | ring_start |
| `aid_run_mv` | highest aid gate voltage over the tuning runs after 1 ns | |

A start is the first rising edge from which the clock runs steadily to the end of the run, counted from the release of the latch or the end of the ramp. A corner with its two temperature ends takes about 8 minutes on three threads.

## Results

All figures are from the schematic, bench `ring` run by `signoff sim signoff/pll.toml ring --corner C` with the bias filter in place, run folders `ringbias/a1-ring-tt`, `a1-ring-ss`, `a1-ring-ff` and `a1-ring-ff125` (see the engineering note "Ring bias filter"). Each corner is also run at -40 C and 125 C for the temperature rows. The ss and ff runs were stopped before their repeat of the corner's own temperature, and their figures come from the bench's post script on the finished runs.

| Figure | Unit | Limit | tt | tt, -40 C | tt, 125 C | ss | ss, -40 C | ff | ff, 125 C |
|---|---|---|---|---|---|---|---|---|---|
| fmin_ghz | GHz | at most 2.5 | 1.513 | 1.451 | 1.607 | 1.111 | 1.036 | 2.129 | 2.377 |
| fmax_ghz | GHz | at least 4.75 | 6.122 | 6.125 | 6.004 | 4.914 | 5.079 | 7.365 | 7.226 |
| overlap_pct | % | at least 3 | 13.4 | 15.8 | 8.1 | 4.1 | 9.1 | 20.4 | 11.2 |
| f0_vmid_ghz | GHz | | 5.437 | 5.379 | 5.470 | 4.516 | 4.574 | 6.354 | 6.554 |
| f15_vmid_ghz | GHz | | 1.725 | 1.677 | 1.781 | 1.226 | 1.192 | 2.442 | 2.631 |
| kvco_ghz_v | GHz/V | | 4.77 | 5.63 | 3.58 | 3.21 | 4.92 | 6.22 | 3.68 |
| start_ns | ns | at most 5 | 1.61 | 1.61 | 1.50 | 2.85 | 2.96 | 0.77 | 0.73 |
| aid_run_mv | mV | | 5.0 | 4.7 | 28.4 | 5.6 | 4.7 | 20.8 | 126 |

The ss corner is at 125 C and the ff corner at -40 C, so those columns stand for both. The tightest margins are still the overlap at ss (4.1% against 3%) and fmax at ss (3.5%). The slowest start at every corner is now the supply ramp, which waits for the bias precharge. Without the filter the latch cases were slowest (0.54 to 1.17 ns). With the filter and the widened core the ring starts within 2.93 ns at ss and -40 C and within 0.89 ns at ff, 0.665 V and 125 C (runs `x-cold-ss-ring` and `x-hot-ff-ring` of 71c39b6, see the engineering note "Benches at the crossings"). The aid gate rises at ff and 125 C in short pulses at the crossings of vctrl = 0.20 V runs, with a mean below 20 mV. It then pulls the way the cross-coupled pair pulls, and the periods stay within the 5% check.

The power deck, which starts the whole PLL from a supply ramp without a kick, ran at 4.752 GHz and gave 0.395 mW at tt before the bias filter was added (run `ring-start/power-tt6`). It has not been rerun with the filter, whose precharge replica draws about 0.6 mA for the first 25 ns of that deck.

The band that holds 4.0 GHz is code 3 at tt, code 1 at ss and code 6 at ff, and its frequency against vctrl is given below (GHz, from the runs before the bias filter, which moved the ranges by less than 0.5%).

| Corner, band | 0.200 V | 0.2625 V | 0.325 V | 0.3875 V | 0.450 V |
|---|---|---|---|---|---|
| tt, 3 | 3.450 | 3.627 | 3.917 | 4.215 | 4.439 |
| ss, 1 | 3.589 | 3.743 | 3.944 | 4.145 | 4.307 |
| ss at -40 C, 1 | 3.455 | 3.620 | 3.949 | 4.256 | 4.400 |
| ff, 6 | 3.426 | 3.565 | 3.917 | 4.306 | 4.585 |

## Open points

- The gain at the 4.0 GHz band spreads from 3.2 GHz/V at ss to 6.2 GHz/V at ff, around the 4 GHz/V that the filter was sized for.
- Only the schematic has been simulated. Wire loads are the 0.15 fF estimate on every local net.
