# Loop bench: lock wander at tt with the widened ring

## What failed

After the ring core was widened, the settling run at tt hunted by more than before. The peak-to-peak phase error over its last 20 reference cycles was 5.37 ps against the project's 5 ps row (`lock_wander`) in the clean-clone CI run of d792dab and in the spec run of ff9b9cc. The work-tree run `held-tt` on the same circuits gave 4.79 ps, and the clean-clone run of 44f701a gave 3.96 ps on the earlier ring. At ss and ff the row is met (2.74 and 1.92 ps), and the largest sideband at tt is -37.4 dBc, inside its -35 dBc row. Every figure is from the schematic.

## Cause

We reran the loop bench at tt on the present circuits (work-tree run `w0-tt`, schematic). Its settling run reads 4.58 ps. The three runs of these circuits (5.37, 4.79 and 4.58 ps) differ only in how the held start was solved, so the row moves by 0.8 ps with the start state alone. The settling deck of `w0-tt` was rerun with `up`, `dn` and the pump's stack nodes saved (scratch run `s0-base`), which reproduced 4.58 ps exactly. The charge of each reference cycle is C1 times the change of vc1 plus C2 (0.78 pF with the ring input) times the change of vctrl, from half a period before the reference edge to half a period before the next, given as time at 40 uA (`tools/hunt_charge.py`).

The loop rests inside a dead band of 2.1 ps between the down threshold (-1.6 ps) and the up threshold (+0.5 ps). It does not repeat one pattern. Quiet stretches of 5 to 10 cycles, in which the phase drifts down by up to 0.5 ps a cycle and one down firing at about -1.7 ps lifts it again, alternate with bursts of four cycles (up firing, quiet, two down firings) with phase errors of about +0.9, -1.0, -3.2 and -2.1 ps. The RMS change of the phase error is smallest after a lag of four cycles (1.2 ps against 1.4 ps after one). The last 60 cycles of `s0-base`:

| Cycles (of 60) | Phase error | Charge in the cycle | Charge in the next cycle |
|---|---|---|---|
| 7 up firings | 0.50 to 1.14 ps | 7.9 to 16.5 ps | 3.4 to 8.2 ps |
| 19 down firings | -3.44 to -1.61 ps | -14.9 to 3.4 ps (positive just after an up firing) | |
| 34 without a firing | -1.32 to 0.35 ps | -3.5 to 1.3 ps | |

An up firing is a runt at the pump. `upb` falls to 0.07 to 0.21 V, which turns the switch fully on, but `up` only reaches 0.25 to 0.43 V, so the 6 fF kick capacitor pulls `ps` back by far less than the switch charged it. `ps` idles at 0.39 to 0.42 V, rises to 0.70 V in the pulse and is left at 0.48 to 0.50 V after it. The charge that `ps` and `sp1` hold above their idle level drains into vctrl through the stack for tens of ns. Of the 16.5 to 27.4 ps that an up firing delivers within 8 ns, only 0.8 to 9.9 ps arrive within 0.3 ns. This slow release is also the positive charge of up to 1.3 ps in quiet cycles, which makes the phase drift down.

An up firing of about 0.8 fC moves the phase by 0.8 fC times R times the ring gain over the output frequency (5.2 kOhm, 4.58 GHz/V and 4.0 GHz in this run), 4.7 ps. Because R times C2 is about one reference period and the release is slow, this arrives over the next three cycles, and the phase fell by 3.0 to 4.3 ps (3.8 ps on average) after each up firing. That fall, plus the height above the up threshold at which a burst starts, is the peak-to-peak figure. In `w0-tt` a 20-cycle window from 200 ns on reads 2.0 to 2.1 ps without a burst and 4.2 to 4.6 ps with one. In the runs below the first up firing of a burst came at 0.5 to 1.5 ps, up to 1 ps above the up threshold, which alone covers the 0.8 ps between the three runs of these circuits. The charge of an up firing comes from the stack nodes and not from the current, so the pump current does not scale it (attempt 1 below).

## Attempts

The linearised margin table was taken first for every change (`benches/model.py` margin table on `model/params/*.txt`, pump current or filter scaled). Crossover is at N = 16 in the band the cold start settles in (band 2 at tt), and the phase margin is the smallest over every band and N. The loop figures are from the loop bench on the schematic.

| # | Change | lock_pp_ps | Other loop figures | Model crossover at tt, phase margin tt, ss, ff | Runs |
|---|---|---|---|---|---|
| 0 | none | 4.58 tt | lock error 3.44 ps, spur -72.0 dBc, sideband -41.9 dBc at 48.7 MHz, count and correction met (-27.9 ps) | 8.57 MHz, 61.0, 61.9, 53.5 deg | `w0-tt` |
| 1 | output sources of 18 and 35 fins (36 uA) | 4.85 tt | lock error 3.33 ps, spur -77.5 dBc, sideband -40.7 dBc at 52.1 MHz, count and correction met (-27.1 ps) | 7.77 MHz, 61.8, 62.8, 51.9 deg | `a1-tt` |
| 2 | up kick capacitor `Ckp` 10 fF | 3.40 tt, 2.69 ss, 1.18 ff | tt: lock error 2.68 ps, spur -72.5 dBc, sideband -44.6 dBc at 24.0 MHz, count and correction met (-26.3 ps). ss: lock error 3.61 ps, spur -65.0 dBc, sideband -44.4 dBc at 63.7 MHz, count and correction met (-25.1 ps). ff: lock error 2.26 ps, spur -123.1 dBc, sideband -42.6 dBc at 6.7 MHz, count and correction met (-37.1 ps). | 8.57 MHz, 61.0, 61.9, 53.5 deg (unchanged) | `a2-tt`, `a2-ss`, `a2-ff`, `a2-pump-tt` |

Attempt 1 met the row at tt but hunted more than the unchanged circuit in the bench run. Its up firings delivered 0.78 fC, the same as at 40 uA, and started higher in the dead band (1.10 ps on average against 0.81 ps), so the phase fell by 4.2 ps on average after each. The lower current moved the crossover at tt to 7.77 MHz and the phase margin at ff from 53.5 to 51.9 deg, away from the stretch row. It was not run at ss and ff, and `benches/pump.py` keeps ICP at 40 uA. Its model error (44.9%) was taken against the 40 uA parameter files.

Before attempt 2 we reran the settling deck of `w0-tt` with `Ckp` changed alone (scratch runs, the ring fit and start of `w0-tt`). Besides the bench figure, the table gives the largest and the median peak-to-peak figure of every 20-cycle window from 200 ns on, and the mean charge of an up firing over its own and the next cycle:

| `Ckp` | Last 20 cycles | Largest window | Median window | Up firing | Run |
|---|---|---|---|---|---|
| 6 fF | 4.58 ps | 4.58 ps | 4.17 ps | 19.8 ps | `s0-base` |
| 8 fF | 3.72 ps | 4.20 ps | 4.03 ps | 19.0 ps | `s-ckp8` |
| 10 fF | 3.40 ps | 3.40 ps | 2.25 ps | 16.3 ps | `s1-ckp10` |
| 12 fF | 4.22 ps | 4.29 ps | 3.48 ps | 18.4 ps | `s-ckp12` |
| 14 fF | 4.44 ps | 4.68 ps | 3.85 ps | 18.4 ps | `s2-ckp14` |

Every size from 8 to 14 fF lowered the largest window, and the charge of an up firing fell by up to 18%, but the figures do not fall steadily with the size. The 10 fF run also had fewer bursts (3 up firings after 200 ns against 7), which is where most of its gain comes from.

## Fix

The up kick capacitor `Ckp` is now 10 fF (attempt 2). The loop bench meets `lock_wander` at every corner with it, 3.40 ps at tt, 2.69 ps at ss and 1.18 ps at ff, and every other loop row stays met. The model error on the ten transistor cycles (46.6% at tt, 42.2% at ss and 63.4% at ff) was taken against the parameter files of the 6 fF pump and stays pending under `model_agreement`. The capacitor does not change the pump current or the filter, so the linearised loop and its crossover and margins are as before. The detector-pump bench at tt with this pump (run `a2-pump-tt`) gives:

| Figure | 6 fF (clean-clone spec run of ff9b9cc) | 10 fF (`a2-pump-tt`) | Limit |
|---|---|---|---|
| static_phase_error_ps | 5.14 | 4.91 | at most 80 |
| inphase_pulse_ps | 20.9 | 20.9 | at most 2, pending |
| dead_zone_ps | 2.09 | 2.25 | at most 3 |
| guard_cut_ps | 382 | 382 | at most 1000 |
| linearity_error_pct | 563 | 524 | at most 20, stretch |

The nominal up branch now delivers 9.2 ps at 0.5 ps of error, against 13.6 ps with 6 fF in run `pump2/pump_tt` (see Fixed charge per pump pulse). The dead zone at tt grew by 0.16 ps, in seed 4, and stays inside its row.

The margin at tt is thinner than the figure suggests, since the scratch sizes around 10 fF read up to 4.3 ps. The fall after an up firing, which sets the figure, is still 3.2 ps on average and 3.3 ps at most in `a2-tt`, because the up branch still fires as a runt and its stack nodes still release most of its charge after the pulse. Removing that release needs an up kick from a full-swing signal, or a detector whose passed pulse grows from zero (see Fixed charge per pump pulse, section What is left).

The loop bench's ring now starts from its balanced operating point (see Loop bench: model against the transistor loop, section Ring start in the ten cycles). With that start and the 10 fF capacitor together, work-tree runs c-loop-tt, c-loop-ss and c-loop-ff read 4.82 ps at tt, 2.29 ps at ss and 4.28 ps at ff, with the other loop rows met. The start moves the figure by as much as the capacitor does, so the row holds with little margin at tt and ff.
