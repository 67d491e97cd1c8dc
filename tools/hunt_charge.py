#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

T_REF = 4e-9
LONGEST_PERIOD = 12


def cycle_charges(time, vctrl, vc1, reference, c1, c2):
    # The window of each reference edge runs from half a period before it to half a period
    # before the next one, so a firing and its prompt charge lie inside the window of their edge.
    bounds = np.append(reference - T_REF / 2, reference[-1] + T_REF / 2)
    return c1 * np.diff(np.interp(bounds, time, vc1)) + c2 * np.diff(np.interp(bounds, time, vctrl))


def repeat_errors(errors, longest=LONGEST_PERIOD):
    # RMS difference between the phase errors and the same errors shifted by 1 to longest cycles
    errors = np.asarray(errors, dtype=float)
    if errors.size <= longest:
        raise measure.MeasureError(f"need more than {longest} cycles, got {errors.size}")
    return np.array([np.sqrt(np.mean((errors[lag:] - errors[:-lag]) ** 2)) for lag in range(1, longest + 1)])


def main():
    parser = argparse.ArgumentParser(description="Phase error and net filter charge of every reference cycle of "
                                                 "the loop bench settling run.")
    parser.add_argument("run", type=Path, help="settle.txt written by benches/loop.py")
    parser.add_argument("--cycles", type=int, default=60, help="last reference cycles to list")
    parser.add_argument("--c1", type=float, default=21.3e-12, help="F on vc1")
    parser.add_argument("--c2", type=float, default=0.78e-12, help="F on vctrl, with the ring input")
    parser.add_argument("--current", type=float, default=40e-6, help="pump current (A) that turns charge into time")
    parser.add_argument("--vdd", type=float, default=0.7)
    arguments = parser.parse_args()

    data = measure.read_wrdata(arguments.run)
    time = data["time"]
    reference = measure.crossings(time, data["v(ref)"], arguments.vdd / 2, "rising", arguments.vdd / 5)
    feedback = measure.crossings(time, data["v(fb)"], arguments.vdd / 2, "rising", arguments.vdd / 5)
    reference = reference[reference < time[-1] - T_REF / 2][-arguments.cycles:]
    errors = measure.phase_errors(reference, feedback)
    charges = cycle_charges(time, data["v(vctrl)"], data["v(vc1)"], reference, arguments.c1, arguments.c2)
    repeats = repeat_errors(errors)

    print(f"peak to peak over the last 20 cycles {np.ptp(errors[-20:]) * 1e12:.2f} ps, "
          f"over the last {errors.size} cycles {np.ptp(errors) * 1e12:.2f} ps")
    print("RMS change of the phase error after a lag of 1 to 12 cycles (ps): "
          + " ".join(f"{value * 1e12:.2f}" for value in repeats))
    print("cycle  reference_ns  error_ps  charge_ps")
    for index, (edge, error, charge) in enumerate(zip(reference, errors, charges)):
        print(f"{index:5d}  {edge * 1e9:12.2f}  {error * 1e12:8.2f}  {charge / arguments.current * 1e12:9.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"hunt_charge: {error}", file=sys.stderr)
        sys.exit(1)
