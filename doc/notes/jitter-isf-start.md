# Jitter estimate: drift of the ring in the sensitivity run

## Failure

The first impulse-sensitivity transient started every node of the ring and the bias block at 0 V (`uic`), with the first stage node at 0.1 V. In a 40 ns scratch run at tt (band 3, vctrl 0.32 V) the period grew from 211 ps at 5 ns to 253 ps at 39 ns, and the starving node rose from 0.228 V to 0.271 V. The phase steps of the kicks (about 0.4 ps) sit on top of that drift, and the ring was not at the frequency of the loop while it was kicked.

## Cause

The ring's reference divider for the control pair (`vref`, about 56 kOhm with 200 fF) charges with a time constant of about 11 ns, and the bias block's `vmid` buffer and the floating band plates settle over tens of nanoseconds. A start from 0 V puts all of them at the start of that settling.

## Fix

The bench now solves the operating point first and starts the transient from it, with only the stage nodes, the band plates and the output buffers at 0 V and the first stage node at 0.1 V, as the loop bench does. The band plates still move the period by about 0.02 ps a cycle, so each kick is fitted with a quadratic drift and a step over the settled edges before and after it. A second run of the same start, with 2 uA drawn from the starving node, is timed over the same window, so the start-up drift cancels in the frequency per current.

## Balanced start, tried

The transients still started the stage nodes and the floating band plates at 0 V. The loop bench found that start leaves its ring about 1.5% fast and slowing while the released plates sink back through their 10 MOhm leaks (Loop model agreement, section Ring start in the ten cycles). We tried starting the free run, the kicked run and the starving-node step run from the ring's balanced operating point, band plates included, with the model bench's kick (100 uA for 20 ps into the first stage node) to part the ring and the sensitivity kicks as a separate source. In the kicked run at tt (`j-tt`) the ring is at full swing after 1 ns and runs at 4.0913 GHz from 1 to 2 ns and 4.0954 GHz from 60 to 90 ns, so the 3 ns warm-up is ample and the drift is 0.1% over the run.

Model bench runs of that trial (schematic transistor blocks, estimate), against the clean-clone CI run of 8b59412:

| Corner | Run | rj_ps before | rj_ps after | Ring stages, ring tail (ps) | Verdict |
|---|---|---|---|---|---|
| tt | `j-tt` | 4.46 | 4.35 | 3.28, 2.75 | met |
| ss | `j-ss` | 4.33 | 4.27 | | met |
| ff | `j-ff` | 3.69 | (3.67) | | voided |
| ss, -40 C | `j-cold-ss` | (5.13, `x-cold-ss-model`) | 5.08 | 4.12, 2.88 | missed, not voided |

At ff the pinned run noise_05 stopped on "Timestep too small" with its first options (10 GOhm shunt, start from the free run at the same phase) and converged on the retry, so signoff voided the run. A scratch rerun of that deck reproduced it. The free run's nodes at a phase are no DC solution, since the plates, the outputs and the start-up aid lag the stage nodes.

We swept pinned operating points at ff and at ss and -40 C (80 phases each, first options only, scratch folder `build/scratch/sweep`):

| Start of Newton, shunt | ff, -40 C | ss, -40 C |
|---|---|---|
| ngspice's own, 10 GOhm | 3 of 80 failed | 2 of 80 failed |
| balanced operating point, 10 GOhm | 3 of 48 failed | not run |
| DC sweep of the pins from the balanced point, 10 GOhm | the sweep itself failed at 3 of 80 | not run |
| ngspice's own, 10 GOhm with the KLU solver | 12 of 80 failed | not run |
| ngspice's own or balanced, 1 GOhm | 0 of 160 | 0 of 160 |

The 1 GOhm shunt converges but is not acceptable. At tt it pulls `nbf` (behind the 4 MOhm `Rfilt`) down by 4.7 mV, the starving node's current by 10% and the tail noise power by 3 to 7%, which would make the estimate optimistic. The failing decks report a singular matrix at the devices' inner `#t` nodes, which have no conductance with `shmod = 0` other than the shunt. The pinned runs at -40 C therefore still need a start that converges at the first try.

The bench therefore still starts the ring from 0 V, as described above. The balanced start read 0.06 to 0.11 ps less jitter at tt and ss, but at ff it turns a measured row into a voided one. It can go in once the pinned runs converge at their first options at every corner without a larger shunt.

Since then the ring starts from an operating point with its first stage held, and every deck starts Newton from its own 1 GOhm solution (see the engineering note "Jitter estimate: operating points at -40 C").
