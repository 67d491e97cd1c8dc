#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot the lock transient of the loop bench settling run.")
    parser.add_argument("run", type=Path, help="settle.txt written by benches/loop.py")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="settling run, tt")
    arguments = parser.parse_args()

    data = measure.read_wrdata(arguments.run)
    stop = data["time"][-1]
    threshold = arguments.vdd / 2
    hysteresis = arguments.vdd / 5
    reference = measure.crossings(data["time"], data["v(ref)"], threshold, "rising", hysteresis)
    feedback = measure.crossings(data["time"], data["v(fb)"], threshold, "rising", hysteresis)
    reference = reference[reference < stop - 2e-9]
    errors = measure.phase_errors(reference, feedback)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.plot(reference * 1e9, errors * 1e12, ".-", markersize=3, linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title(arguments.title, fontsize=10)
    bottom.plot(data["time"] * 1e9, data["v(vctrl)"] * 1e3, linewidth=0.6, label="vctrl")
    bottom.plot(data["time"] * 1e9, data["v(vc1)"] * 1e3, linewidth=0.8, label="vc1")
    bottom.set_ylabel("voltage (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
