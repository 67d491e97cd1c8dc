#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("asap7") / "pll_logic" / "base"
CORNERS = ("slow", "fast")

SLACK_LINE = re.compile(r"^(setup|hold)_slack_ns = (-?\d+\.\d+)$")
DRC_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
AREA_LINE = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.$")
DIE_LINE = re.compile(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;$")
UNITS_LINE = re.compile(r"^UNITS DISTANCE MICRONS (\d+) ;$")
POWER_TOTAL = re.compile(r"^Total\s+\S+\s+\S+\s+\S+\s+(\d\.\d+e[-+]\d+)\s")


class BenchError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def read(path):
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    return path.read_text(errors="replace")


# TIMING

def parse_sta_log(text, corner):
    """Worst setup and hold slack (ns) of one corner's timing log."""
    lines = text.splitlines()
    for line in lines:
        if line.startswith("Error") or "[ERROR" in line:
            raise BenchError(f"timing at the {corner} corner: {line}")
    try:
        start, end = lines.index("check_setup begin"), lines.index("check_setup end")
    except ValueError:
        raise BenchError(f"timing at the {corner} corner: no check_setup section") from None
    found = [line for line in lines[start + 1:end] if line.strip()]
    if found:
        raise BenchError(f"timing at the {corner} corner: check_setup found " + "; ".join(found[:5]))
    slacks = {}
    for line in lines:
        if line.startswith(("setup_slack", "hold_slack")):
            match = SLACK_LINE.match(line)
            if not match:
                raise BenchError(f"timing at the {corner} corner: unparsed line '{line}'")
            if match.group(1) in slacks:
                raise BenchError(f"timing at the {corner} corner: two {match.group(1)} slack lines")
            slacks[match.group(1)] = float(match.group(2))
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise BenchError(f"timing at the {corner} corner: no {kind} slack line")
    return slacks["setup"], slacks["hold"]


# ROUTING

def last_count(pattern, text, what):
    counts = [int(match.group(1)) for match in pattern.finditer(text)]
    if not counts:
        raise BenchError(f"the detailed routing log has no {what} line")
    return counts[-1]


def parse_route_log(text):
    """The detailed router's last violation count and the nets over the antenna rule after it."""
    for line in text.splitlines():
        if "[ERROR" in line:
            raise BenchError(f"detailed routing: {line}")
    return last_count(DRC_LINE, text, "violation count"), last_count(ANTENNA_LINE, text, "antenna")


# AREA AND POWER

def parse_area(report_log):
    for line in report_log.splitlines():
        match = AREA_LINE.match(line.strip())
        if match:
            return float(match.group(1)), float(match.group(2))
    raise BenchError("the final report has no 'Design area' line")


def parse_die(def_text):
    units = die = None
    for line in def_text.splitlines():
        line = line.strip()
        units = units or UNITS_LINE.match(line)
        die = die or DIE_LINE.match(line)
        if units and die:
            scale = int(units.group(1))
            x0, y0, x1, y1 = (int(value) / scale for value in die.groups())
            return x1 - x0, y1 - y0
    raise BenchError("the final DEF has no UNITS or DIEAREA line")


def parse_power(report):
    """Total power (W) of each corner's report_power in the flow's final report."""
    power, corner = {}, None
    for line in report.splitlines():
        if line.startswith("Corner: "):
            corner = line.split()[1]
        match = POWER_TOTAL.match(line)
        if match and corner:
            power[corner] = float(match.group(1))
            corner = None
    if set(power) != set(CORNERS):
        raise BenchError(f"the final report gives power at {sorted(power)}, not at {list(CORNERS)}")
    return power


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        run = subprocess.run(["sh", str(SCRIPT), str(work / "orfs")], capture_output=True, text=True)
        if run.returncode != 0:
            flow_log = work / "orfs" / "flow.log"
            tail = flow_log.read_text(errors="replace")[-3000:] if flow_log.is_file() else ""
            raise BenchError(f"flow/run.sh exited {run.returncode}: {run.stderr[-2000:]}\n{tail}")
        logs = work / "orfs" / "logs" / DESIGN
        results = work / "orfs" / "results" / DESIGN
        reports = work / "orfs" / "reports" / DESIGN

        slacks = {corner: parse_sta_log(read(work / "orfs" / f"sta_{corner}.log"), corner) for corner in CORNERS}
        drc, antenna = parse_route_log(read(logs / "5_2_route.log"))
        read(results / "6_final.odb")
        area, utilisation = parse_area(read(logs / "6_report.log"))
        width, height = parse_die(read(results / "6_final.def"))
        power = parse_power(read(reports / "6_finish.rpt"))
    except BenchError as error:
        log(f"flow bench: {error}")
        return 1

    for corner in CORNERS:
        setup, hold = slacks[corner]
        log(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    # each the worst of the two library corners, timed one at a time with the 5% derate
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    # the router's own count and the nets over the antenna rule after routing
    print(f"violations = {drc + antenna}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"utilisation_pct = {utilisation:.1f}")
    print(f"die_width_um = {width:.3f}")
    print(f"die_height_um = {height:.3f}")
    for corner in CORNERS:
        print(f"power_{corner}_mw = {power[corner] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
