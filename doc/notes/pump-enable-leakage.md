# Pump tri-state leakage at ss

With lvt enable switches the tri-state leakage at ss (0.665 V, 125 °C) was 96 nA with `up` held high, just under the 0.1 µA limit. In that state the up signal switch is closed and only the open PMOS enable switch (24 fins) stands between `vdd` and the stack, and an lvt device at 125 °C leaks a few nA per fin.

We changed both enable switches to rvt and widened them (40 fins PMOS, 20 fins NMOS) to keep their drop small. The leakage at ss fell to 17 nA with the same 10 GΩ node shunts, and `pump_dc` now prints 0.0216 µA at ss with 1 GΩ shunts. The signal switches stay lvt, since they set the switching speed and are never the only open device in a leakage path.
