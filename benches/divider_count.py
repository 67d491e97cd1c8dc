import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402

RATIOS = range(10, 20)
PERIODS_NEEDED = 4
SPREAD_PERIODS = 5
PROGRAM_BITS = ("v(p0)", "v(p1)", "v(p2)", "v(p3)")


def rising_edges(data, name, threshold):
    return crossings(data["time"], data[name], threshold, "rising", hysteresis=0.2 * threshold)


def count_periods(clock_edges, feedback_edges, ratio):
    """Clock edges in each feedback period after the first one, and how many differ from ratio."""
    if clock_edges.size < ratio:
        raise MeasureError(f"N {ratio}: {clock_edges.size} clock edges")

    # An fb edge before the first clock edge is the supply ramp, not the divider.
    feedback_edges = feedback_edges[feedback_edges > clock_edges[0]]
    if feedback_edges.size < PERIODS_NEEDED + 2:
        raise MeasureError(f"N {ratio}: {feedback_edges.size} feedback edges, {PERIODS_NEEDED + 2} needed")

    # The first feedback period follows power-up and is not judged.
    judged = feedback_edges[1:]
    inside = np.diff(np.searchsorted(clock_edges, judged, side="right"))
    return inside, int(np.sum(inside != ratio))


# SPREAD RUN

def load_edges(pclk_edges, feedback_edges):
    """The pclk rising edge that raised each fb edge, which is the edge that loaded the counters."""
    index = np.searchsorted(pclk_edges, feedback_edges, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("an fb edge comes before the first pclk edge")
    return pclk_edges[index]


def loaded_ratios(data, loads, threshold):
    """2P + S from the levels of p and s at each load."""
    bits = []
    for name in (*PROGRAM_BITS, "v(s)"):
        level = np.interp(loads, data["time"], data[name]) / (2 * threshold)
        if np.any((level > 0.2) & (level < 0.8)):
            moment = loads[np.argmax((level > 0.2) & (level < 0.8))]
            raise MeasureError(f"{name} is between levels at the load at {moment * 1e9:.3f} ns")
        bits.append((level > 0.5).astype(int))
    program = sum(bit << place for place, bit in enumerate(bits[:4]))
    return 2 * program + bits[4]


def count_spread(clock_edges, feedback_edges, ratios):
    """Clock edges in each fb period after the first, and how many differ from the ratio loaded at its start."""
    if len(ratios) != feedback_edges.size:
        raise MeasureError(f"{len(ratios)} loaded ratios for {feedback_edges.size} feedback edges")
    if feedback_edges.size < SPREAD_PERIODS + 2:
        raise MeasureError(f"spread run: {feedback_edges.size} feedback edges, {SPREAD_PERIODS + 2} needed")

    # A register that never fires would leave every period at the power-up entry and pass.
    ratios = np.asarray(ratios)
    same = np.flatnonzero(ratios[1:-1] == ratios[:-2]) + 1
    if same.size:
        raise MeasureError(f"spread run: period {same[0]} loaded no new ratio ({ratios[same[0]]})")

    # The first period follows power-up and is not judged.
    inside = np.diff(np.searchsorted(clock_edges, feedback_edges[1:], side="right"))
    expected = ratios[1:-1]
    return inside, int(np.sum(inside != expected))


def change_times(data, threshold, feedback_edges):
    """First change of p or s after each fb edge and before the next one (NaN where none)."""
    moments = np.sort(np.concatenate([
        crossings(data["time"], data[name], threshold, edge, hysteresis=0.2 * threshold)
        for name in (*PROGRAM_BITS, "v(s)") for edge in ("rising", "falling")]))
    first = np.full(feedback_edges.size - 1, np.nan)
    for index, (start, stop) in enumerate(zip(feedback_edges[:-1], feedback_edges[1:])):
        inside = moments[(moments > start) & (moments < stop)]
        if inside.size:
            first[index] = inside[0]
    return first


def spread_run(folder):
    data = read_wrdata(folder / "divider_spread")
    threshold = float(np.median(data["v(half)"]))
    clock = rising_edges(data, "v(clkp)", threshold)
    if clock.size == 0:
        raise MeasureError("spread run: no clock edge")

    # An fb edge before the first clock edge is the supply ramp, not the divider.
    feedback = rising_edges(data, "v(fb)", threshold)
    feedback = feedback[feedback > clock[0]]
    loads = load_edges(rising_edges(data, "v(pclk)", threshold), feedback)
    ratios = loaded_ratios(data, loads, threshold)
    counts, wrong = count_spread(clock, feedback, ratios)

    # each period against the change that set its value, made in the period before
    changes = change_times(data, threshold, feedback)
    lines = ["period  loaded  counted  change after previous fb (ps)  change before load (ps)"]
    for index, count in enumerate(counts, start=1):
        after = (changes[index - 1] - feedback[index - 1]) * 1e12
        before = (loads[index] - changes[index - 1]) * 1e12
        lines.append(f"{index:6d}  {ratios[index]:6d}  {count:7d}  {after:29.1f}  {before:23.1f}")
    (folder / "divider_spread.log").write_text("\n".join(lines) + "\n")
    return wrong


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "."))
    wrong, frequencies, lines = 0, [], []

    for ratio in RATIOS:
        data = read_wrdata(folder / f"divider_{ratio}")
        threshold = float(np.median(data["v(half)"]))
        clock = rising_edges(data, "v(clkp)", threshold)
        feedback = rising_edges(data, "v(fb)", threshold)
        counts, misses = count_periods(clock, feedback, ratio)
        wrong += misses

        # clock frequency over the judged periods
        span = clock[clock >= feedback[-counts.size - 1]]
        frequencies.append((span.size - 1) / (span[-1] - span[0]))
        lines.append(f"N {ratio}  counts {' '.join(map(str, counts))}  clock {frequencies[-1] / 1e9:.3f} GHz")

    (folder / "divider_counts.log").write_text("\n".join(lines) + "\n")
    print(f"miscounts = {wrong}")
    print(f"ftop_ghz = {min(frequencies) / 1e9:.4f}")
    print(f"spread_wrong_periods = {spread_run(folder)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"divider_count: {error}", file=sys.stderr)
        sys.exit(1)
