import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, mean_power, read_wrdata, steady_clock  # noqa: E402

REFERENCE_PERIOD = 4e-9
CYCLES = 8  # reference cycles at the end of the run
OUTPUT_FREQUENCY = 4.75e9
TOLERANCE = 0.01


def figures(data):
    """Mean supply power over the last CYCLES reference cycles, which counts only while the ring
    and clkout both run at OUTPUT_FREQUENCY within TOLERANCE over the same window."""
    time = data["time"]
    supply = data["v(vdd_pll)"]
    stop = float(time[-1])
    start = stop - CYCLES * REFERENCE_PERIOD
    threshold = float(np.median(supply)) / 2

    clocks = {}
    for name in ("v(xpll.clkp)", "v(clkout)"):
        edges = crossings(time, data[name], threshold, "rising", hysteresis=0.2 * threshold)
        try:
            clocks[name] = steady_clock(edges, start, stop, OUTPUT_FREQUENCY, TOLERANCE)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None

    ring, output = clocks["v(xpll.clkp)"], clocks["v(clkout)"]
    return {
        "power_mw": 1e3 * mean_power(time, supply, data["i(Vpll)"], start, stop),
        "fout_ghz": ring.frequency / 1e9,
        "clkout_ghz": output.frequency / 1e9,
        "clkout_edges": output.edges,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(read_wrdata(folder / "power_waves.txt"))
    except (MeasureError, KeyError) as error:
        print(f"power_window: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
