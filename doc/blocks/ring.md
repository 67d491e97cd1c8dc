# Ring oscillator

## Design

The ring (`spice/ring.sp`) has four pseudo-differential stages. Each stage is two slvt inverters of 6 fins and a cross-coupled slvt pair of 2 fins that holds the two outputs complementary. The inputs of stage 1 are crossed, so the even ring oscillates differentially. Every stage device uses l = 42n, since flicker noise sets the ring's phase noise and the stages are fast enough at that length.

The NMOS sources of all stages share the node vbot, which is the starving point. Nfix sinks 120 uA from vbot (12x ibias). A differential pair compares vctrl with vref (a divider at 0.325 V for vdd = 0.7 V) and steers an 80 uA tail. The reference-side current is mirrored by a PMOS pair back into vbot. The ring therefore draws a 40 uA floor plus the part of the tail taken by the vctrl side, and higher vctrl gives higher frequency. A 1.2 kOhm resistor between the two halves of the tail spreads the steering over the window. vbot sits between about 0.2 V and 0.37 V, so the ring is starved more than lightly. That was needed to keep the band span at or above 25% at ss (see `ring-tuning-spread.md`).

Each of the eight stage outputs carries a binary bank of 0.55, 1.1, 2.2 and 4.4 fF (scaled by `cap_scale`). Each capacitor is switched at its bottom plate by an rvt NMOS of 1, 2, 4 or 8 fins with its gate on the band bit. Code 0 switches nothing in and is the fastest band. The bottom plates have 10 MOhm leaks to vss for the operating point (see `ring-band-bank.md`).

The stage-4 outputs drive two skewed inverters, a small cross-coupled pair and a final inverter of 4 fins on each side, giving full-swing clkp and clkn (see `ring-buffer-swing.md`).

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V nominal |
| vctrl | input | control voltage, window 0.20 to 0.45 V, about 1.5 fF |
| ibias | input | 10 uA sourced by the bias block into the diode Nbias (about 0.45 V at tt) |
| band0..band3 | input | full-swing band code, high switches a capacitor in |
| clkp, clkn | output | complementary full-swing clock |

The vctrl input capacitance was measured at tt with band 3 by ramping vctrl 50 mV in 2 ns while the ring runs. It is 1.45 fF at 0.20 V, 1.31 fF at 0.30 V and 1.04 fF at 0.40 V. It is counted in the filter's C2 of 0.78 pF, where it is 0.2%.

## Bench

`benches/ring.sp` drives vctrl through 1 kOhm with 0.78 pF (`cap_scale`) to ground and the band bits through 2-fin inverters. Each output carries 4 fF and a 4-fin inverter. A resistor from vdd stands in for the bias block. For each code at vctrl 0.20 and 0.45 V, and codes 0 and 15 also at 0.325 V, one transient of 5.5 ns is run. The frequency is taken from clkp's rising crossings of vdd/2 over three periods after 2 ns. The ring starts on numerical noise alone, which takes up to 1.5 ns at band 15 (ss, 0.20 V). Any point without a steady oscillation makes the deck exit with status 1 and print no figures. The deck also writes `ring_tuning.csv`, which `tools/plot_tuning.py` turns into `doc/img/tuning_tt.png`. A corner takes about 4 minutes on one thread.

`overlap_pct` is the smallest of 100·(f_hi(k+1) − f_lo(k))/f_lo(k) over adjacent codes, which is negative where bands leave a gap. `kvco_ghz_per_v` is the mean slope over the window of the band whose centre is nearest 4.0 GHz.

## Results

All figures are from the schematic, bench `ring` run by `signoff sim` at each corner.

| Figure | tt | ss | ff | ss, -40 C | ff, 0.665 V, 125 C | Limit |
|---|---|---|---|---|---|---|
| fmin_ghz | 1.596 | 1.226 | 1.987 | 1.336 | 2.123 | at most 2.5 |
| fmax_ghz | 6.201 | 4.952 | 7.241 | 5.782 | 6.496 | at least 4.75 |
| overlap_pct | 26.1 | 12.1 | 42.6 | 15.5 | 25.0 | at least 3 |
| f0_vmid_ghz | 5.311 | 4.468 | 5.801 | 5.122 | 5.740 | |
| f15_vmid_ghz | 1.924 | 1.405 | 2.485 | 1.558 | 2.560 | |
| kvco_ghz_per_v | 5.50 | 3.73 | 7.03 | 4.37 | 5.02 | |
| band of kvco | 3 | 1 | 6 | 2 | 5 | |

The tightest margins are fmax at ss (4%) and fmin at the fast, hot, low-supply crossing (15%). The band span over the window is 26 to 28% at ss, 39 to 43% at tt and 54 to 59% at ff, and it is nearly the same for every band at one corner, so Kvco/f is nearly constant across bands. The tuning curves at tt are in `doc/img/tuning_tt.png`.

At tt, 4.0 GHz is reached in band 3 at vctrl = 0.320 V, and 4.75 GHz in band 1 at 0.314 V. The frequency of the 4.0 GHz band of each corner against vctrl is given below. These points come from a scratch sweep of the same circuit, drivers and loads as the bench (four periods after 1.2 ns).

| Corner, band | 0.200 V | 0.275 V | 0.325 V | 0.375 V | 0.450 V |
|---|---|---|---|---|---|
| tt, 3 | 3.372 | 3.684 | 4.035 | 4.387 | 4.746 |
| ss, 1 | 3.501 | 3.761 | 3.982 | 4.201 | 4.432 |
| ss, 3 | 2.806 | 3.017 | 3.209 | 3.387 | 3.584 |
| ff, 6 | 3.068 | 3.340 | 3.814 | 4.326 | 4.825 |
| ff, 3 | 3.785 | 4.113 | 4.685 | 5.299 | 5.895 |

Frequencies are in GHz. The local gain at vmid of the 4.0 GHz band is 7.0 GHz/V at tt, 4.4 GHz/V at ss and 9.9 GHz/V at ff, against the 4 GHz/V that the loop filter was sized for. The loop must be checked with these values.

At 4.75 GHz (tt, band 1, 0.314 V) the bench supply draws 0.24 mA (0.17 mW), load inverters and bias resistor included, well inside the 2.0 mW budget.

## Open points

- Kvco at tt is 1.4 to 1.8 times the planned 4 GHz/V. Lowering it further cuts the band span at ss below 25%.
- The ring has no start-up kick. From its balanced operating point it needs up to 1.5 ns to start in the bench, and a loop deck must allow for that.
- Only the schematic has been simulated. Wire loads are the 0.15 fF estimate on every local net.
