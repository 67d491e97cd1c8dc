import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402

SETTLE = 1e-9  # edges before this come from the operating point, not from a request
MIN_EVENTS = 30
RUNT_LOW = 0.2  # fractions of the supply that a complete edge passes
RUNT_HIGH = 0.8


def runts(time, output, supply):
    """Times at which the output leaves a rail past RUNT_LOW or RUNT_HIGH of the supply and
    returns to the same rail without reaching the other level."""
    level = float(np.median(supply))
    zone = np.where(output < RUNT_LOW * level, -1, np.where(output > RUNT_HIGH * level, 1, 0))
    marked = np.flatnonzero(zone)
    if marked.size < 2:
        return np.array([])
    returned = (zone[marked[:-1]] == zone[marked[1:]]) & (np.diff(marked) > 1)
    return time[marked[:-1][returned] + 1]


def pulse_widths(time, clock, output, enable, supply):
    """Clock period, shortest output pulse (high or low) and the number of output bursts.

    A runt counts as a pulse of zero width, also where it is all the output shows.
    """
    threshold = float(np.median(supply)) / 2

    clock_edges = crossings(time, clock, threshold, "rising")
    if clock_edges.size < 3:
        raise MeasureError("the clock has fewer than three rising edges")
    period = float(np.mean(np.diff(clock_edges)))
    requests = crossings(time, enable, threshold, "rising")
    if requests.size < MIN_EVENTS:
        raise MeasureError(f"only {requests.size} enable requests, at least {MIN_EVENTS} needed")

    rising = crossings(time, output, threshold, "rising")
    falling = crossings(time, output, threshold, "falling")
    edges = np.sort(np.concatenate([rising, falling]))
    edges = edges[edges > SETTLE]
    runt = bool(np.any(runts(time, output, supply) > SETTLE))
    if edges.size < 2:
        if runt:
            return period, 0.0, 0
        raise MeasureError("clkout has no complete pulse")
    widths = np.diff(edges)
    shortest = 0.0 if runt else float(widths.min())

    # a gap of more than two periods separates one burst from the next
    bursts = 1 + int(np.count_nonzero(widths > 2 * period))
    return period, shortest, bursts


def latencies(time, output, enable, supply, period):
    """Delay from each enable to the first output rise, and from each disable to the last output fall."""
    threshold = float(np.median(supply)) / 2
    rising = crossings(time, output, threshold, "rising")
    falling = crossings(time, output, threshold, "falling")
    if rising.size == 0 or falling.size == 0:
        raise MeasureError("clkout never toggles")
    following = np.searchsorted(rising, falling, side="right")
    quiet = np.append(rising, np.inf)[following] - falling > 2 * period
    burst_ends = falling[quiet]

    delays = {}
    for name, edge, targets in (("enable", "rising", rising), ("disable", "falling", burst_ends)):
        requests = crossings(time, enable, threshold, edge)
        requests = requests[(requests > SETTLE) & (requests < targets[-1])]
        delays[name] = targets[np.searchsorted(targets, requests, side="right")] - requests
    return delays


def straddles(time, output, enable, supply, period):
    """Fails unless both enable and disable latencies change by at least half a period over the
    sweep, which shows that the requests crossed the synchroniser's sampling edge."""
    for name, delays in latencies(time, output, enable, supply, period).items():
        if delays.size < MIN_EVENTS:
            raise MeasureError(f"only {delays.size} {name} events in the fine sweep, at least {MIN_EVENTS} needed")
        if np.ptp(delays) < period / 2:
            raise MeasureError(f"{name} latency spans only {np.ptp(delays) / period:.2f} periods, so the fine sweep missed the sampling edge")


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


def sweep(path, fine=False):
    data = read_wrdata(path)
    time = data["time"]
    clock, output, enable = data["v(clkp)"], data["v(clkout)"], data["v(out_en)"]
    supply, current = data["v(vdd_gate)"], data["i(Vgate_supply)"]
    period, shortest, bursts = pulse_widths(time, clock, output, enable, supply)

    # A zero already misses the row, and the checks below need whole pulses.
    if shortest == 0:
        return period, shortest, None if fine else enabled_power(time, enable, supply, current, period)
    if bursts < MIN_EVENTS:
        raise MeasureError(f"{path.name}: clkout shows only {bursts} bursts, at least {MIN_EVENTS} needed")
    if fine:
        straddles(time, output, enable, supply, period)
        return period, shortest, None
    return period, shortest, enabled_power(time, enable, supply, current, period)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        period, coarse, power = sweep(folder / "gate_waves.txt")
        _, fine, _ = sweep(folder / "gate_fine.txt", fine=True)
    except (MeasureError, KeyError) as error:
        print(f"gate_pulse: {error}", file=sys.stderr)
        return 1
    print(f"min_pulse_pct = {100 * min(coarse, fine) / period:.3f}")
    print(f"coarse_pulse_pct = {100 * coarse / period:.3f}")
    print(f"fine_pulse_pct = {100 * fine / period:.3f}")
    print(f"power_mw = {1e3 * power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
