import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, crossings, frequency_drift, mean_frequency, read_wrdata,  # noqa: E402
                     ring_bands, ring_range, smallest_overlap, smallest_rise, start_time, worst_of)

WINDOW = (0.2, 0.45)
SETTLE = 1e-9  # tuning runs start from latch state 1
RAMP_END = 2e-9  # end of the supply ramp in the ramp cases
NEVER_NS = 1000.0  # printed for a case that never starts, so the row fails
STEADY = 0.05  # largest spread of the periods of a tuning point
DRIFT_EARLY = (5e-9, 10e-9)
DRIFT_LATE = (50e-9, 60e-9)
DRIFT_CODES = (0, 7, 15)
SHUNT_LIFT = 1e-3  # least rise of nbf in V from the shunted solve to the start of a run
START_CASES = {(kind, code) for kind in ("latch1", "latch2", "ramp") for code in (0, 15)}
WAVES = {"tune": ("v(clkp)", "v(vdd)", "v(xring.held1)", "v(xring.held2)"),
         "latch1": ("v(clkp)", "v(vdd)"), "latch2": ("v(clkp)", "v(vdd)"), "ramp": ("v(clkp)", "v(vdd)"),
         "drift": ("v(clkp)", "v(vdd)")}


def clock_edges(data):
    supply = float(data["v(vdd)"][-1])
    if supply <= 0:
        raise MeasureError("the supply ends at or below zero")
    return crossings(data["time"], data["v(clkp)"], supply / 2, "rising", hysteresis=0.3 * supply)


def tuning_frequency(data, name):
    """Mean frequency of a tuning run after SETTLE, checked for a steady clock."""
    edges = clock_edges(data)
    edges = edges[edges >= SETTLE]
    if edges.size < 3:
        raise MeasureError(f"{name}: {edges.size} rising edges after {SETTLE * 1e9:g} ns, no steady oscillation")
    periods = np.diff(edges)
    if periods.max() / periods.min() - 1 > STEADY:
        raise MeasureError(f"{name}: periods spread by more than {100 * STEADY:g}%, no steady oscillation")
    return mean_frequency(edges)


def aid_level(data):
    """Highest voltage on either aid gate after SETTLE."""
    late = data["time"] >= SETTLE
    return float(max(data["v(xring.held1)"][late].max(), data["v(xring.held2)"][late].max()))


def start_delay(data, kind):
    """Start time in ns after the latch is released or the ramp ends, NEVER_NS if it never starts."""
    origin = RAMP_END if kind == "ramp" else 0.0
    started = start_time(clock_edges(data), data["time"][-1])
    if started is None:
        return NEVER_NS
    return max(0.0, (started - origin) * 1e9)


def csv_rows(path, parse):
    """parse(row) of every row of a CSV file; an unreadable file or a garbled row raises."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    parsed = []
    for row in rows:
        try:
            parsed.append(parse(row))
        except (KeyError, TypeError, ValueError, AttributeError):
            raise MeasureError(f"{path}: garbled row {row}") from None
    return parsed


def read_runs(folder):
    path = folder / "ring_runs.csv"
    runs = csv_rows(path, lambda row: (row["kind"].strip(), int(row["code"]), float(row["vctrl"]),
                                       row["file"].strip()))
    if not runs:
        raise MeasureError(f"{path} has no runs")
    return runs


def read_start_points(folder):
    """nbf from the shunted solve and at the start of each run, keyed by (kind, code, vctrl)."""
    rows = csv_rows(folder / "ring_nbf.csv",
                    lambda row: ((row["kind"].strip(), int(row["code"]), float(row["vctrl"])),
                                 (float(row["shunted"]), float(row["run"]))))
    return dict(rows)


def shunt_check(runs, points):
    """Smallest rise of nbf when the shunt is dropped, over every run that starts powered.

    Three shunted nodes sit on nbf behind the 4 MOhm filter resistor, so a run that has left
    the shunt behind starts with nbf several mV above its shunted solve. The ramp runs start
    from a dead supply and are left out.
    """
    powered = {}
    for kind, code, vctrl, name in runs:
        if kind == "ramp":
            continue
        key = (kind, code, vctrl)
        if key not in points:
            raise MeasureError(f"{name}: no nbf from its two solves in ring_nbf.csv")
        powered[key] = points[key]
    lift = smallest_rise(powered)
    if lift.value < SHUNT_LIFT:
        kind, code, vctrl = lift.key
        raise MeasureError(f"nbf of {kind} at code {code}, {vctrl} V rose by {1e3 * lift.value:.3g} mV from the "
                           f"shunted solve, less than {1e3 * SHUNT_LIFT:g} mV, so the run kept the shunt")
    return lift


def measure(folder):
    runs = read_runs(folder)
    lift = shunt_check(runs, read_start_points(folder))

    points, starts, drifts, aid = [], {}, {}, 0.0
    for kind, code, vctrl, name in runs:
        if kind not in WAVES:
            raise MeasureError(f"unknown run kind {kind!r}")
        data = read_wrdata(folder / name)
        for key in WAVES[kind]:
            if key not in data:
                raise MeasureError(f"{name} has no {key}")
        if kind == "tune":
            points.append((code, vctrl, tuning_frequency(data, name) / 1e9))
            aid = max(aid, aid_level(data))
        elif kind == "drift":
            if code in drifts:
                raise MeasureError(f"two drift runs for code {code}")
            try:
                drifts[code] = frequency_drift(clock_edges(data), DRIFT_EARLY, DRIFT_LATE)
            except MeasureError as error:
                raise MeasureError(f"{name}: {error}") from None
        else:
            starts[(kind, code)] = start_delay(data, kind)

    if set(starts) != START_CASES:
        raise MeasureError(f"start cases {sorted(START_CASES - set(starts))} are missing")
    if set(drifts) != set(DRIFT_CODES):
        raise MeasureError(f"drift cases for codes {sorted(set(DRIFT_CODES) - set(drifts))} are missing")

    tuning = [point for point in points if WINDOW[0] <= point[1] <= WINDOW[1]]
    bands = ring_bands(tuning, WINDOW)
    fmin, fmax = ring_range(bands, range(16))
    overlap = smallest_overlap(bands)
    drift = worst_of(drifts)
    slowest = max(starts, key=starts.get)
    figures = {
        "fmin_ghz": fmin,
        "fmax_ghz": fmax,
        "overlap_pct": overlap.value,
        "start_ns": starts[slowest],
        "aid_run_mv": 1e3 * aid,
        "drift_pct": drift.magnitude,
    }
    notes = [f"smallest overlap between codes {overlap.key[0]} and {overlap.key[1]}",
             f"slowest start: {slowest[0]} at code {slowest[1]}",
             "drift from 5-10 ns to 50-60 ns: " + ", ".join(f"code {code} {drifts[code]:+.4f}%" for code in sorted(drifts)),
             f"nbf rose by at least {1e3 * lift.value:.2f} mV from the shunted solve ({lift.key[0]} at code {lift.key[1]})"]
    return figures, notes, points


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, notes, points = measure(folder)
    except (MeasureError, OSError) as error:
        print(f"ring_tuning: {error}", file=sys.stderr)
        return 1

    with open(folder / "ring_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl", "f_ghz"])
        for code, vctrl, frequency in sorted(points):
            writer.writerow([code, vctrl, f"{frequency:.5f}"])
    for note in notes:
        print(f"ring_tuning: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
