#!/usr/bin/env python3
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    # the ring table of a model parameter file, five points a band
    values = {}
    for line in open(path):
        fields = line.split()
        if len(fields) == 2 and fields[0].startswith("ring_"):
            values[fields[0]] = float(fields[1])
    if "ring_points" not in values:
        raise ValueError(f"{path}: no ring table")
    points = [values[f"ring_vctrl_{k}"] for k in range(int(values["ring_points"]))]
    rows = []
    for code in range(16):
        for k, vctrl in enumerate(points):
            rows.append({"code": code, "vctrl": vctrl, "f_ghz": values[f"ring_f_{code}_{k}"] / 1e9})
    return rows


def read_points(path):
    bands = {}
    if str(path).endswith(".txt"):
        rows = read_table(path)
    else:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no data rows")
    for row in rows:
        code = int(row["code"])
        vctrl = float(row["vctrl"])
        freq = float(row["f_ghz"])
        if not 0 <= code <= 15 or freq <= 0:
            raise ValueError(f"{path}: bad row {row}")
        bands.setdefault(code, []).append((vctrl, freq))
    return bands


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py ring_tuning.csv|model_params.txt out.png")
    try:
        bands = read_points(sys.argv[1])
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"plot_tuning: {error}")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = plt.cm.viridis
    for code in sorted(bands):
        points = sorted(bands[code])
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".",
                  color=colours(code / 15), label=str(code))

    # OUTPUT RANGE AND TARGETS
    for level in (2.5, 4.0, 4.75):
        axes.axhline(level, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0.19, 0.46)
    axes.grid(alpha=0.3)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="upper left", bbox_to_anchor=(1.02, 1))
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
