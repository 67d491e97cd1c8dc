# Pump bench: time at ff

## What failed

The pump bench ran its nominal devices and its five mismatch seeds one after another, about 20 transients of 16 to 96 ns at a 1 ps maximum step. At ff it took 27.5 minutes in the clean-clone spec run of ff9b9cc, and in the whole CI run of 71c39b6, with every core busy, it passed signoff's default 30-minute time-out, so the pump rows at ff had no figure and `spec` failed.

## Fix

Each set of devices (nominal and each seed, with its window and far-point runs) is a chain that needs nothing from another, so two chains now run at once, each ngspice on one thread. The figures do not depend on the order. Work-tree run `pump2-ff` gave the same figures as the ff9b9cc run in 19 minutes under a load of eight. The bench's time-out is now 45 minutes, as for the model bench. This is the bench's own allowance for run time, not a limit of the specification.
