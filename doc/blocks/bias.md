# Bias

## Design

The bias block (`spice/bias.sp`) is a beta multiplier of slvt devices with a 4:1 NMOS pair and a 6.7 kOhm degeneration resistor, which sets about 10 µA at tt. Two PMOS copies of 4 fins and 42 nm source 10 µA each out of `ibias_pump` and `ibias_ring` into diode-connected NMOS devices in the pump and in the ring. `vmid` is 0.4643 of the supply from a 150 kOhm and 130 kOhm divider, buffered by a five-transistor amplifier with a 120 µA tail so that it can charge C1 through the hold switches (see `bias-vmid-drive.md`).

The start-up leg pulls `start` high through 500 kOhm while `nbias` is dead, and `Nkick` then pulls `pbias` down. Once the core runs, `Nsoff` holds `start` low.

| Port | Direction | Notes |
|---|---|---|
| ibias_pump | out | 10 µA into the pump's diode stack |
| ibias_ring | out | 10 µA into the ring's diode |
| vmid | out | 0.325 V at 0.70 V, drives the hold switches |

The currents follow the resistor as a beta multiplier does, so they move with the passives as well as with the process. The note Benches at the crossings gives the spread.

## Bias bench

`benches/bias.sp` ramps the supply from zero in 10 ns, loads each current output with a diode-connected rvt NMOS of 4 fins through a 0 V sense source, and loads `vmid` with 27.5 pF (C1) through 1 kOhm. It runs 1 µs and writes the waveforms. `benches/bias_start.py` takes each current's last value as final and reports the latest time at which either current enters the band of 5% about its final value for good. It fails when a current ends below 1 µA (a dead reference) or still moves by more than 1% over the last 100 ns, and on a missing or garbled file.

| Figure | Meaning |
|---|---|
| `start_ns` | time from the start of the ramp until both currents stay within 5% of final (row `bias_start`) |
| `ipump_ua`, `iring_ua` | final currents |
| `vmid_v` | final vmid |

## Results

Bias bench through `signoff sim`, schematic.

| Corner | start_ns | ipump_ua | vmid_v |
|---|---|---|---|
| tt | 8.82 | 9.83 | 0.329 |
| ss | 9.25 | 10.89 | 0.314 |
| ff | 8.61 | 9.82 | 0.344 |
