#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spread  # noqa: E402


def carrier(offsets):
    # the unspread clock is one line, so in the bandwidth it reads as the filter's own shape
    return 10 * np.log10(np.maximum(np.exp(-math.log(2) * (2 * offsets / spread.BANDWIDTH) ** 2), 1e-30))


def main():
    parser = argparse.ArgumentParser(description="Plot the spread spectrum of the model bench's spread run.")
    parser.add_argument("run", type=Path, help="run folder of the model bench, or its spread_spectrum.txt")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--title", help="title of the plot (default: the file's own)")
    arguments = parser.parse_args()

    path = arguments.run / "spread_spectrum.txt" if arguments.run.is_dir() else arguments.run
    title, offsets, _, banded = spread.read_spectrum(path)
    reduction = -float(banded.max())

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(offsets / 1e6, carrier(offsets), color="grey", linewidth=1.0, label="unspread carrier")
    axes.plot(offsets / 1e6, banded, linewidth=1.0, label=f"spread, {reduction:.2f} dB below the carrier")
    axes.set_xlim(offsets[0] / 1e6, offsets[-1] / 1e6)
    axes.set_ylim(-50, 3)
    axes.set_xlabel("offset from N x 250 MHz (MHz)")
    axes.set_ylabel("power in 1 MHz (dBc)")
    axes.set_title(arguments.title or title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"plot_spread: {error}", file=sys.stderr)
        sys.exit(1)
