import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402

SETTLE = 1e-9  # edges before this come from the operating point, not from a request
MIN_EVENTS = 30


def pulse_widths(time, clock, output, enable, supply):
    """Clock period, shortest output pulse (high or low) and the number of output bursts."""
    threshold = float(np.median(supply)) / 2

    clock_edges = crossings(time, clock, threshold, "rising")
    if clock_edges.size < 3:
        raise MeasureError("the clock has fewer than three rising edges")
    period = float(np.mean(np.diff(clock_edges)))

    rising = crossings(time, output, threshold, "rising")
    falling = crossings(time, output, threshold, "falling")
    edges = np.sort(np.concatenate([rising, falling]))
    edges = edges[edges > SETTLE]
    if edges.size < 2:
        raise MeasureError("clkout has no complete pulse")
    widths = np.diff(edges)

    # a gap of more than two periods separates one burst from the next
    bursts = 1 + int(np.count_nonzero(widths > 2 * period))
    requests = crossings(time, enable, threshold, "rising")
    if requests.size < MIN_EVENTS:
        raise MeasureError(f"only {requests.size} enable requests, at least {MIN_EVENTS} needed")
    return period, float(widths.min()), bursts


def enabled_power(time, enable, supply, current, period):
    """Mean supply power over whole clock periods from SETTLE to the first disable request."""
    threshold = float(np.median(supply)) / 2
    disables = crossings(time, enable, threshold, "falling")
    if disables.size == 0:
        raise MeasureError("out_en is never dropped")
    stop = float(disables[0])
    cycles = int((stop - SETTLE) / period)
    if cycles < 4:
        raise MeasureError("fewer than four enabled clock periods before the first disable")
    start = stop - cycles * period
    grid = np.linspace(start, stop, 20 * cycles + 1)
    power = -np.interp(grid, time, supply) * np.interp(grid, time, current)
    return float(np.trapezoid(power, grid) / (stop - start))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = read_wrdata(folder / "gate_waves.txt")
        time = data["time"]
        clock, output, enable = data["v(clkp)"], data["v(clkout)"], data["v(out_en)"]
        supply, current = data["v(vdd_gate)"], data["i(Vgate_supply)"]
        period, shortest, bursts = pulse_widths(time, clock, output, enable, supply)
        if bursts < MIN_EVENTS:
            raise MeasureError(f"clkout shows only {bursts} bursts, at least {MIN_EVENTS} needed")
        power = enabled_power(time, enable, supply, current, period)
    except (MeasureError, KeyError) as error:
        print(f"gate_pulse: {error}", file=sys.stderr)
        return 1
    print(f"min_pulse_pct = {100 * shortest / period:.3f}")
    print(f"power_mw = {1e3 * power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
