# Up current at the top of the window at ss

The first sizing (up stack 32 fins against a reference of 8, PMOS switches of 24 fins) met the window at tt with 5.6% mismatch but gave 33.1 to 36.4 µA of up current at ss and 18% mismatch. At 0.665 V and vctrl = 0.45 V the up stack has only about 0.19 V across it, and at 125 °C that is close to the edge of saturation.

We widened the PMOS switches (32 fins signal, 40 fins enable) to return a few millivolts of headroom, and set the up stack to 39 fins against a reference of 10. The mismatch is now 6.75% at tt and 9.70% at ss (`pump_dc`, schematic). Note that the ss figure has little margin, and that this balance moves the tt up current 1 to 5% above 40 µA.
