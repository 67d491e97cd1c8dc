# Loop bench: ten-cycle check at ff after the pump change

## What failed

With the two-device pump and the ring's bias filter, the loop bench stops at ff after its ten transistor cycles. The phase errors from the 40 ps offset were 40.5, 21.3, -3.1, -18.9, -25.6, -27.5, -26.5, -23.7, -19.9, -15.5 and -10.9 ps, 16 ring periods in every feedback period, and vc1 moved by -0.57 mV. The settling run at the same corner gave 2.34 ps of lock error, -117.9 dBc of spur, 1.03 ps peak to peak and a largest sideband of -45.0 dBc (schematic, work-tree run `loop-ff2`, bench `loop` at ff on the committed circuits).

## Cause

The check takes the open-loop drift over the ten cycles from the trimmed dry run. At ff that run left the ring 0.27% fast, which projects to -108.8 ps over ten cycles, more than twice the offset. The loop corrected the offset and then held the phase against that drift, so its own share (the change less the drift) came out at +57.4 ps, with the sign of the offset, and vc1 fell instead of rising. The check reads both as a wrong correction and prints no lock error, so `lock_corners`, `reference_spur`, `lock_wander`, `lock_sideband` and `model_agreement` are unmeasured at ff.

## Fix

The trim no longer takes one step along the fitted gain alone. After that step the bench takes up to two secant steps through its own dry runs (`dry_trim2`, `dry_trim3`) until the ring is within 0.01% of 4.0 GHz, and the ten transistor cycles start from the last of them. At ff the dry runs gave 3.89771, 4.01091, 4.00055 and 3.99998 GHz (work-tree run `review/loop-ff`, bench `loop` at ff on the committed circuits), so the drift projected over the ten cycles fell from -108.8 ps to 0.2 ps. The phase errors went 40.5, 32.6, 17.2, 3.4, -6.2, -7.1, -3.6, 0.7, 0.6, -1.3 and -3.4 ps, a correction of -44.1 ps beyond the drift, and vc1 rose by 0.274 mV. The same run measured 2.34 ps of lock error, -117.9 dBc of spur, 1.03 ps peak to peak and -45.0 dBc of sideband at ff, and 27.7% of model error on the ten cycles (9.7% on the settling run), which stays on the pending list under `model_agreement`.
