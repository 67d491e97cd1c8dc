# CI over its hour

## What failed

The clean-clone `.ci/run` of c9b3a01 took 62 minutes (3717 s), above the 60 minutes that we keep it under. Its `spec` check took 42 minutes and its `faults` check 19 minutes.

## Cause

`signoff run` hands out one slot a bench run, up to the machine's 8, and starts the runs in the order of the rows. The locked rows put the ring, divider, bias, pump, gate and power runs ahead of the loop, so the three loop runs, the longest at about 31 minutes each on the shared machine, started 8 to 10 minutes into the check. Each planted fault's copy gets 8 over 3 slots, that is 2, so the C2 fault ran its model bench at tt and ss first and at ff only after one of them had ended, two rounds of about 10 minutes. The loop and model benches each run three ngspice processes, so a slot is not a core, and the machine was loaded above 8 for most of the check in any case.

## Fix

`make test` now runs `signoff run -j 12`. In that run the loop runs started 3 to 7 minutes into the check (8 to 10 before), and each fault's copy gets 4 slots, so the C2 fault runs its three model corners side by side. The ring bench without the node shunt also showed that range_high_temp binds at the ss corner itself, so its extra run at -40 C was dropped. The clean-clone run of ad82116 took 47.5 minutes (2847 s), with 36.9 minutes of `spec` and 10.2 of `faults`.

## The flow bench and the spread-spectrum runs

The clean-clone `.ci/run` of 2496dab took 65.8 minutes (3949 s), with 50.6 minutes of `spec` and 14.6 of `faults`. Since ad82116 the check has gained the flow bench (20 minutes beside the other runs) and its fault, the spread-spectrum runs in the model bench and in its C2 fault copy, and the spread run of the divider bench. The machine stayed loaded at 20 to 24 on its 8 cores for most of the `spec` check, so the loop runs took 42 minutes each and the divider runs 32 to 37. The loop run at ff started 9 minutes into the check, behind the gate and power runs, and ended 5 minutes after the other two, at the end of the check.

We then tried `signoff run -j 16`, so that every loop run would start in the first minute, with the divider bench's time limit at 60 minutes. The clean-clone run of e3c9d0d did start the three loop runs within 5 seconds, but with sixteen runs at once the load rose to 31, the loop runs took 51 minutes and the power deck at tt had not finished after its 30 minutes, so the `spec` check failed with an error after 55.9 minutes (3353 s). The run was stopped there, and the change was reverted, so `make test` runs `signoff run -j 12` again as in the run of 2496dab.

The check is bound by the machine's CPU, not by the order of the runs, so more slots only share the same cores more thinly. The run of 2496dab, 65.8 minutes, is still above the 60 minutes that we keep it under, and below the 120 minutes that CI allows. It is listed as unmet. Bringing it under 60 needs less work in the check, for example the C2 fault judged on a row that the model bench holds at tt alone, so that its copy runs one corner instead of three, or fewer sweep points in the divider bench. Neither was tried here.

## The runs' time limits

The clean-clone `.ci/run` of 7ffe7fd, with the same benches and `-j 12` as the run of 2496dab, ended SIGNOFF FAIL after 70.1 minutes (4208 s): the divider bench at tt and ff had not finished after its 45 minutes and the power deck at tt after its 30, so `divider_counts`, `divider_counts_spread` and `power` gave no value. The `spec` check passed 36 of 47 items, the 39 of the run of 2496dab less these three. Most runs of the `spec` check took longer than in that run on the same work: the divider 43 minutes at ss against 32.3, the loop 50.3 against 42.6 at most, the ring and the pump about half as long again; the detector and the fault copies took less. The divider bench now has 60 minutes, the power deck 45 and the loop bench 75. These are the runs' allowances for run time, not limits of the specification, and the check still does the same work, so the wall time stays above the hour and is still listed. The clean-clone run of 69fa64d, with these limits, was green in 63.6 minutes (3818 s), with 48.7 minutes of `spec` and 14.6 of `faults`; its longest runs were the loop bench at 41.2 minutes, the divider at 36.3 and the power deck at 21.2, all within the old limits as well, so the run of 7ffe7fd met a slower machine rather than more work. The clean-clone run of 45f4396, on the same work, took 75.2 minutes (4514 s), with 57.9 minutes of `spec` and 16.7 of `faults`; its longest runs were the loop bench at 48.9 minutes, the divider at 42.2 and the power deck at 23.6. The same work thus took from 63.6 to 75.2 minutes on this machine across three runs of one day.
