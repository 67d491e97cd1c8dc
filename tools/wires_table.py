"""Write doc/wires.md from the values.csv files of the plain and the doubled-wire runs of make wires."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from results_table import ROOT, TableError, limit_text, load_rows, pending_keys

LOAD = "wire_scale"
SOURCES = {"model": "model", "loop": "schematic, split loop", "logic": "RTL"}
HEADER = "| Row | Where | Limit | Unit | Source | 1x | Margin 1x | 2x | Margin 2x | Moved | Status at 2x |"
GAINS_HEADER = "| Corner | Load | Band | vctrl (V) | Icp (uA) | Kvco (GHz/V) | Crossover (MHz) | Phase margin (deg) |"
LATER = "Later runs replaced these cells: "
LATER_GAINS = "Later runs replaced these lines: "
GAIN_FIGURES = ("model.crossover_mhz", "model.phase_margin_deg")


def corner_load(config):
    """The wire load that every corner of the configuration and its includes sets, or None."""
    def corners(path):
        data = tomllib.loads(path.read_text())
        included = data.get("include", [])
        found = []
        for name in [included] if isinstance(included, str) else included:
            found += corners(ROOT / name)
        return found + data.get("corner", [])

    loads = {corner.get("params", {}).get(LOAD) for corner in corners(config)}
    return loads.pop() if len(loads) == 1 else None


def read_runs(folders, load, bare=None, names=None):
    """Figures by (row, where without the wire load), from each folder's spec/values.csv, of the
    rows in names or of every row. A place that names no wire load was run at the corner's own,
    bare."""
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
                if names and record["row"] not in names:
                    continue
                words = record["where"].split()
                loads = [word for word in words if word.startswith(LOAD + "=")]
                found = bare if not loads else float(loads[0].split("=")[1]) if len(loads) == 1 else None
                if found != load:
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


def read_later(plain, doubled):
    """(folder, load, words, figures) for each later run, given as (folder, words, row, ...) at 1x
    and 2x. With no row named, every row of the run is taken."""
    bare = corner_load(ROOT / "signoff/pll.toml")
    later, seen = [], {}
    for load, given in ((1.0, plain), (2.0, doubled)):
        for entry in given:
            if len(entry) < 2:
                raise TableError(f"a later run needs a folder and words naming it, got {' '.join(entry)!r}")
            folder, words, *names = entry
            if "(" in words or ")" in words:
                raise TableError(f"the words naming {Path(folder).name} may not hold parentheses")
            figures = read_runs([Path(folder)], load, bare, names)
            absent = [name for name in names if name not in {row for row, _ in figures}]
            if absent:
                raise TableError(f"{Path(folder).name}: no figure of {', '.join(absent)} at {load:g}x")
            for name, where in figures:
                if (name, where, load) in seen:
                    raise TableError(f"{name} at {where} at {load:g}x is in both {seen[name, where, load]} "
                                     f"and {Path(folder).name}")
                seen[name, where, load] = Path(folder).name
            later.append((Path(folder), load, words, figures))
    return later


def add_later_arguments(parser):
    parser.add_argument("--update", action="store_true",
                        help="update the generated table in place from later runs, keeping every other cell")
    parser.add_argument("--rerun-plain", nargs="+", action="append", default=[], metavar="ARG",
                        help="DIR RUN [ROW ...]: a later run folder at wire_scale 1 (a signoff sim --out folder or "
                             "build/signoff/NAME of signoff run), words naming the run and, optionally, the rows "
                             "to take from it, every row otherwise")
    parser.add_argument("--rerun-doubled", nargs="+", action="append", default=[], metavar="ARG",
                        help="DIR RUN [ROW ...]: the same at wire_scale 2")


def earlier_parts(sentence, prefix):
    """The parts of a sentence written by later_sentence or update_gains, each as (text, run name,
    load, names), where names are the rows or corners that the part replaced."""
    body = sentence.removeprefix(prefix).removesuffix(".")
    parts, position = [], 0
    for end in re.finditer(r"\)", body):
        text = body[position:end.end()]
        if parts:
            text = text.removeprefix(", ").removeprefix(" and ")
        position = end.end()
        if prefix == LATER:
            found = re.fullmatch(r"(.+) from `([^`]+)` \(.+, ([\d.]+)x wire load\)", text)
            names = re.findall(r"`([^`]+)`", found[1]) if found else []
        else:
            found = re.fullmatch(r"(.+) at ([\d.]+)x from `([^`]+)` \([^()]*\)", text)
            names = re.split(r", | and ", found[1]) if found else []
        if not found or not names:
            raise TableError(f"unparsed part {text!r} of {sentence!r}")
        name, load = (found[2], found[3]) if prefix == LATER else (found[3], found[2])
        parts.append((text, name, float(load), set(names)))
    if body[position:]:
        raise TableError(f"unparsed end {body[position:]!r} of {sentence!r}")
    return parts


def keep_earlier(earlier, prefix, new):
    """The texts of the earlier parts whose runs are not given again. A kept part may not name a
    row or corner at the load of a new part that names it too, because the old text would then
    claim a cell that the new run replaced."""
    given = {name for _, name, _, _ in new}
    kept = []
    for text, name, load, names in earlier_parts(earlier, prefix) if earlier else []:
        if name in given:
            continue
        for _, other, other_load, other_names in new:
            if other_load == load and names & other_names:
                raise TableError(f"{other} replaces {', '.join(sorted(names & other_names))} at {load:g}x, as the "
                                 f"earlier run {name} did, which must be given again")
        kept.append(text)
    return kept


def later_sentence(rows, replaced, earlier=""):
    """One sentence naming the cells that each later run (folder, load, words, {(row, place): (value,
    netlist)}) replaced, grouped by the places where each row was replaced. The parts of the earlier
    sentence whose runs are not given again are kept ahead of the new ones."""
    parts, new = [], []
    for folder, load, words, figures in replaced:
        if not figures:
            continue
        groups = {}
        for row in rows:
            places = sorted({where for name, where in figures if name == row["name"]}, key=place_order)
            if places:
                groups.setdefault(tuple(places), []).append(f"`{row['name']}`")
        kinds = sorted({source(row, figures[key][1]) for row in rows for key in figures if key[0] == row["name"]})
        cells = series(f"{series(names)} at {series(places)}" for places, names in groups.items())
        parts.append(f"{cells} from `{folder.name}` ({words}, {series(kinds)}, {load:g}x wire load)")
        new.append((parts[-1], folder.name, load, {name for name, _ in figures}))
    if not parts:
        raise TableError("the later runs replace no cell")
    return LATER + series(keep_earlier(earlier, LATER, new) + parts) + "."


def series(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def generated_line(text, tool, names):
    """The generated-by line of text with the later runs (folder name, words) added after the runs of
    earlier updates that are not given again."""
    pattern = re.compile(rf"<!-- generated by {re.escape(tool)} from (.+?)(?:, updated from (.+?))?; do not edit -->")
    found = pattern.search(text)
    if not found:
        raise TableError(f"no generated-by line of {tool}")
    earlier = re.findall(r"`([^`]+)` \(([^()]*)\)", found[2] or "")
    if found[2] and series(f"`{name}` ({words})" for name, words in earlier) != found[2]:
        raise TableError(f"unparsed runs {found[2]!r} in the generated-by line of {tool}")
    given = [name for name, _ in names]
    runs = series(f"`{name}` ({words})" for name, words in
                  [(name, words) for name, words in earlier if name not in given] + list(names))
    line = f"<!-- generated by {tool} from {found[1]}, updated from {runs}; do not edit -->"
    return text[:found.start()] + line + text[found.end():]


def split_table(lines, header):
    """Index of the header and the cells of every line of the table under it, which must all parse."""
    if lines.count(header) != 1:
        raise TableError(f"expected one table headed {header!r}, found {lines.count(header)}")
    start = lines.index(header)
    width = header.count("|") - 1
    if start + 1 >= len(lines) or lines[start + 1] != "|" + "---|" * width:
        raise TableError(f"no separator under {header!r}")
    table = []
    for line in lines[start + 2:]:
        if not line.strip():
            break
        cells = [cell.strip() for cell in line.split("|")[1:-1]]
        if not line.startswith("|") or not line.endswith("|") or len(cells) != width:
            raise TableError(f"unparsed table line {line!r}")
        table.append(cells)
    return start, table


def join_cells(cells):
    return "| " + " | ".join(cells) + " |"


def earlier_sentence(lines, start, prefix=LATER):
    """The sentence of an earlier update right above the table that starts at lines[start], or ""."""
    if start >= 2 and lines[start - 1] == "" and lines[start - 2].startswith(prefix):
        return lines[start - 2]
    return ""


def set_later(lines, start, sentence):
    """Put sentence as the paragraph right above the table that starts at lines[start], in place of
    an earlier one."""
    if start >= 2 and lines[start - 1] == "" and lines[start - 2].startswith((LATER, LATER_GAINS)):
        return lines[:start - 2] + [sentence] + lines[start - 1:]
    return lines[:start] + [sentence, ""] + lines[start:]


def figure_cell(cell, where):
    if cell == "not run":
        return None
    try:
        return float(cell)
    except ValueError:
        raise TableError(f"unreadable figure {cell!r} at {where}") from None


def update_table(text, rows, later, pending):
    """text with the cells of the wire table at the later runs' places and loads replaced, the
    margins, the move and the status at 2x of those lines worked out again and every other cell
    kept. Returns the new text and the places missed at 2x that are not on the pending list."""
    by_name = {row["name"]: row for row in rows}
    lines = text.split("\n")
    start, table = split_table(lines, HEADER)
    places = {(cells[0], cells[1]): index for index, cells in enumerate(table)}

    unlisted, exact = [], {}
    for folder, load, _, figures in later:
        for (name, where), (value, netlist) in figures.items():
            if (name, where) not in places:
                raise TableError(f"{folder.name}: {name} at {where!r} has no line in the table")
            if name not in by_name:
                raise TableError(f"{folder.name}: {name} is not a row of the specification")
            row, cells = by_name[name], table[places[name, where]]
            kind = source(row, netlist)
            if cells[4] and cells[4] != kind:
                raise TableError(f"{name} at {where}: the table's source is {cells[4]}, the later run's {kind}")
            cells[4] = kind
            column = 5 if load == 1.0 else 7
            cells[column:column + 2] = [number(value), number(margin(row, value))]

            # Take the move from the runs' own figures where this update has them, because the
            # cells are rounded to four digits.
            exact.setdefault((name, where), {})[load] = value
            measured = exact[name, where]
            one = measured.get(1.0, figure_cell(cells[5], where))
            two = measured.get(2.0, figure_cell(cells[7], where))
            cells[9] = number(two - one) if one is not None and two is not None else ""
            if load == 2.0:
                cells[10] = status(row, where, value, pending)
                if cells[10].endswith("not on the pending list"):
                    unlisted.append(f"{name} at {where}")

    lines[start + 2:start + 2 + len(table)] = [join_cells(cells) for cells in table]
    lines = set_later(lines, start, later_sentence(rows, later, earlier_sentence(lines, start)))
    return "\n".join(lines), unlisted


def update_gains(text, later):
    """text with the lines of the loop-gain table that the later model runs measured replaced."""
    lines = text.split("\n")
    start, table = split_table(lines, GAINS_HEADER)
    index = {(cells[0], cells[1]): position for position, cells in enumerate(table)}
    replaced, new = [], []
    for folder, load, words, figures in later:
        gains = loop_gains([folder])
        for corner, found in gains.items():
            key = (corner, f"{load:g}x")
            if key not in index:
                raise TableError(f"{folder.name}: no line for {corner} at {load:g}x in the loop-gain table")
            cells = gains_cells(corner, key[1], found, figures.get(("crossover", corner)),
                                figures.get(("phase_margin", corner)))
            # a figure that the run did not print stays as it was
            table[index[key]] = [new or old for new, old in zip(cells, table[index[key]])]
        if gains:
            replaced.append(f"{series(sorted(gains, key=place_order))} at {load:g}x from `{folder.name}` ({words})")
            new.append((replaced[-1], folder.name, load, set(gains)))
    if not replaced:
        return text
    lines[start + 2:start + 2 + len(table)] = [join_cells(cells) for cells in table]
    kept = keep_earlier(earlier_sentence(lines, start, LATER_GAINS), LATER_GAINS, new)
    lines = set_later(lines, start, LATER_GAINS + series(kept + replaced) + ".")
    return "\n".join(lines)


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


def gains_cells(corner, load, found, crossover, margin_deg):
    return [corner, load, str(found["band"]), f"{found['vctrl']:.4f}", f"{1e6 * found['icp']:.1f}",
            f"{found['kvco'] / 1e9:.2f}", "" if crossover is None else number(crossover[0]),
            "" if margin_deg is None else number(margin_deg[0])]


def gains_table(plain, doubled, figures_plain, figures_doubled):
    lines = [GAINS_HEADER, "|---|---|---|---|---|---|---|---|"]
    for corner in ("tt", "ss", "ff"):
        for load, gains, figures in (("1x", plain, figures_plain), ("2x", doubled, figures_doubled)):
            if corner in gains:
                lines.append(join_cells(gains_cells(corner, load, gains[corner], figures.get(("crossover", corner)),
                                                    figures.get(("phase_margin", corner)))))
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


def place_order(where):
    corner = where.split()[0] if where else ""
    return (("tt", "ss", "ff").index(corner) if corner in ("tt", "ss", "ff") else 3, where)


def number(value):
    return f"{value:.4g}"


def table(rows, plain, doubled, pending, left_out):
    lines = [HEADER, "|---|---|---|---|---|---|---|---|---|---|---|"]
    unlisted, missing = [], []
    for row in rows:
        name = row["name"]
        places = sorted({where for (key, where) in list(plain) + list(doubled) if key == name}, key=place_order)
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


def update(path, rows, later, pending):
    text = path.read_text()
    text, unlisted = update_table(text, rows, later, pending)

    # A gain line holds a run's crossover and margin, so it is replaced only from a run whose
    # crossover or margin is taken, and never from one taken for other rows alone.
    figure = {row["name"]: row["figure"] for row in rows}
    gains = [run for run in later if run[0].joinpath("spec", "model").is_dir()
             and any(figure.get(name) in GAIN_FIGURES for name, _ in run[3])]
    text = update_gains(text, gains)
    text = generated_line(text, "tools/wires_table.py", [(folder.name, words) for folder, _, words, _ in later])
    path.write_text(text)
    return unlisted


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plain", type=Path, nargs="+", help="run folders at wire_scale 1")
    parser.add_argument("--doubled", type=Path, nargs="+", help="run folders at wire_scale 2")
    parser.add_argument("--run", help="words naming the two runs")
    add_later_arguments(parser)
    parser.add_argument("--left-out", action="append", default=[], metavar="BENCH=REASON",
                        help="a bench that make wires does not run, with the reason")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/wires.md")
    arguments = parser.parse_args()

    rows = load_rows(ROOT / "signoff/pll.toml")
    pending = pending_keys(ROOT / "signoff/pending")
    if arguments.update:
        if arguments.plain or arguments.doubled or arguments.run or arguments.left_out:
            parser.error("--update takes only --rerun-plain, --rerun-doubled and --out")
        later = read_later(arguments.rerun_plain, arguments.rerun_doubled)
        if not later:
            parser.error("--update needs --rerun-plain or --rerun-doubled")
        unlisted = update(arguments.out, rows, later, pending)
        for item in unlisted:
            print(f"wires_table: {item}: missed at 2x and not on the pending list", file=sys.stderr)
        return 1 if unlisted else 0
    if not (arguments.plain and arguments.doubled and arguments.run):
        parser.error("--plain, --doubled and --run are needed without --update")
    if arguments.rerun_plain or arguments.rerun_doubled:
        parser.error("later runs go with --update")

    left_out = dict(item.split("=", 1) for item in arguments.left_out)
    plain = read_runs(arguments.plain, 1.0)
    doubled = read_runs(arguments.doubled, 2.0)
    text, unlisted, missing = table(rows, plain, doubled, pending, left_out)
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
