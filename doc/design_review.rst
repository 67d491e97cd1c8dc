Design review
=============

The plan was reviewed twice by reviewers who had no part in it and were given only the requirements
and the plan. Each finding below came with a failing case, and the plan was fixed before design
work. The last column names the bench or run that covers the finding, or the pending item that says
it is not covered yet (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The filter did not follow its own formula (7 kOhm where 2 pi N fc / (Icp Kvco) gives 5.0 kOhm),
       so the loop crossed at 10.5 MHz with 53 degrees at ss.
     - serious
     - R = 5.2 kOhm, C1 = 19.4 pF, C2 = 0.78 pF with the ring's input counted in C2.
     - ``spice/filter.sp``; row ``phase_margin`` over every band and N is pending (``model``).
   * - 2
     - After the reference stops low, the next fb edge turns the down branch on, and 40 uA through R
       drops vctrl by about 170 mV, so the output runs 10 to 18% slow.
     - serious
     - The pump's in-lock guard tri-states the pump when a branch is still on half a pclk period after
       it turned on, until the next reference edge. The flag moves to the third feedback edge.
     - Pump bench case of a missing reference edge, project row ``guard_cut`` (at most 1 ns);
       rows ``lor_flag`` and ``lor_hold`` are pending (``model``).
   * - 3
     - Feedback edges counted on the reference clock never change in lock and alias in the search.
     - serious
     - A Gray-coded counter clocked by fb, read through two flops on the reference's falling edge.
     - Pending (``logic``).
   * - 4
     - The binary search never measures code 0 and probes at vmid, so at ss with N = 19 it ends in
       ``cal_fail`` or on a band that cannot reach 4.75 GHz.
     - serious
     - A fifth measuring step, ``cal_fail`` only from measured counts, a divider that works up to the
       ring's top frequency.
     - Ring bench prints codes 0 and 15 at vmid; row ``divider_counts`` at the ring's top frequency;
       the search itself is pending (``logic``).
   * - 5
     - The transistor loop does not fit the CI time (57 to 71 minutes a corner for 500 ns).
     - serious
     - CPU time is measured first. Over 30 minutes, a settling run with behavioural ring and dividers
       plus ten reference cycles on transistors serve in its place.
     - Loop bench (``loop.cpu_s_per_ns``, ``loop.full_run_min``); rows ``lock_typical`` and
       ``lock_corners``; ``model_agreement`` is pending (``model``).
   * - 6
     - A 20 ps dead zone leaves the loop open inside it and adds 5.8 ps rms.
     - serious
     - Dead zone at most 3 ps in total, printed by the pump bench and added to the jitter estimate.
     - Pump bench, project row ``dead_zone`` (pending at ff, 3.55 ps) and rows ``inphase_pulse`` and
       ``pump_linearity``; the jitter estimate is pending (``model``).
   * - 7
     - The hold reached C1 only through R, so the search probes read the ring up to 13% slow.
     - moderate
     - Hold on from reset, switches of at most 1 kOhm on vctrl and on C1, vmid able to charge C1.
     - Project row ``hold_switch`` (pump DC bench), bias bench (vmid into 19.4 pF); the search is
       pending (``logic``).
   * - 8
     - The loss-of-reference flag fired on a healthy reference during acquisition from above, and with
       a reference dead from power-up it stayed unknown.
     - moderate
     - Flag on the third edge, power-on reset of the fb-domain counter.
     - Pending (``logic``).
   * - 9
     - A write of N or of the band while running could rail vctrl, load half a P value or send a runt.
     - moderate
     - Writes restart from hold with the gate closed. P and S load at terminal count.
     - Gate bench (row ``gate_pulse``); the sequencer is pending (``logic``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Nothing clamps vctrl. At ss with N = 19, acquisition can drive vctrl past 0.5 V, above the
       window where the divider was proven, and a divider that drops counts there keeps up on until
       vctrl rails.
     - serious
     - The divider bench runs the ring in its fastest band with vctrl at vdd, the highest voltage the
       pump can reach, and requires correct counts there at every corner.
     - Row ``divider_counts`` (``divider.miscounts`` with ``divider.ftop_ghz``).
   * - 11
     - A band that can reach only 3.9 GHz when hot leaves 31 or 32 feedback counts a window, so lock
       never drops while the loop slips a cycle every 40 reference cycles.
     - serious
     - While locked, the feedback and reference counts accumulated since lock are compared too, and a
       difference of 2 drops lock and restarts the search.
     - Pending (``logic``, case of a small lasting frequency error).
   * - 12
     - After the reference stops at N = 10 (ff), the guard cuts the down pulse after about 1 ns and the
       output dips 5.3 to 6.9% for a few ns, but the average over a feedback cycle stays under 5%.
     - serious
     - ``lor_drift_pct`` is taken from every output period, at N = 10 and 16. The guard cuts after half
       a pclk period.
     - Guard: project row ``guard_cut``, sampled on the pclk falling edge after the branch turns on.
       Drift over every period: pending (``lor_hold``).
   * - 13
     - A reference that stopped high returns with a falling edge that clears the flag before the
       sequencer sees it, so lock and the pump come back at once with the frequency 10% off.
     - moderate
     - The flag is latched until the sequencer, clocked by the returned reference, acknowledges it and
       restarts from hold. The logic bench covers the return from both levels.
     - Pending (``logic``, return of a reference stopped low and high).
