#!/usr/bin/env python3
import argparse
import fnmatch
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402


ROW = re.compile(r"^row (\w+), ([^:]+):", re.MULTILINE)


def unmet_rows(verdicts, pending, config="pll"):
    # rows that signoff sim did not find met and that have no pending line
    rows = ROW.findall(verdicts)
    if not rows:
        raise measure.MeasureError("no row verdict in the signoff sim output")
    keys = [line.split()[0] for line in pending.splitlines() if line.strip() and not line.startswith("#")]
    return [name for name, status in rows if not status.startswith("met")
            and not any(fnmatch.fnmatchcase(f"{config}:spec:{name}", key) for key in keys)]


def main():
    parser = argparse.ArgumentParser(description="Plot the lock transient of the loop bench settling run.")
    parser.add_argument("run", type=Path, help="settle.txt written by benches/loop.py")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="settling run, tt")
    parser.add_argument("--rows", type=Path, help="signoff sim output of the loop bench; fail on a row that is "
                                                  "neither met nor pending")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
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

    # The plot is drawn first, so that a failed row can be looked at.
    if arguments.rows:
        try:
            verdicts = arguments.rows.read_text()
            pending = arguments.pending.read_text()
        except OSError as error:
            raise measure.MeasureError(str(error)) from None
        unmet = unmet_rows(verdicts, pending)
        if unmet:
            print("plot_lock: rows neither met nor pending: " + " ".join(unmet), file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
