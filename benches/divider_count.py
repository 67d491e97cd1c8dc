import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402

RATIOS = range(10, 20)
PERIODS_NEEDED = 4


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


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"divider_count: {error}", file=sys.stderr)
        sys.exit(1)
