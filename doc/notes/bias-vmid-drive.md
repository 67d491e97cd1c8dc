# Bias: vmid drive current

## What failed

The first vmid buffer had an 80 uA tail (8 times the core current) and input devices of 16 fins. With vmid forced to 0 V, it sourced only 64 uA at tt, 59 uA at ss and 37 uA at ss with -40 °C. C1 (19.4 pF through a 1 kOhm hold switch) reached 0.30 V 150 ns after the supply ramp at tt and 208 ns at ss, close to the 64-cycle bias wait of the sequencer (256 ns).

## Cause

The buffer sources current through its PMOS mirror, so the source limit is the current of the input device on the vref side. That device has its gate at about 0.32 V, and its gate-source voltage left the tail node at only 0.05 to 0.07 V. The tail transistor was therefore below saturation and delivered less than its nominal current. The core current also falls to 6.2 uA at ss with -40 °C, which scales the tail down with it.

## Fix

We raised the tail to 12 times the core current (48 fins, 120 uA) and widened the input pair and the mirror to 24 fins. The tail still sits near the edge of saturation, but it now delivers enough current:

| Corner | Source at vmid = 0 V | Sink at vmid = 0.45 V | C1 at 0.30 V after ramp |
|---|---|---|---|
| tt | 96 uA | 105 uA | 114 ns |
| ss | 89 uA | 105 uA | 157 ns |
| ff | 110 uA | 109 uA | 88 ns |
| ss, -40 °C | 55 uA | 72 uA | not run |

These are scratch runs of the bias block alone on the schematic, with vmid forced by a DC source for the drive currents and with the bias bench load (1 kOhm and 19.4 pF) for the charging time. The extra 40 uA of tail current costs 28 uW at 0.70 V.
