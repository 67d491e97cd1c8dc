# Jitter budget: lines the tests did not hold

## What failed

Four lines of the budget could be broken one at a time with every unit test still passing: the one-sided density of the detector and divider edge noise halved, the variance of the kit inverter's edge doubled, the pump's on and tri-state weights swapped, and the L curve of the total not halved. The pump's on-time was the plan's 2 ps figure and not a measurement.

## Cause

The tests checked the budget's sums and its ring terms, but no test gave these lines a signal with a known answer. The gate and pump terms add less than 0.1 ps at tt, so a factor of 2 in them never showed in a figure. The tests also compared densities in A²/Hz and times in seconds with pytest's `approx`, which passes anything within an absolute 1e-12 unless told otherwise, so those comparisons held nothing.

While writing the gate test we found a swapped edge. The noise run with the inverter's input high measures the NMOS that pulls its output down, but its variance was paired with the delay of the rising output edge, and the PMOS run with the falling one. At tt the two delays differ by only 0.1 ps, so the figure hardly moved.

## Fix

Each line is now a function with a known-answer test:

| Line | Known answer |
|---|---|
| `edge_phase_density` | white edge noise sampled once a reference cycle and passed flat from 10 kHz to f_ref/2 returns σ·√gates, and a periodogram of a random edge sequence gives the same one-sided density |
| `edge_variance` | the charge of a white current of one-sided density S over the delay, drawn 20000 times, has a time variance of S·t_d/(2·I²) |
| `gate_delays`, `gate_noise`, `gate_edge_jitter` | with made-up runs whose rising and falling delays and PMOS and NMOS noise all differ, in both orders, the variance pairs each edge with the device that drives it |
| `pump_weighted` | a quiet and a loud state, in both orders, mix as (1 − d) and d |
| `single_sideband` | S_phi = 2·10⁻¹⁰ rad²/Hz reads -100 dBc/Hz, every drawn curve (the total too) integrates to its own figure, and the resistor curve sits at 4kTR through the C2 pole |

Each of the four lines, broken alone, and the swapped edge now fail the suite (checked by editing a copy of the bench). The test file compares with an absolute tolerance of zero unless it names one.

The gate noise runs are named by the output edge they drive (`gate_noise_rising` holds the input low). The pump's on-time comes from the pump bench's phase run at zero error on the nominal devices, in the estimate's own run folder: the in-phase charge at the pump bench's 40 µA, over the loop's pump current. At tt that is 1.17 ps against the 2 ps assumed before.
