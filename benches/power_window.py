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
BLOCKS = ("pfd", "pump", "ring", "prescaler", "counters", "bias", "gate")  # each with its own sense source
SUM_TOLERANCE = 0.01


def figures(data):
    """Mean supply power, in total and by block, over the last CYCLES reference cycles, which counts
    only while the ring and clkout both run at OUTPUT_FREQUENCY within TOLERANCE over the same window."""
    time = data["time"]
    supply = data["v(vdd_pll)"]
    stop = float(time[-1])
    start = stop - CYCLES * REFERENCE_PERIOD
    threshold = float(np.median(supply)) / 2

    clocks = {}
    for name in ("v(clkp)", "v(clkout)"):
        edges = crossings(time, data[name], threshold, "rising", hysteresis=0.2 * threshold)
        try:
            clocks[name] = steady_clock(edges, start, stop, OUTPUT_FREQUENCY, TOLERANCE)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None

    # The sense sources run from vdd_pll into each block, so their currents are positive where
    # Vpll's is negative.
    missing = [block for block in BLOCKS if f"i(Vsense_{block})" not in data]
    if missing:
        raise MeasureError(f"no sense current for {', '.join(missing)} in the waves")
    total = mean_power(time, supply, data["i(Vpll)"], start, stop)
    blocks = {}
    for block in BLOCKS:
        try:
            blocks[block] = mean_power(time, supply, -data[f"i(Vsense_{block})"], start, stop)
        except MeasureError as error:
            raise MeasureError(f"{block}: {error}") from None
    if abs(sum(blocks.values()) - total) > SUM_TOLERANCE * total:
        raise MeasureError(f"the blocks draw {1e3 * sum(blocks.values()):.4g} mW in all but Vpll delivers "
                           f"{1e3 * total:.4g} mW, so some of the PLL is fed past the sense sources")

    ring, output = clocks["v(clkp)"], clocks["v(clkout)"]
    values = {
        "power_mw": 1e3 * total,
        "fout_ghz": ring.frequency / 1e9,
        "clkout_ghz": output.frequency / 1e9,
        "clkout_edges": output.edges,
    }
    values.update({f"power_{block}_mw": 1e3 * power for block, power in blocks.items()})
    return values


def start_point(path):
    """vctrl and the free-running ring frequency that the deck's search settled on."""
    if not path.exists():
        raise MeasureError(f"no {path.name}, so the deck found no start point (see its log)")
    found = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path.name}: unreadable line {line!r}") from None
    missing = [name for name in ("vstart", "frequency", "tries") if name not in found]
    if missing:
        raise MeasureError(f"{path.name} gives no {', '.join(missing)}")
    return {"start_vctrl_v": found["vstart"], "start_ghz": found["frequency"] / 1e9, "start_tries": found["tries"]}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = start_point(folder / "power_start.txt")
        values.update(figures(read_wrdata(folder / "power_waves.txt")))
    except (MeasureError, KeyError, OSError) as error:
        print(f"power_window: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
