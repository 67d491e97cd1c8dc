# Detector threshold under mismatch

## What failed

The divider stage is a pulse-width threshold placed about 0.5 ps above the reset pulse, which is about 28 ps wide. Both are set by different devices, so a threshold offset of 15 mV/sqrt(nfin) moves one against the other by several ps. With seeds 1 to 3 at tt the down branch fires for 14 to 34 ps at zero phase error. The last trim also used 21.5 nm and 23 nm channels, which a fixed-pitch gate cannot draw.

A margin of three sigma needs the in-phase excess (reset pulse against threshold) held to within about 0.5 ps sigma, since the in-phase on-time may reach 2 ps and the total dead zone 3 ps. Comparing two delays near 28 ps to that precision would take hundreds of fins.

## What was tried

We tried to decide in-phase suppression with short delays instead. The second divider device was gated by the other branch's state (an inverter of its core node), so a branch's level node is clamped as soon as the other input has arrived and its passed pulse is only the phase difference. All runs are scratch runs of the pump bench at tt on the schematic, nominal devices, with the pump of two 42 nm devices (see Fixed charge per pump pulse). Charges are on-time at 40 uA.

| Attempt | Change | At 10 ps error | At 30 ps error | Result |
|---|---|---|---|---|
| 1 | state inverter 2 fins, pull-up 3 fins, clamp 4 fins | none | 28 ps | dead zone over 20 ps, the level node rises too slowly behind the core node |
| 2 | state signal from a replica of the modified inverter | none | 34 ps (rvt clamp: down fires at -10 ps only) | dead zone near 20 ps |
| 3 | replica, pull-up 4 to 5 fins, rvt clamp | 30 ps | 52 ps | down branch fires 10 ps in phase |
| 4 | plain state inverter, pull-up 6 to 8 fins, clamp 6 fins | 0 to 19 ps | 40 to 50 ps | dead zone 4 to 10 ps a side, the clamp does not pull the level below the buffer threshold before the reset |
| 5 | pull-up 4 fins, clamp 12 to 16 fins | none | 4 to 32 ps | dead zone over 20 ps |

In every attempt the clamp either came too late, so the whole reset pulse passed once a branch fired, or too early, so small errors passed nothing. The core node falls in about 20 ps at 0.7 V, and both the level node and the state signal wait on it.

## Drawable threshold

Every channel is now 21 nm, and the threshold is placed with fins, flavours and the first buffer inverter. We re-centred both branches with the pump of two 42 nm devices and the six-stage up chain (see Fixed charge per pump pulse). Scratch runs of the pump bench, nominal devices, points 0 to ±3 ps. The table gives the smallest phase error at which each branch delivers more than about 5 ps of charge.

| Attempt | Up side | Down side | Up fires from (tt, ss, ff) | Down fires from (tt, ss, ff) |
|---|---|---|---|---|
| 1 | old trims (21.5 nm pull-up) | old trims (23 nm divider) | in phase, in phase, 1 ps | 1, 2, 1 ps |
| 2 | three-lvt divider | three-lvt divider | in phase (tt, ss), 0.5 ps (ff) | in phase (tt, ff), 1 ps (ss) |
| 3 | lvt and lvt divider | rvt and rvt divider | 3, over 3, over 3 ps | 2, 3, 2 ps |
| 4 | lvt and rvt divider | pull-up 3 and 4 fins | 2, 2, over 3 ps | in phase at every corner |
| 5 | lvt and lvt, pull-up 4 and 4 | rvt and sram divider | over 3 ps | in phase (tt, ss), 0.5 ps (ff) |
| 6 | lvt and rvt, pull-up 4 and 6 | rvt and rvt, sram pull-up in the first buffer | 0.5, 1, 3 ps | 0.5, 1, 0.5 ps |
| 7 | pull-up 5 and 5 | slvt pull-down in the first buffer | in phase (tt, ss), 0.5 ps (ff) | in phase at every corner |
| 8 | pull-up 5 and 6 | rvt and sram, lvt first buffer | in phase (tt, ss), no operating point at ff | in phase (tt), 0.5 ps (ss) |
| 9 | rvt and rvt, pull-up 4 and 4, sram first buffer | as 6 | in phase (tt, ss), 0.5 ps (ff) | 1, 2, 1 ps |
| 10 | rvt and rvt, pull-up 3 and 3, sram first buffer | as 6 | over 3 ps | 2, 3, 2 ps |
| 11 | as 6 with an rvt first-buffer pull-up | as 6 | in phase (tt, ss), 1 ps (ff) | 0.5, 1, 0.5 ps |

Attempt 6 is the detector now. A lower threshold in the divider (lvt over rvt) narrows the up branch's spread over corners from about 3 ps to about 1 ps, and an sram pull-up in the down branch's first buffer lowers its trip point by less than a fin would. The up threshold still moves by about 2.5 ps between tt and ff, because one fin in the pull-up shifts it by 1 to 2 ps at tt and by up to 2.5 ps at ff. The branches also pull on each other through the reset NOR, so a change on one side moved the other by up to 1.5 ps (attempt 10).

## Four times the fins

The offset sigma falls with the square root of the fin count, so we tried every device from the precharged stages to the second buffer stage of each chain at four times its fins, which halves the sigma. The up side kept its ratios. The down side's modified inverter pull-up was re-centred at 10 and 8 fins instead of four times 3 and 3. Pump bench at tt on the schematic, run `pfdatt-tt`. The table gives the smallest phase error on the bench's grid (1, 2, 3, 5 and 10 ps) at which each branch delivers more than about 5 ps of charge.

| Devices | In-phase | Dead zone | Up fires from | Down fires from |
|---|---|---|---|---|
| nominal | 0.00 ps | 6.69 ps | 2 ps | 10 ps |
| seed 1 | 0.00 ps | 5.51 ps | 3 ps | 5 ps |
| seed 2 | 0.00 ps | 7.27 ps | 5 ps | 5 ps |
| seed 3 | 0.00 ps | 5.36 ps | 3 ps | 5 ps |
| seed 4 | 0.00 ps | 6.47 ps | 2 ps | 10 ps |
| seed 5 | 0.00 ps | 4.94 ps | 3 ps | 5 ps |

No branch fires in phase in any seed (the largest in-phase on-time is 7.5e-6 ps), so inphase_pulse is met at tt. Both thresholds now sit above the reset pulse, though, and dead_zone is missed at 7.27 ps (seed 2). The other rows at tt:

| Row | Figure | Limit |
|---|---|---|
| static_phase_error | 5.04 ps (seed 4) | at most 80 ps |
| guard_cut | 385.6 ps | at most 1000 ps |
| pump_linearity | 439.1% | at most 20% (stretch) |

At zero phase error the detector draws 4.07 µW, about twice the 2.03 µW of attempt 6 (run `pump2/pump_tt`, schematic).

Most of the dead zone is a shift of the centre and not spread, since nominal devices already give 6.69 ps. With its ratios unchanged the up branch now starts at 2 ps instead of 0.5 ps, and the re-centred down branch at 10 ps. Re-centring both would have to take each threshold down by several ps at every corner, while the up branch alone still starts anywhere from 2 to 5 ps over the seeds, which uses most of the 3 ps the dead zone allows. We did not run ss and ff, and the detector was restored to attempt 6.

## Status

The lengths are fixed and the detector is attempt 6, re-centred for nominal devices at tt, ss and ff. The mismatch failure is not solved. Four times the fins removed the in-phase pulse at tt but opened the dead zone to 7.27 ps (run `pfdatt-tt`), so it was not kept. Pump bench on the schematic, run folders `pump2/pump_tt`, `pump_ss` and `pump_ff`:

| Corner | Nominal in-phase, dead zone | Worst over the seeds, in-phase and dead zone |
|---|---|---|
| tt | 0.89, 0 ps | 20.9 ps (seed 2), 2.09 ps (seed 4) |
| ss | 0.16, 0.04 ps | 27.7 ps (seed 1), 3.05 ps (seed 4) |
| ff | 0.06, 2.07 ps | 17.3 ps (seed 2), 8.07 ps (seed 2) |

One branch fires in phase in four of the five seeds at every corner, so the inphase_pulse row is missed at tt, ss and ff, and the dead_zone row is missed at ss and ff. The static phase error stays at 16 ps or less.
