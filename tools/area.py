#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "pll"

# KIT PITCHES
# ASAP7 PDK Design Rule Manual, section 3.3 (FIN.S.1) and section 3.4 (GATE.S.1).
FIN_PITCH = 0.027  # um
GATE_PITCH = 0.054  # um, contacted
# The kit's asap7sc7p5t cells are 7.5 M2 tracks tall. Section 3.12 gives M1 to M3 an 18 nm width
# and 18 nm spacing (M1.W.1, M1.S.1), so a track is 36 nm. The cells' extracted netlists hold at
# most three fins in a row.
CELL_HEIGHT = 0.270  # um
CELL_FINS = 3

# FOOTPRINT RULE
# A library cell is ten fin pitches tall and holds one N and one P row, so every device is
# charged two fin pitches for the active spacing and the rails. The extra gate pitch is its
# diffusion break.
FIN_OVERHEAD = (round(CELL_HEIGHT / FIN_PITCH) - 2 * CELL_FINS) // 2
GATE_LENGTH = 21e-9  # m, channel of one gate
LAYOUT_FACTOR = 2.0  # wiring and guard rings, transistors only

# ASSUMED PASSIVES
# The kit draws neither a capacitor nor a resistor.
MOM_DENSITY = 2.0  # fF/um^2, metal-oxide-metal fingers in M1 to M3
SHEET_RESISTANCE = 500.0  # ohm/square
RESISTOR_WIDTH = 0.1  # um
RESISTOR_PITCH = 0.2  # um, width and spacing

SCALES = ("cap_scale", "res_scale", "wire_scale")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
TOKEN = re.compile(r"\{[^}]*\}|\S+")
COMMENT = re.compile(r"\s\$")
SPLIT = (("filter", "C1"),)  # shown on a line of their own, ahead of the blocks


class AreaError(Exception):
    pass


@dataclass
class Device:
    name: str
    fins: int
    length: float

    @property
    def gates(self):
        return math.ceil(round(self.length / GATE_LENGTH, 6))

    @property
    def area(self):
        return (self.fins + FIN_OVERHEAD) * FIN_PITCH * (self.gates + 1) * GATE_PITCH


@dataclass
class Cell:
    name: str
    devices: list = field(default_factory=list)
    capacitors: dict = field(default_factory=dict)
    resistors: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    wires: int = 0


@dataclass
class Row:
    name: str
    transistors: int = 0
    fins: int = 0
    device_area: float = 0.0
    capacitance: float = 0.0
    resistance: float = 0.0

    @property
    def capacitor_area(self):
        return self.capacitance * 1e15 / MOM_DENSITY

    @property
    def resistor_area(self):
        return self.resistance / SHEET_RESISTANCE * RESISTOR_WIDTH * RESISTOR_PITCH

    @property
    def area(self):
        return self.device_area + self.capacitor_area + self.resistor_area

    def add(self, other):
        self.transistors += other.transistors
        self.fins += other.fins
        self.device_area += other.device_area
        self.capacitance += other.capacitance
        self.resistance += other.resistance


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise AreaError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def value(text, where):
    # scale parameters are taken at 1
    if not text.startswith("{"):
        return number(text, where)
    factors = text.strip("{}").replace(" ", "").split("*")
    result = number(factors[0], where)
    for factor in factors[1:]:
        if factor not in SCALES:
            raise AreaError(f"{where}: cannot evaluate {text!r}")
    return result


def logical_lines(path):
    lines = []
    for index, raw in enumerate(path.read_text().splitlines(), 1):
        text = COMMENT.split(raw, 1)[0].strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        elif text and not text.startswith("*"):
            lines.append((index, text))
    return lines


def parse_cell(path):
    cell = None
    for line, text in logical_lines(path):
        where = f"{path.name}:{line}"
        tokens = TOKEN.findall(text)
        name = tokens[0]
        kind = name[0].upper()

        if name.lower() == ".subckt":
            if cell is not None:
                raise AreaError(f"{where}: more than one subcircuit in the file")
            cell = Cell(tokens[1])
            continue
        if name.lower() == ".ends":
            continue
        if cell is None:
            raise AreaError(f"{where}: {name} outside a subcircuit")

        if kind == "N":
            parameters = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
            if "nfin" not in parameters or "l" not in parameters:
                raise AreaError(f"{where}: device {name} needs nfin= and l=")
            fins = number(parameters["nfin"], where)
            if fins < 1 or fins != int(fins):
                raise AreaError(f"{where}: device {name} has nfin={parameters['nfin']}")
            cell.devices.append(Device(name, int(fins), number(parameters["l"], where)))
        elif kind == "C" and name.lower().startswith("cw"):
            cell.wires += 1
        elif kind in "CR":
            if len(tokens) < 4:
                raise AreaError(f"{where}: {name} has no value")
            parts = cell.capacitors if kind == "C" else cell.resistors
            parts[name] = value(tokens[3], where)
        elif kind == "X":
            cell.instances.append(tokens[-1])
        else:
            raise AreaError(f"{where}: cannot size {name}")

    if cell is None:
        raise AreaError(f"{path.name}: no subcircuit")
    return cell


def block_row(name, cell, left_out=()):
    row = Row(name)
    row.transistors = len(cell.devices)
    row.fins = sum(device.fins for device in cell.devices)
    row.device_area = LAYOUT_FACTOR * sum(device.area for device in cell.devices)
    row.capacitance = sum(farads for part, farads in cell.capacitors.items() if part not in left_out)
    row.resistance = sum(ohms for part, ohms in cell.resistors.items() if part not in left_out)
    return row


def read_blocks(folder):
    top = parse_cell(folder / f"{TOP}.sp")
    if top.devices or top.capacitors or top.resistors:
        raise AreaError(f"{TOP}.sp: the top level holds parts of its own")
    spare = {path.stem for path in folder.glob("*.sp")} - set(top.instances) - {TOP}
    if spare:
        raise AreaError(f"{', '.join(sorted(spare))} not placed in {TOP}.sp")

    cells = {}
    for name in top.instances:
        path = folder / f"{name}.sp"
        if not path.is_file():
            raise AreaError(f"{TOP}.sp places {name}, which has no {path.name}")
        cell = parse_cell(path)
        if cell.name != name:
            raise AreaError(f"{path.name} holds {cell.name}, not {name}")
        if cell.instances:
            raise AreaError(f"{path.name}: subcircuit instances inside a block are not sized")
        cells[name] = cell
    return top, cells


def table_rows(cells):
    rows = []
    for block, part in SPLIT:
        cell = cells[block]
        if part not in cell.capacitors and part not in cell.resistors:
            raise AreaError(f"{block} has no {part}")
        rows.append(Row(f"{block} {part}", capacitance=cell.capacitors.get(part, 0.0),
                        resistance=cell.resistors.get(part, 0.0)))

    for name, cell in cells.items():
        left_out = [part for block, part in SPLIT if block == name]
        label = f"{name} without {', '.join(left_out)}" if left_out else name
        rows.append(block_row(label, cell, left_out))

    total = Row("total")
    for row in rows:
        total.add(row)
    return rows + [total]


def figures(row):
    return [str(row.transistors), str(row.fins), f"{row.device_area:.1f}", f"{row.capacitance * 1e12:.3f}",
            f"{row.capacitor_area:.1f}", f"{row.resistance / 1e3:.1f}", f"{row.resistor_area:.1f}",
            f"{row.area:.1f}"]


def note(wires):
    return "\n".join([
        "Every figure is an estimate from the schematics, because no analog block is drawn yet.",
        "",
        f"- A transistor of nfin fins and length l takes (nfin + {FIN_OVERHEAD}) fin pitches by "
        f"(ceil(l / {GATE_LENGTH * 1e9:.0f} nm) + 1) contacted gate pitches. The fin pitch of "
        f"{FIN_PITCH * 1e3:.0f} nm and the gate pitch of {GATE_PITCH * 1e3:.0f} nm are FIN.S.1 and GATE.S.1 "
        "of the ASAP7 PDK Design Rule Manual (sections 3.3 and 3.4).",
        f"- The {FIN_OVERHEAD} extra fins are what the kit's 7.5-track cells spend on active spacing and rails. "
        f"Those cells are {CELL_HEIGHT * 1e3:.0f} nm tall (7.5 M2 tracks at the 36 nm pitch of section 3.12) "
        f"and hold two rows of at most {CELL_FINS} fins. The extra gate pitch is the diffusion break.",
        f"- Transistor areas include a factor of {LAYOUT_FACTOR:g} for wiring and guard rings.",
        f"- Capacitors are metal-oxide-metal fingers in M1 to M3 at an assumed, conservative {MOM_DENSITY:g} "
        "fF/µm², since the kit draws no capacitor. No layout factor is applied.",
        f"- Resistors are an assumed {SHEET_RESISTANCE:g} Ω/sq film drawn {RESISTOR_WIDTH:g} µm wide on a "
        f"{RESISTOR_PITCH:g} µm pitch, since the kit draws no resistor. The pitch covers their spacing and "
        "no further factor is applied.",
        f"- The {wires} wire-load capacitors (Cw...) stand for wires, not drawn parts, and are left out.",
        "- The logic of rtl/ is standard cells placed and routed by the kit's flow. It is left out here, "
        "and its area is given under Logic layout.",
    ])


def markdown(rows, wires):
    header = ("| Block | Transistors | Fins | Transistor area (µm²) | Capacitance (pF) | Capacitor area (µm²) "
              "| Resistance (kΩ) | Resistor area (µm²) | Area (µm²) |")
    lines = ["<!-- generated by tools/area.py from spice/; do not edit -->", header, "|---" * 9 + "|"]
    for row in rows:
        name = f"**{row.name}**" if row.name == "total" else row.name
        lines.append(f"| {name} | " + " | ".join(figures(row)) + " |")
    return "\n".join(lines) + "\n\n" + note(wires)


def main():
    parser = argparse.ArgumentParser(description="Estimate the area of every block of spice/ from its netlist.")
    output = parser.add_mutually_exclusive_group()
    output.add_argument("--markdown", action="store_true", help="table and note in Markdown (the default)")
    output.add_argument("--csv", action="store_true", help="table alone as CSV")
    arguments = parser.parse_args()

    top, cells = read_blocks(ROOT / "spice")
    rows = table_rows(cells)
    wires = top.wires + sum(cell.wires for cell in cells.values())

    if arguments.csv:
        writer = csv.writer(sys.stdout, lineterminator="\n")
        writer.writerow(["block", "transistors", "fins", "transistor_um2", "capacitance_pf", "capacitor_um2",
                         "resistance_kohm", "resistor_um2", "area_um2"])
        for row in rows:
            writer.writerow([row.name] + figures(row))
    else:
        print(markdown(rows, wires))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
