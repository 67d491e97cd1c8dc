"""Write doc/wires.md from the values.csv files of the plain and the doubled-wire runs of make wires."""

import argparse
import csv
import re
import sys
from pathlib import Path

from results_table import ROOT, TableError, limit_text, load_rows, pending_keys

LOAD = "wire_scale"
SOURCES = {"model": "model", "loop": "schematic, split loop", "logic": "RTL"}


def read_runs(folders, load):
    """Figures by (row, where without the wire load), from each folder's spec/values.csv."""
    figures = {}
    for folder in folders:
        path = folder / "spec" / "values.csv"
        if not path.is_file():
            raise TableError(f"{path}: missing")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where, value and netlist columns")
            for record in reader:
                words = record["where"].split()
                loads = [word for word in words if word.startswith(LOAD + "=")]
                if len(loads) != 1 or float(loads[0].split("=")[1]) != load:
                    raise TableError(f"{path}: {record['row']} at {record['where']!r} is not a run at {LOAD}={load:g}")
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: unreadable value {record['value']!r} for {record['row']}") from None
                where = " ".join(word for word in words if word not in loads)
                key = (record["row"], where)
                if key in figures:
                    raise TableError(f"{path}: {record['row']} at {where} printed twice")
                figures[key] = (value, record["netlist"])
    return figures


def loop_gains(folders):
    """The loop gains that each model run used for its jitter estimate, from its own log."""
    pattern = re.compile(r"jitter loop: icp (\S+), kvco (\S+), .*?band (\d+), vctrl (\S+)")
    gains = {}
    for folder in folders:
        for log in sorted((folder / "spec" / "model").glob("*/command.log")):
            found = pattern.search(log.read_text())
            if not found:
                raise TableError(f"{log}: no loop gains of the jitter estimate")
            corner = log.parent.name.split("_")[0]
            gains[corner] = {"icp": float(found[1].rstrip(",")), "kvco": float(found[2].rstrip(",")),
                             "band": int(found[3]), "vctrl": float(found[4].rstrip(","))}
    return gains


def gains_table(plain, doubled, figures_plain, figures_doubled):
    lines = ["| Corner | Load | Band | vctrl (V) | Icp (uA) | Kvco (GHz/V) | Crossover (MHz) | Phase margin (deg) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in ("tt", "ss", "ff"):
        for load, gains, figures in (("1x", plain, figures_plain), ("2x", doubled, figures_doubled)):
            if corner not in gains:
                continue
            found = gains[corner]
            crossover = figures.get(("crossover", corner), (None,))[0]
            margin_deg = figures.get(("phase_margin", corner), (None,))[0]
            lines.append(f"| {corner} | {load} | {found['band']} | {found['vctrl']:.4f} | {1e6 * found['icp']:.1f} | "
                         f"{found['kvco'] / 1e9:.2f} | {'' if crossover is None else number(crossover)} | "
                         f"{'' if margin_deg is None else number(margin_deg)} |")
    return "\n".join(lines)


def margin(row, value):
    """Distance to the nearer limit, positive inside, in the row's unit."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def held_at(row, where):
    corners = row.get("corners", ("tt", "ss", "ff"))
    return where.split()[0] in corners


def source(row, netlist):
    bench = row["figure"].split(".")[0]
    return SOURCES.get(bench, netlist)


def status(row, where, value, pending):
    name = row["name"]
    if not held_at(row, where):
        return "printed only, row held at " + ", ".join(row["corners"])
    if margin(row, value) >= 0:
        return "stretch, met" if row.get("stretch") else "met"
    if row.get("stretch"):
        return "stretch, missed"
    key = f"wires-{name}"
    return f"missed, pending ({key})" if key in pending else "missed, not on the pending list"


def number(value):
    return f"{value:.4g}"


def table(rows, plain, doubled, pending, left_out):
    lines = ["| Row | Where | Limit | Unit | Source | 1x | Margin 1x | 2x | Margin 2x | Moved | Status at 2x |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    unlisted, missing = [], []
    for row in rows:
        name = row["name"]
        places = sorted({where for (key, where) in list(plain) + list(doubled) if key == name},
                        key=lambda where: (("tt", "ss", "ff").index(where.split()[0]) if where.split()[0] in ("tt", "ss", "ff") else 3, where))
        bench = row["figure"].split(".")[0]
        if not places and bench in left_out:
            lines.append(f"| {name} |  | {limit_text(row)} | {row.get('unit', '')} |  | not run |  | not run |  |  "
                         f"| not run: {left_out[bench]} |")
            continue
        if not places:
            missing.append(name)
            lines.append(f"| {name} |  | {limit_text(row)} | {row.get('unit', '')} |  | not run |  | not run |  |  | not measured |")
            continue
        for where in places:
            one, two = plain.get((name, where)), doubled.get((name, where))
            if one is None or two is None:
                missing.append(f"{name} at {where}")
            netlist = (two or one)[1]
            cells = [name, where, limit_text(row), row.get("unit", ""), source(row, netlist)]
            for figure in (one, two):
                cells += [number(figure[0]), number(margin(row, figure[0]))] if figure else ["not run", ""]
            cells.append(number(two[0] - one[0]) if one and two else "")
            verdict = status(row, where, two[0], pending) if two else "not measured"
            if verdict.endswith("not on the pending list"):
                unlisted.append(f"{name} at {where}")
            cells.append(verdict)
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines), unlisted, missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plain", type=Path, nargs="+", required=True, help="run folders at wire_scale 1")
    parser.add_argument("--doubled", type=Path, nargs="+", required=True, help="run folders at wire_scale 2")
    parser.add_argument("--run", required=True, help="words naming the two runs")
    parser.add_argument("--left-out", action="append", default=[], metavar="BENCH=REASON",
                        help="a bench that make wires does not run, with the reason")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/wires.md")
    arguments = parser.parse_args()

    rows = load_rows(ROOT / "signoff/pll.toml")
    left_out = dict(item.split("=", 1) for item in arguments.left_out)
    plain = read_runs(arguments.plain, 1.0)
    doubled = read_runs(arguments.doubled, 2.0)
    text, unlisted, missing = table(rows, plain, doubled, pending_keys(ROOT / "signoff/pending"), left_out)
    gains = gains_table(loop_gains(arguments.plain), loop_gains(arguments.doubled), plain, doubled)
    names = ", ".join(f"`{folder.name}`" for folder in arguments.plain + arguments.doubled)
    arguments.out.write_text(
        "# Doubled wire loads\n\n"
        f"<!-- generated by tools/wires_table.py from {arguments.run}; do not edit -->\n\n"
        "Every local net of the cells carries a 0.15 fF wire load scaled by `wire_scale`. No block is drawn "
        "on this kit, so the doubled load stands in for layout. The table holds each row of the specification "
        "at 1x and 2x wire load, with its margin to the limit (positive inside) and how far the figure moved "
        f"(2x less 1x). It was written by `tools/wires_table.py` from the `spec/values.csv` of the runs {names} "
        f"of `make wires` ({arguments.run}). Source names the kind of figure: schematic, the behavioural model "
        "with the gains measured on the schematic in the same run, or the split loop bench (a 500 ns run with "
        "a behavioural ring and divider and ten cycles with every block on transistors). A row printed at a "
        "corner where the specification does not hold it is marked so and gates nothing. A row missed at 2x "
        "is listed in `signoff/pending` under `wires-` and the row's name.\n\n"
        f"{text}\n\n"
        "## Loop gains\n\n"
        "The model bench measures the pump current and the ring gain in the band that the cold start settles in "
        "at 4.0 GHz, N = 16, and the crossover and the smallest phase margin follow from them. The gains below "
        "are those that each run's jitter estimate printed in its log.\n\n"
        f"{gains}\n")
    for item in missing:
        print(f"wires_table: {item}: figure missing from a run", file=sys.stderr)
    for item in unlisted:
        print(f"wires_table: {item}: missed at 2x and not on the pending list", file=sys.stderr)
    return 1 if missing or unlisted else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"wires_table: {error}", file=sys.stderr)
        sys.exit(1)
