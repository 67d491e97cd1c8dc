# Loop bench: ten-cycle check at ff after the pump change

## What failed

With the two-device pump and the ring's bias filter, the loop bench stops at ff after its ten transistor cycles. The phase errors from the 40 ps offset were 40.5, 21.3, -3.1, -18.9, -25.6, -27.5, -26.5, -23.7, -19.9, -15.5 and -10.9 ps, 16 ring periods in every feedback period, and vc1 moved by -0.57 mV. The settling run at the same corner gave 2.34 ps of lock error, -117.9 dBc of spur, 1.03 ps peak to peak and a largest sideband of -45.0 dBc (schematic, work-tree run `loop-ff2`, bench `loop` at ff on the committed circuits).

## Cause

The check takes the open-loop drift over the ten cycles from the trimmed dry run. At ff that run left the ring 0.27% fast, which projects to -108.8 ps over ten cycles, more than twice the offset. The loop corrected the offset and then held the phase against that drift, so its own share (the change less the drift) came out at +57.4 ps, with the sign of the offset, and vc1 fell instead of rising. The check reads both as a wrong correction and prints no lock error, so `lock_corners`, `reference_spur`, `lock_wander`, `lock_sideband` and `model_agreement` are unmeasured at ff.

## Fix

Not made yet. Either the trim must bring the ring within about 0.05% of 4.0 GHz, so that the drift stays below the 10 ps floor, or the ten transistor cycles must start from the trimmed control voltage found for the run itself. The rows stay on the pending list until then.
