#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23

# INTEGRATION
F_LOW = 10e3
F_HIGH = 125e6
OFFSETS = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 83)

# ISF RUN
KICKS = 32
KICK_SPACING = 8  # ring periods from one kick to the next
KICK_SETTLE = 3  # periods left out after a kick while the amplitude recovers
KICK_CHARGE = 50e-18  # C, a few percent of the node's charge swing
KICK_WIDTH = 2e-12
KICK_EDGE = 0.5e-12
KICK_RUNS = 2  # transients that share the kicks, run side by side
WARM_UP = 3e-9
STEPS = 200  # time steps a carrier cycle at most
STEP_CURRENT = 2e-6  # A drawn from the starving node to measure the frequency per current
LARGEST_GAP = 2 * math.pi / 6  # widest stretch of the cycle left without a kick
TRIM_TOLERANCE = 0.005  # ring frequency off the carrier after the trim of vctrl
TRIM_STEP = 0.03  # V below the loop's vctrl for the second free run
TRIM_RUNS = 2  # secant steps at most

# NOISE RUNS
PHASES = 32  # pinned operating points across one cycle
NOISE_SWEEP = "dec 10 1e3 1e11"

# signoff voids a run on any ngspice error, so every deck has one set of options and a failed
# deck stops the estimate. 10 GOhm to ground on every node (1e-10 S, 70 pA at the supply) gives
# the nodes that only off devices reach a DC path. At -40 C Newton still ends in NaN from its own
# start in some decks, while 1 GOhm converges but pulls nbf down by 3.6 mV at ff. So each deck
# first finds its operating point with 1 GOhm and starts Newton there with 10 GOhm.
SHUNT = "rshunt=1e10"
NEAR_SHUNT = "rshunt=1e9"
OP_MARGIN = 0.1  # V outside the rails that an operating point may reach

# Edge noise of the divider and of the detector is taken from one kit inverter
# (2 fins rvt, fanout of one) times the gate count of each path.
DIVIDER_GATES = 6  # 2/3 cell flop and TSPC counter flop from clkp to fb
DETECTOR_GATES = 10  # TSPC stage, modified inverter and buffer on each input

INPHASE_FLOOR = 0.1e-12  # s below zero that the in-phase charge may read

POOL = 2  # ngspice runs at once, one thread each

RING_PORTS = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "ibias": "ibias_ring", "band0": "band0",
              "band1": "band1", "band2": "band2", "band3": "band3", "clkp": "clkp", "clkn": "clkn"}
BIAS_PORTS = {"vdd": "vdd", "vss": "0", "ibias_pump": "ibias_pump", "ibias_ring": "ibias_ring", "vmid": "vmid"}
PUMP_PORTS = {"vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
              "pump_en": "pump_en", "hold": "hold", "lock": "lock", "pclk": "pclk", "ref": "ref",
              "ibias": "ibias_pump", "vmid": "vmid", "vctrl": "vctrl", "vc1": "vc1"}
STAGE_NODE = re.compile(r"^s\d+[pn]$")

SOURCES = ("ring_stages", "ring_tail", "bias", "pump", "resistor", "detector", "divider")
COLOURS = {"ring_stages": "tab:blue", "ring_tail": "tab:cyan", "bias": "tab:olive", "pump": "tab:red",
           "resistor": "tab:green", "detector": "tab:orange", "divider": "tab:purple", "total": "black"}


class JitterError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# NETLIST

def subcircuit(netlist, name):
    """Ports and device lines of one subcircuit of the netlist."""
    ports, lines, inside = None, [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:]], True
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside:
            lines.append(words)
    if ports is None:
        raise JitterError(f"no subcircuit {name} in {netlist}")
    return ports, lines


def instance(label, name, ports, connections):
    missing = [port for port in ports if port not in connections]
    if missing:
        raise JitterError(f"subcircuit {name} has ports the bench does not drive: {missing}")
    return f"{label} " + " ".join(connections[port] for port in ports) + f" {name}"


def ring_structure(netlist):
    ports, lines = subcircuit(netlist, "ring")
    stage_nodes, stage_devices, sources = set(), set(), {}
    transistors = [words for words in lines if words[0][0] in "Nn" and len(words) >= 6]
    for words in transistors:
        for node in (words[1], words[3]):
            if STAGE_NODE.match(node.lower()):
                stage_nodes.add(node.lower())
    for words in transistors:
        drain, source, model = words[1].lower(), words[3].lower(), words[5].lower()
        if drain in stage_nodes or source in stage_nodes:
            stage_devices.add(words[0].lower())
            if model.startswith("nmos") and drain in stage_nodes and source not in ("vss", "0"):
                sources[source] = sources.get(source, 0) + 1
    if len(stage_nodes) < 4 or not sources:
        raise JitterError(f"ring has no stage nodes named like s1p or no shared NMOS source: {sorted(stage_nodes)}")
    # the shared NMOS source of the stages is the starving node
    starving = max(sources, key=sources.get)
    return {"ports": ports, "stage_nodes": sorted(stage_nodes), "stage_devices": stage_devices,
            "starving": starving}


# NGSPICE

def header_temperature(header):
    found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise JitterError(f"{header} sets no .temp")
    return float(found[-1])


def spiceinit(work):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise JitterError(f"missing {osdi}")
    (work / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")


def simulate(work, name, lines):
    deck = work / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    logfile = work / f"{name}.log"
    with open(logfile, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    children = os.times()
    text = logfile.read_text(errors="replace")
    if result.returncode != 0:
        raise JitterError(f"ngspice exited with {result.returncode} on {deck}")
    for marker in ("Timestep too small", "timestep too small", "simulation(s) aborted", "Error:", "ERROR",
                   "IC on non-existent node"):
        if marker in text:
            raise JitterError(f"{logfile} reports '{marker}'")
    if "jitter_run_end" not in text:
        raise JitterError(f"{logfile} does not reach the end of the run")
    log(f"{name}: cpu {children.children_user + children.children_system:.1f} s so far")
    return text


def near_start(work, name, lines, vdd):
    """Every node of the deck's operating point with the 1 GOhm shunt."""
    simulate(work, f"{name}_near", lines + [f".options {NEAR_SHUNT}"] + control(["op", f"write {name}_near.raw all"]))
    point = read_raw(work / f"{name}_near.raw")
    check_operating_point(point, vdd)
    return {node[2:-1]: float(np.real(value[0])) for node, value in point.items()
            if node.startswith("v(") and "#" not in node}


def simulate_near(work, name, lines, commands, vdd, shunt=SHUNT):
    """The deck with the given shunt (10 GOhm unless told, none if empty) and Newton started from
    its operating point with 1 GOhm."""
    start = near_start(work, name, lines, vdd)
    return simulate(work, name, lines + nodeset_lines(start) + shunt_lines(shunt) + commands)


def shunt_lines(shunt):
    return [f".options {shunt}"] if shunt else []


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, keyed by name. Complex values come back complex."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise JitterError(f"cannot read {path}: {error}") from None
    lines = text.splitlines()
    fields, index = {}, 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        fields[key.strip()] = value.strip()
        index += 1
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        complex_values = "complex" in fields["Flags"]
    except (KeyError, ValueError):
        raise JitterError(f"{path} is not an ngspice ASCII raw file") from None
    if count < 1 or points < 1 or index + count + 1 >= len(lines):
        raise JitterError(f"{path} holds no vectors")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 2:
            raise JitterError(f"{path}: garbled variable line {line!r}")
        names.append(words[1].lower())
    body = lines[index + 1 + count:]
    if not body or not body[0].startswith("Values:"):
        raise JitterError(f"{path}: no Values section")
    tokens = " ".join(body[1:]).split()
    if len(tokens) != points * (count + 1):
        raise JitterError(f"{path}: {len(tokens)} numbers where {points * (count + 1)} were expected")
    try:
        table = [[complex(*map(float, token.split(","))) if complex_values else float(token)
                  for token in tokens[row * (count + 1) + 1:(row + 1) * (count + 1)]] for row in range(points)]
    except (ValueError, TypeError):
        raise JitterError(f"{path}: a value is not a number") from None
    data = np.array(table)
    if not np.all(np.isfinite(data)):
        raise JitterError(f"{path}: NaN or infinite value")
    result = {}
    for column, name in enumerate(names):
        result.setdefault(name, data[:, column])
    return result


def base_lines(title, header, netlist, vdd):
    return [title, f'.include "{header}"', f'.include "{netlist}"', f"Vdd vdd 0 {vdd}"]


def band_lines(band):
    return [f"Rband{bit} {'vdd' if (band >> bit) & 1 else '0'} band{bit} 1k" for bit in range(4)]


def ring_bench(netlist, structure, band, vctrl, ac=False):
    bias_ports, _ = subcircuit(netlist, "bias")
    return band_lines(band) + [
        f"Vctrl vctrl 0 {vctrl:.6f}" + (" ac 1" if ac else ""),
        instance("Xbias", "bias", bias_ports, BIAS_PORTS),
        # stands in for the pump's reference diode on the other bias output
        "Npumpbias ibias_pump ibias_pump 0 0 nmos_rvt l=21n nfin=5 asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7",
        instance("Xring", "ring", structure["ports"], RING_PORTS),
        # prescaler and synchroniser inputs on each output
        "Cloadp clkp 0 4f",
        "Cloadn clkn 0 4f",
        "Nploadp loadp clkp vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7",
        "Nnloadp loadp clkp 0 0 nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7",
        "Nploadn loadn clkn vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7",
        "Nnloadn loadn clkn 0 0 nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7",
        "Cwloadp loadp 0 {0.15f*wire_scale}",
        "Cwloadn loadn 0 {0.15f*wire_scale}"]


def control(commands):
    return [".control", "set filetype=ascii", "set noaskquit"] + commands + ["echo jitter_run_end", ".endc", ".end"]


# RING TRANSIENT

def ring_operating_point(work, name, header, netlist, vdd, structure, band, vctrl, shunt=SHUNT):
    """Operating point of the ring bench with its first stage held high on its first node and
    low on the other, every node but the sources (V), the start of every ring transient."""
    # The balanced operating point leaves the output buffers at their switching point, where
    # Newton fails at -40 C, and needs a kick to start. With one stage held, every stage is
    # latched and the bias nodes sit exactly where they do in the balanced point.
    first, other = held_stage(structure)
    lines = base_lines(f"jitter {name}", header, netlist, vdd) + ring_bench(netlist, structure, band, vctrl)
    lines += [f"Vhold_{first} xring.{first} 0 {vdd}", f"Vhold_{other} xring.{other} 0 0"]
    simulate_near(work, name, lines, control(["op", f"write {name}.raw all"]), vdd, shunt)
    values = read_raw(work / f"{name}.raw")
    check_operating_point(values, vdd)
    return {node[2:-1]: float(np.real(value[0])) for node, value in values.items()
            if node.startswith("v(") and "#" not in node and node not in ("v(vdd)", "v(vctrl)")}


def held_stage(structure):
    first = structure["stage_nodes"][0]
    other = first[:-1] + ("p" if first.endswith("n") else "n")
    if other not in structure["stage_nodes"]:
        raise JitterError(f"stage node {first} has no complement {other}")
    return first, other


def ring_transient(work, name, header, netlist, vdd, structure, band, vctrl, start, stop, carrier, kicks=(),
                   extra=(), shunt=SHUNT, step=None):
    """Ring started from its operating point (start), released at once, with charge kicks into
    the first stage node at the times in kicks. The largest time step is step, or a 200th of a
    carrier period."""
    first = structure["stage_nodes"][0]
    lines = base_lines(f"jitter {name}", header, netlist, vdd)
    lines += ring_bench(netlist, structure, band, vctrl)
    lines += list(extra)
    lines += [".options method=trap"] + shunt_lines(shunt)
    if len(kicks):
        points = ["0 0"]
        for moment in kicks:
            begin = moment - KICK_WIDTH / 2
            height = KICK_CHARGE / (KICK_WIDTH - KICK_EDGE)
            points += [f"{begin:.6e} 0", f"{begin + KICK_EDGE:.6e} {height:.6e}",
                       f"{begin + KICK_WIDTH - KICK_EDGE:.6e} {height:.6e}", f"{begin + KICK_WIDTH:.6e} 0"]
        lines.append(f"Ikick 0 xring.{first} pwl({' '.join(points)})")
    # Newton holds every node at the operating point and lets them go at the first step, so the
    # devices' inner nodes start consistent with it and the held stage starts to switch.
    lines += nodeset_lines(start, keyword=".ic")
    vectors = ["v(clkp)"] + [f"v(xring.{node})" for node in structure["stage_nodes"]]
    vectors.append(f"v(xring.{structure['starving']})")
    step = step or 1 / (STEPS * carrier)
    lines += control(["set wr_vecnames", "set wr_singlescale", "set numdgt=15",
                      "save " + " ".join(vectors),
                      f"tran {step / 2:.3e} {stop:.6e} 0 {step:.3e}",
                      f"wrdata {name}.txt " + " ".join(vectors)])
    simulate(work, name, lines)
    data = measure.read_wrdata(work / f"{name}.txt")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise JitterError(f"{name} stopped at {data['time'][-1]:.4e} s")
    return data


def free_frequency(data, vdd, start, stop):
    return measure.mean_frequency(rising_edges(data, "v(clkp)", vdd / 2), start=start, stop=stop)


def ring_point(work, name, header, netlist, vdd, structure, band, vctrl, carrier):
    """Operating point and free run of the ring at vctrl, and its frequency after the warm-up."""
    settled = WARM_UP + KICK_SPACING / carrier
    start = ring_operating_point(work, f"{name}_op", header, netlist, vdd, structure, band, vctrl)
    free = ring_transient(work, name, header, netlist, vdd, structure, band, vctrl, start, settled, carrier)
    return {"vctrl": vctrl, "start": start, "free": free, "hz": free_frequency(free, vdd, WARM_UP, settled),
            "settled": settled}


def secant(points, target):
    """vctrl at which the line through the two points nearest the target frequency reaches it."""
    first, second = sorted(points, key=lambda point: abs(point["hz"] - target))[:2]
    if first["hz"] == second["hz"]:
        raise JitterError(f"the ring runs at {first['hz'] / 1e9:.4f} GHz at {first['vctrl']:.4f} and "
                          f"{second['vctrl']:.4f} V")
    return first["vctrl"] + (target - first["hz"]) * (second["vctrl"] - first["vctrl"]) / (second["hz"] - first["hz"])


def kicked_ring(work, name, header, netlist, vdd, structure, band, vctrl, start, carrier, period, kicks):
    """Phases (rad) and sensitivities (rad/C) of the kicks of one kicked run."""
    first = structure["stage_nodes"][0]
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    data = ring_transient(work, name, header, netlist, vdd, structure, band, vctrl, start, stop, carrier, kicks)
    edges = rising_edges(data, "v(clkp)", vdd / 2)
    node = data[f"v(xring.{first})"]
    steady = (data["time"] > WARM_UP) & (data["time"] < kicks[0] - period)
    low, high = float(node[steady].min()), float(node[steady].max())
    reference = rising_edges(data, f"v(xring.{first})", (low + high) / 2)
    phases, sensitivities, _ = isf_from_edges(edges, reference, kicks, KICK_CHARGE)
    return phases, sensitivities


def kick_plan(settled, period, kicks=KICKS, runs=KICK_RUNS):
    """Kick times of each kicked run (s). Kicks are placed in periods of the ring itself, at
    golden-ratio fractions of the period, so that the ring's slow drift cannot sweep them into
    one part of the cycle. The runs take every runs-th kick of one sequence."""
    fractions = (np.arange(kicks) * (math.sqrt(5) - 1) / 2) % 1.0
    return [settled + (np.arange(chosen.size) * KICK_SPACING + chosen) * period
            for chosen in (fractions[run::runs] for run in range(runs))]


def widest_gap(phases):
    phases = np.sort(np.asarray(phases, dtype=float) % (2 * math.pi))
    return float(np.diff(np.concatenate((phases, [phases[0] + 2 * math.pi]))).max())


def rising_edges(data, vector, level):
    swing = np.ptp(data[vector][data["time"] > WARM_UP / 2])
    if swing < 0.2 * np.max(np.abs(data[vector])):
        raise JitterError(f"{vector} does not swing, the ring is not oscillating")
    return measure.crossings(data["time"], data[vector], level, "rising", hysteresis=swing / 5)


def cycle_states(data, node, phases, pinned):
    """Every saved node but the pinned ones at each phase of the last whole cycle of data,
    the phase counted from the rising crossing of node, as a start for the pinned runs."""
    vector = f"v(xring.{node})"
    steady = data["time"] > WARM_UP
    level = (float(data[vector][steady].min()) + float(data[vector][steady].max())) / 2
    edges = rising_edges(data, vector, level)
    edges = edges[edges > WARM_UP]
    if edges.size < 2:
        raise JitterError(f"{vector} has no whole cycle after the warm-up")
    start, length = edges[-2], edges[-1] - edges[-2]
    held = {f"xring.{name}" for name in pinned}
    nodes = [name for name in data if name.startswith("v(") and name[2:-1] not in held]
    if not any(name.startswith(("v(xring.", "v(xbias.")) for name in nodes):
        raise JitterError("the free run saved no free node of the ring or the bias")
    return [{name[2:-1]: float(np.interp(start + phase / (2 * math.pi) * length, data["time"], data[name]))
             for name in nodes} for phase in phases]


def nodeset_lines(start, per_line=8, keyword=".nodeset"):
    """A .nodeset for every node of start; Newton begins there and then lets the nodes go."""
    items = [f"v({node})={value:.6f}" for node, value in sorted(start.items())]
    return [f"{keyword} " + " ".join(items[index:index + per_line]) for index in range(0, len(items), per_line)]


def ring_frequency(work, name, header, netlist, vdd, structure, band, vctrl, stop=4e-9):
    start = ring_operating_point(work, f"{name}_op", header, netlist, vdd, structure, band, vctrl)
    data = ring_transient(work, name, header, netlist, vdd, structure, band, vctrl, start, stop, 4e9)
    return free_frequency(data, vdd, stop / 2, None)


# IMPULSE SENSITIVITY

def isf_from_edges(edges, reference_edges, kicks, charge, spacing=KICK_SPACING, settle=KICK_SETTLE):
    """Phase of each kick in the cycle (rad, from the node's rising crossing) and the
    phase shift it caused over its charge (rad/C, advance positive).

    edges are output edges, reference_edges the rising crossings of the kicked node.
    Around each kick the output edges before it (after the previous kick settled) and
    after it (once settled) are fitted with one quadratic drift and a step.
    """
    edges = np.asarray(edges, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.size < 8 or reference_edges.size < 3 or kicks.size < 1 or charge == 0:
        raise JitterError("too few edges or kicks for the impulse sensitivity")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise JitterError("edges and kicks must be increasing")
    period = float(np.median(np.diff(edges)))
    phases, sensitivities = [], []
    for index, kick in enumerate(kicks):
        before = kicks[index - 1] + settle * period if index else kick - (spacing - settle) * period
        after = kicks[index + 1] if index + 1 < kicks.size else kick + spacing * period
        pre = np.flatnonzero((edges > before) & (edges < kick))
        post = np.flatnonzero((edges > kick + settle * period) & (edges < after))
        if pre.size < 3 or post.size < 3:
            raise JitterError(f"kick at {kick * 1e9:.3f} ns has {pre.size} edges before and {post.size} after")
        chosen = np.concatenate((pre, post))
        count = chosen - chosen[0]
        model = np.column_stack((np.ones(chosen.size), count, count ** 2, (chosen >= post[0]).astype(float)))
        solution, *_ = np.linalg.lstsq(model, edges[chosen], rcond=None)
        step = solution[3]
        last = np.searchsorted(reference_edges, kick) - 1
        if last < 1:
            raise JitterError(f"no rising crossing of the kicked node before the kick at {kick * 1e9:.3f} ns")
        local = reference_edges[last] - reference_edges[last - 1]
        phases.append(2 * math.pi * (((kick - reference_edges[last]) / local) % 1.0))
        sensitivities.append(-2 * math.pi * step / period / charge)
    order = np.argsort(phases)
    phases = np.asarray(phases)[order]
    sensitivities = np.asarray(sensitivities)[order]
    gaps = np.diff(np.concatenate((phases, [phases[0] + 2 * math.pi])))
    return phases, sensitivities, float(gaps.max())


def periodic_interp(phase, known_phase, known_values):
    known_phase = np.asarray(known_phase)
    known_values = np.asarray(known_values)
    return np.interp(np.asarray(phase) % (2 * math.pi), np.concatenate((known_phase - 2 * math.pi, known_phase,
                                                                          known_phase + 2 * math.pi)),
                     np.concatenate((known_values, known_values, known_values)))


# DEVICE NOISE

def noise_spectra(raw, output="onoise_"):
    """Per-device output noise (total and flicker, A/sqrt(Hz) for a 1 Ohm sense) and the frequency grid."""
    if "frequency" not in raw or "onoise_spectrum" not in raw:
        raise JitterError("noise file holds no frequency or onoise_spectrum vector")
    frequency = np.real(raw["frequency"])
    devices = {}
    for name, values in raw.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if device.endswith("_1overf"):
            devices.setdefault(device[:-len("_1overf")], {})["flicker"] = np.abs(np.real(values))
        elif "_" not in device.split(".")[-1]:
            devices.setdefault(device, {})["total"] = np.abs(np.real(values))
    spectra = {}
    for device, parts in devices.items():
        if "total" not in parts:
            continue
        flicker = parts.get("flicker", np.zeros_like(frequency))
        spectra[device.removeprefix("n.").removeprefix("r.")] = (parts["total"] ** 2, np.minimum(flicker ** 2,
                                                                                                  parts["total"] ** 2))
    if not spectra:
        raise JitterError("noise file holds no per-device spectra")
    total = np.real(raw["onoise_spectrum"]) ** 2
    summed = sum(part[0] for part in spectra.values())
    if np.any(np.abs(summed - total) > 0.02 * total + 1e-40):
        raise JitterError("per-device noise does not add up to the total spectrum")
    return frequency, spectra


def check_operating_point(raw, vdd):
    voltages = {name: float(np.real(values[0])) for name, values in raw.items() if name.startswith("v(")}
    if not voltages:
        raise JitterError("operating point holds no node voltages")
    stray = {name: value for name, value in voltages.items() if not -OP_MARGIN <= value <= vdd + OP_MARGIN}
    if stray:
        name = max(stray, key=lambda key: abs(stray[key]))
        raise JitterError(f"operating point has {len(stray)} nodes outside the rails, {name} at {stray[name]:.4g} V")


def log_interp(frequency, values, at):
    values = np.maximum(np.asarray(values, dtype=float), 1e-60)
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(values)))


def pinned_noise(work, name, header, netlist, vdd, structure, band, vctrl, pins, sense):
    lines = base_lines(f"jitter {name}", header, netlist, vdd)
    lines += ring_bench(netlist, structure, band, vctrl, ac=True)
    for node, value in pins.items():
        if node == sense:
            lines += [f"Vpin_{node} pin_{node} 0 {value:.6f}", f"Vsense xring.{node} pin_{node} 0"]
        else:
            lines.append(f"Vpin_{node} xring.{node} 0 {value:.6f}")
    lines += ["Hsense sense 0 Vsense 1", "Rsense sense 0 1meg"]
    commands = control(["op", f"write {name}_op.raw all", f"noise v(sense) Vctrl {NOISE_SWEEP} 1",
                        "setplot noise1", f"write {name}.raw all"])
    simulate_near(work, name, lines, commands, vdd)
    check_operating_point(read_raw(work / f"{name}_op.raw"), vdd)
    frequency, spectra = noise_spectra(read_raw(work / f"{name}.raw"))
    # band drivers, loads and the sense are bench parts
    return frequency, {device: parts for device, parts in spectra.items() if device.startswith(("xring.", "xbias."))}


def starving_gain(work, header, netlist, vdd, structure, band, vctrl, pins):
    """Current into the pinned starving node per volt of vctrl (A/V)."""
    step = 5e-3
    lines = base_lines("jitter starving gain", header, netlist, vdd)
    lines += ring_bench(netlist, structure, band, vctrl)
    lines += [f"Vpin_{node} xring.{node} 0 {value:.6f}" for node, value in pins.items()]
    commands = control([f"dc Vctrl {vctrl - step:.6f} {vctrl + step:.6f} {step:.6f}",
                        f"write starving_gain.raw i(vpin_{structure['starving']})"])
    simulate_near(work, "starving_gain", lines, commands, vdd)
    raw = read_raw(work / "starving_gain.raw")
    current = np.real(next(values for name, values in raw.items() if name.startswith("i(")))
    if current.size != 3:
        raise JitterError("starving gain sweep did not give three points")
    gain = (current[2] - current[0]) / (2 * step)
    if gain == 0:
        raise JitterError("vctrl does not move the current of the starving node")
    return abs(gain)


def node_capacitance(work, header, netlist, vdd, structure, band, vctrl, pins, node, frequency):
    lines = base_lines("jitter node capacitance", header, netlist, vdd)
    lines += ring_bench(netlist, structure, band, vctrl)
    lines += [f"Vpin_{other} xring.{other} 0 {value:.6f}" for other, value in pins.items() if other != node]
    lines += [f"Iprobe 0 xring.{node} dc 0 ac 1"]
    commands = control(["op", "write node_capacitance_op.raw all", f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                        f"write node_capacitance.raw v(xring.{node})"])
    simulate_near(work, "node_capacitance", lines, commands, vdd)
    check_operating_point(read_raw(work / "node_capacitance_op.raw"), vdd)
    raw = read_raw(work / "node_capacitance.raw")
    voltage = next(values for name, values in raw.items() if name.startswith("v("))
    return float(np.imag(1 / voltage[0]) / (2 * math.pi * frequency))


# PHASE NOISE OF THE FREE RUNNING RING

def ring_stage_noise(offsets, carrier, isf_phase, isf, noise_phase, frequency, spectra, nodes):
    """Free-running phase noise S_phi (rad^2/Hz, single sided) of the stage devices.

    isf is the phase shift over charge (rad/C) at isf_phase. spectra maps each device
    to a list over noise_phase of (total, flicker) current spectra (A^2/Hz) on
    frequency. White noise is taken at the carrier and weighted by the square of the
    sensitivity over the cycle; flicker of each device is weighted by the cycle mean
    of the sensitivity times its noise amplitude. nodes equal stage nodes add up.
    """
    sensitivity = periodic_interp(noise_phase, isf_phase, isf)
    white = 0.0
    flicker = np.zeros_like(offsets)
    for parts in spectra.values():
        total = np.array([log_interp(frequency, part[0], carrier) for part in parts])
        low = np.array([log_interp(frequency, part[1], carrier) for part in parts])
        white += np.mean(sensitivity ** 2 * np.maximum(total - low, 0.0))
        amplitude = np.array([np.sqrt(log_interp(frequency, part[1], offsets)) for part in parts])
        flicker += np.mean(sensitivity[:, None] * amplitude, axis=0) ** 2
    return nodes * (white + flicker) / (2 * math.pi * offsets) ** 2


# LOOP

def loop_gain(offsets, loop):
    s = 2j * math.pi * np.asarray(offsets, dtype=float)
    c1, c2, r = loop["c1"], loop["c2"], loop["r"]
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    oscillator = 2 * math.pi * loop["kvco"] / s
    gain = loop["icp"] / (2 * math.pi) * impedance * oscillator / loop["n"] * np.exp(-s * loop["delay"])
    return gain, impedance, oscillator


def shaping(offsets, loop):
    """Power transfers to the output phase: of the free-running ring (high pass), of
    a phase at the detector input (rad, low pass with N squared), of a pump current
    (A) and of a series voltage in the filter resistor (V)."""
    gain, impedance, oscillator = loop_gain(offsets, loop)
    s = 2j * math.pi * np.asarray(offsets, dtype=float)
    c1, c2, r = loop["c1"], loop["c2"], loop["r"]
    closed = 1 / (1 + gain)
    divider = c1 / (c1 + c2) / (1 + s * r * c1 * c2 / (c1 + c2))
    return {"ring": np.abs(closed) ** 2,
            "input": loop["n"] ** 2 * np.abs(gain * closed) ** 2,
            "current": np.abs(impedance * oscillator * closed) ** 2,
            "resistor": np.abs(divider * oscillator * closed) ** 2}


def crossover(loop, low=1e4, high=1e9):
    offsets = np.logspace(math.log10(low), math.log10(high), 4000)
    magnitude = np.abs(loop_gain(offsets, loop)[0])
    above = np.flatnonzero(magnitude < 1)
    if not above.size or above[0] == 0:
        raise JitterError("loop gain does not cross unity inside the search range")
    index = above[0]
    return float(np.exp(np.interp(0.0, [-math.log(magnitude[index - 1]), -math.log(magnitude[index])],
                                  [math.log(offsets[index - 1]), math.log(offsets[index])])))


# INTEGRATION

def integrate(offsets, density, low=F_LOW, high=F_HIGH):
    """Integral of a spectral density over [low, high], exact for a power law between points."""
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    if offsets.size < 2 or offsets.shape != density.shape or np.any(np.diff(offsets) <= 0):
        raise JitterError("offsets must increase and match the density")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise JitterError("density must be finite and not negative")
    if low < offsets[0] * (1 - 1e-9) or high > offsets[-1] * (1 + 1e-9) or high <= low:
        raise JitterError(f"integration band {low:g} to {high:g} Hz is outside the offsets")
    grid = np.unique(np.clip(np.concatenate(([low, high], offsets)), low, high))
    values = np.maximum(log_interp(offsets, density, grid), 1e-300)
    total = 0.0
    for f1, f2, v1, v2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(v2 / v1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += v1 * f1 * math.log(f2 / f1)
        else:
            total += v1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_from_dbc(offsets, phase_noise_dbc, carrier, low=F_LOW, high=F_HIGH):
    """rms jitter (s) of a single-sideband phase noise L (dBc/Hz), S_phi = 2 L."""
    density = 2 * 10 ** (np.asarray(phase_noise_dbc, dtype=float) / 10)
    return math.sqrt(integrate(offsets, density, low, high)) / (2 * math.pi * carrier)


# EDGE NOISE OF A KIT GATE

GATE = ("N{p}{tag} {out} {inp} vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7\n"
        "N{n}{tag} {out} {inp} 0 0 nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7\n"
        "Cw{tag} {out} 0 0.15f")


def edge_variance(density, delay, current):
    """Time variance (s^2) of an edge that a current charges for delay, with a white noise of
    one-sided density (A^2/Hz) on that current."""
    return density / 2 * delay / current ** 2


def gate_delays(work, header, vdd):
    """Delay (s) of the second inverter of a chain, by its output edge."""
    chain = [GATE.format(p="p", n="n", tag=index, inp=f"c{index}", out=f"c{index + 1}") for index in range(4)]
    lines = ["jitter gate delay", f'.include "{header}"', f"Vdd vdd 0 {vdd}",
             f"Vin in 0 pwl(0 0 20p 0 30p {vdd} 120p {vdd} 130p 0)", "Rin in c0 200"] + chain
    lines += [".options method=trap"]
    lines += control(["set wr_vecnames", "set wr_singlescale", "save v(c1) v(c2)",
                      "tran 0.1p 250p 0 0.2p", "wrdata gate_delay.txt v(c1) v(c2)"])
    simulate(work, "gate_delay", lines)
    data = measure.read_wrdata(work / "gate_delay.txt")
    delays = {}
    for edge, cause in (("rising", "falling"), ("falling", "rising")):
        first = measure.crossings(data["time"], data["v(c1)"], vdd / 2, cause)
        second = measure.crossings(data["time"], data["v(c2)"], vdd / 2, edge)
        if first.size < 1 or second.size < 1:
            raise JitterError("gate delay run shows no edge")
        delays[edge] = float(second[0] - first[0])
        if not 0 < delays[edge] < 50e-12:
            raise JitterError(f"gate delay of the {edge} edge is {delays[edge] * 1e12:.2f} ps")
    return delays


def gate_noise(work, header, vdd, edge):
    """Drain noise (A^2/Hz, one-sided) and current (A) of the device that drives an inverter's
    output edge, with the output held at mid swing."""
    name = f"gate_noise_{edge}"
    # a low input turns on the PMOS, which drives the rising edge
    level = 0.0 if edge == "rising" else vdd
    lines = [f"jitter {name}", f'.include "{header}"', f"Vdd vdd 0 {vdd}", f"Vin c0 0 {level} ac 1",
             GATE.format(p="p", n="n", tag=0, inp="c0", out="c1"),
             f"Vpin pin 0 {vdd / 2}", "Vsense c1 pin 0", "Hsense sense 0 Vsense 1", "Rsense sense 0 1meg"]
    lines += control(["op", f"write {name}_op.raw i(vsense)",
                      "noise v(sense) Vin lin 1 1e9 1e9", "setplot noise1", f"write {name}.raw onoise_spectrum"])
    simulate(work, name, lines)
    current = abs(float(np.real(read_raw(work / f"{name}_op.raw")["i(vsense)"][0])))
    density = float(np.real(read_raw(work / f"{name}.raw")["onoise_spectrum"][0])) ** 2
    if current <= 0 or density <= 0:
        raise JitterError(f"{name} gives no current or no noise")
    return density, current


def gate_edge_jitter(delays, noises):
    """rms time noise (s) of one 2-fin rvt inverter edge with a fanout of one, the mean of the
    variances of its rising and falling edges, from gate_delays and gate_noise by edge."""
    if set(delays) != {"rising", "falling"} or set(noises) != {"rising", "falling"}:
        raise JitterError("gate edge noise needs the rising and the falling edge")
    variances = [edge_variance(noises[edge][0], delays[edge], noises[edge][1]) for edge in ("rising", "falling")]
    return math.sqrt(np.mean(variances))


# PUMP NOISE

def pump_noise(work, header, netlist, vdd, vctrl, on):
    """Device spectra of the pump into vctrl held at vctrl, tri-stated or with both branches on,
    and the frequency grid and the current into vctrl."""
    name = "pump_on" if on else "pump_off"
    pump_ports, _ = subcircuit(netlist, "pump")
    bias_ports, _ = subcircuit(netlist, "bias")
    # lock low keeps the guard cleared, as in the pump DC bench
    levels = {"up": on, "upb": not on, "dn": on, "dnb": not on, "pump_en": True, "hold": False, "lock": False,
              "pclk": False, "ref": False}
    lines = base_lines(f"jitter {name}", header, netlist, vdd)
    lines += [f"V{net} {net} 0 {vdd if high else 0}" for net, high in levels.items()]
    lines += [instance("Xbias", "bias", bias_ports, BIAS_PORTS),
              "Nringbias ibias_ring ibias_ring 0 0 nmos_rvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 "
              "pdej=2.16e-7",
              instance("Xpump", "pump", pump_ports, PUMP_PORTS),
              f"Vpin pin 0 {vctrl:.6f} ac 1", "Vsense vctrl pin 0", f"Vc1 vc1 0 {vctrl:.6f}",
              "Hsense sense 0 Vsense 1", "Rsense sense 0 1meg"]
    commands = control(["op", f"write {name}_op.raw all",
                        f"noise v(sense) Vpin {NOISE_SWEEP} 1", "setplot noise1", f"write {name}.raw all"])
    simulate_near(work, name, lines, commands, vdd)
    point = read_raw(work / f"{name}_op.raw")
    check_operating_point(point, vdd)
    current = float(np.real(point["i(vsense)"][0]))
    frequency, spectra = noise_spectra(read_raw(work / f"{name}.raw"))
    spectra = {device: parts for device, parts in spectra.items() if device.startswith(("xpump.", "xbias."))}
    return frequency, spectra, current


def inphase_on_time(work, header, netlist, vdd, loop):
    """Time (s) a reference cycle that both pump branches are on at zero phase error: the
    in-phase charge of the pump bench's phase run on the nominal devices, over the loop's
    pump current. Also the pump bench's figure (ps at its own nominal current)."""
    import pump
    # the pump bench's deck reads these from its own setup
    pump.HEADER, pump.NETLIST, pump.WORK, pump.VDD = Path(header), Path(netlist), Path(work), vdd
    rows = pump.phase_run("pump_inphase", Path(netlist), [0.0], vctrl=float(loop["vctrl"]))
    pulse = pump.inphase_pulse(rows)
    # a branch that does not fire reads a few fs either side of zero after the baseline
    if not pulse > -INPHASE_FLOOR * 1e12:
        raise JitterError(f"in-phase charge of {pulse:.3f} ps at zero error")
    on_time = measure.on_time(max(pulse, 0.0) * 1e-12 * pump.ICP, float(loop["icp"]))
    return on_time, pulse


def pump_weighted(states, duty, offsets=OFFSETS):
    """Cycle mean of the pump's current noise (A^2/Hz) at the offsets, split into the pump's own
    devices and the bias block's. states holds the frequency grid and device spectra of the
    tri-stated pump under False and of the pump with both branches on under True, and duty is
    the fraction of each reference cycle with both branches on."""
    if not 0 <= duty < 1:
        raise JitterError(f"pump on for {duty:.4g} of the cycle")
    if set(states) != {False, True}:
        raise JitterError("pump noise needs the tri-stated and the on state")
    pump = {"pump": np.zeros_like(offsets), "bias": np.zeros_like(offsets)}
    for on, weight in ((False, 1 - duty), (True, duty)):
        frequency, spectra = states[on]
        for device, parts in spectra.items():
            group = "bias" if device.startswith("xbias.") else "pump"
            pump[group] = pump[group] + weight * log_interp(frequency, parts[0], offsets)
    return pump


# ESTIMATE

LOOP_KEYS = ("icp", "kvco", "r", "c1", "c2", "n", "f_ref", "delay", "band", "vctrl", "dead_zone")


def check_loop(loop):
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise JitterError(f"loop figures missing: {missing}")
    for key in LOOP_KEYS:
        value = float(loop[key])
        if not math.isfinite(value) or value < 0 or (value == 0 and key not in ("dead_zone", "band")):
            raise JitterError(f"loop figure {key} = {loop[key]} is not usable")


def measure_sources(work, header, netlist, vdd, loop):
    """Simulated sensitivities and device noise of the ring, its starving node, the pump
    and a kit gate, at the band of the loop and the vctrl that runs the ring at the carrier.
    Spectra are one-sided (A^2/Hz). The decks run POOL at a time and share no files."""
    work = Path(work).resolve()
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise JitterError(f"missing file {path}")
    check_loop(loop)
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(work)
    pool = ThreadPoolExecutor(max_workers=POOL)
    try:
        return gathered_sources(pool, work, header, netlist, vdd, loop)
    finally:
        # a failed deck leaves the queued ones unrun
        pool.shutdown(wait=True, cancel_futures=True)


def gathered_sources(pool, work, header, netlist, vdd, loop):
    band = int(loop["band"])
    carrier = loop["n"] * loop["f_ref"]
    temperature = header_temperature(header)
    structure = ring_structure(netlist)
    first = structure["stage_nodes"][0]
    pinned = structure["stage_nodes"] + [structure["starving"]]
    notes = ["reference taken as clean"]

    # ring at the carrier first, the rest while it runs
    # ring at the carrier first, the rest while it runs
    # The ring runs a few percent off the loop's vctrl, because this bench's shunt is ten times
    # smaller than that of the model bench's ring decks, so vctrl is trimmed by secant steps.
    vctrl = float(loop["vctrl"])
    pair = [pool.submit(ring_point, work, name, header, netlist, vdd, structure, band, value, carrier)
            for name, value in (("free_loop", vctrl), ("free_lower", vctrl - TRIM_STEP))]
    inphase = pool.submit(inphase_on_time, work, header, netlist, vdd, loop)
    pump_runs = {on: pool.submit(pump_noise, work, header, netlist, vdd, vctrl, on) for on in (False, True)}
    delays = pool.submit(gate_delays, work, header, vdd)
    gate_noises = {edge: pool.submit(gate_noise, work, header, vdd, edge) for edge in ("rising", "falling")}

    points = [future.result() for future in pair]
    loop_hz = points[0]["hz"]
    for attempt in range(TRIM_RUNS):
        trimmed = secant(points, carrier)
        if not 0 < trimmed < vdd:
            raise JitterError(f"the ring runs at {loop_hz / 1e9:.4f} GHz at {vctrl:.4f} V, no vctrl trims it")
        points.append(pool.submit(ring_point, work, f"free_{attempt}", header, netlist, vdd, structure, band, trimmed,
                                  carrier).result())
        if abs(points[-1]["hz"] / carrier - 1) <= TRIM_TOLERANCE:
            break
    else:
        raise JitterError(f"the ring runs at {points[-1]['hz'] / 1e9:.4f} GHz at the trimmed {trimmed:.4f} V "
                          f"({loop_hz / 1e9:.4f} GHz at {vctrl:.4f} V)")
    ring = points[-1]
    vctrl, start, free, ring_hz, settled = ring["vctrl"], ring["start"], ring["free"], ring["hz"], ring["settled"]
    period = 1 / ring_hz
    slope = (points[0]["hz"] - points[1]["hz"]) / (points[0]["vctrl"] - points[1]["vctrl"])
    notes.append(f"ring: {loop_hz / 1e9:.4f} GHz at the loop's {loop['vctrl']:.4f} V, "
                 f"{ring_hz / 1e9:.4f} GHz at {vctrl:.4f} V, band {band}, {slope / 1e9:.3f} GHz/V between the "
                 f"first two runs against the loop's {loop['kvco'] / 1e9:.3f} GHz/V")

    # impulse sensitivity of the first stage node
    kicked = [pool.submit(kicked_ring, work, f"isf_{run}", header, netlist, vdd, structure, band, vctrl, start,
                          carrier, period, kicks) for run, kicks in enumerate(kick_plan(settled, period))]

    # pinned operating points across one cycle of the free run
    noise_phase = 2 * math.pi * np.arange(PHASES) / PHASES
    pin_sets = [{name: state[f"xring.{name}"] for name in pinned}
                for state in cycle_states(free, first, noise_phase, [])]
    pinned_runs = [pool.submit(pinned_noise, work, f"noise_{index:02d}", header, netlist, vdd, structure, band, vctrl,
                               pins, first) for index, pins in enumerate(pin_sets)]
    capacitance = pool.submit(node_capacitance, work, header, netlist, vdd, structure, band, vctrl,
                              pin_sets[PHASES // 4], first, carrier)

    # starving node: tail, control pair and bias at the cycle-mean point
    middle = {name: float(np.mean([pins[name] for pins in pin_sets])) for name in pinned}
    tail = pool.submit(pinned_noise, work, "noise_tail", header, netlist, vdd, structure, band, vctrl, middle,
                       structure["starving"])
    gain = pool.submit(starving_gain, work, header, netlist, vdd, structure, band, vctrl, middle)
    # Frequency per current of the starving node, from a second run of the same start and
    # length as the free run with a small current drawn from it, so the start-up drift cancels.
    stepped = pool.submit(ring_transient, work, "starving_step", header, netlist, vdd, structure, band, vctrl, start,
                          settled, carrier, extra=[f"Istep xring.{structure['starving']} 0 {STEP_CURRENT:.3e}"])

    # gathered in a fixed order, whatever order the runs end in
    phases, sensitivities = (np.concatenate(parts) for parts in zip(*(future.result() for future in kicked)))
    order = np.argsort(phases)
    isf_phase, isf = phases[order], sensitivities[order]
    gap = widest_gap(isf_phase)
    if gap > LARGEST_GAP:
        raise JitterError(f"kicks leave {math.degrees(gap):.0f} degrees of the cycle unsampled")
    notes.append(f"isf: {KICKS} kicks of {KICK_CHARGE * 1e18:.0f} aC into {first} in {KICK_RUNS} runs, "
                 f"widest gap {math.degrees(gap):.0f} deg")

    stage_spectra = {}
    for index, future in enumerate(pinned_runs):
        frequency, spectra = future.result()
        for device, parts in spectra.items():
            stage_spectra.setdefault(device, [None] * PHASES)[index] = parts
    zero = (np.zeros_like(frequency), np.zeros_like(frequency))
    stage_spectra = {device: [part if part is not None else zero for part in parts]
                     for device, parts in stage_spectra.items()}

    tail_frequency, tail_spectra = tail.result()
    stepped_hz = free_frequency(stepped.result(), vdd, WARM_UP, settled)
    if not 1e-4 < abs(stepped_hz / ring_hz - 1) < 0.2:
        raise JitterError(f"{STEP_CURRENT * 1e6:.1f} uA from the starving node moves the ring from "
                          f"{ring_hz / 1e9:.4f} to {stepped_hz / 1e9:.4f} GHz")
    sensitivity = abs(stepped_hz - ring_hz) / STEP_CURRENT
    pinned_gain = gain.result()
    notes.append(f"starving node: {sensitivity / 1e12:.2f} MHz/uA measured, kvco over the pinned gain gives "
                 f"{loop['kvco'] / pinned_gain / 1e12:.2f} MHz/uA")
    stage_devices = {f"xring.{device}" for device in structure["stage_devices"]}
    tail_current = {"ring_tail": np.zeros_like(tail_frequency), "bias": np.zeros_like(tail_frequency)}
    for device, parts in tail_spectra.items():
        if device in stage_devices:
            continue
        tail_current["ring_tail" if device.startswith("xring.") else "bias"] += parts[0]

    # pump, tri-state and on, weighted by the measured on-time
    on_time, pulse = inphase.result()
    duty = on_time * loop["f_ref"]
    notes.append(f"pump: in-phase charge {pulse:.3f} ps at the pump bench's nominal current, "
                 f"{on_time * 1e12:.3f} ps at the loop's {loop['icp'] * 1e6:.2f} uA")
    states = {}
    for on, future in pump_runs.items():
        pump_frequency, spectra, current = future.result()
        notes.append(f"pump {'on' if on else 'tri-state'}: {current * 1e6:.3f} uA into vctrl")
        states[on] = (pump_frequency, spectra)
    pump = pump_weighted(states, duty)

    # edge noise of the divider and the detector
    gate_delay = delays.result()
    gate_sigma = gate_edge_jitter(gate_delay, {edge: future.result() for edge, future in gate_noises.items()})
    notes.append(f"gate: {gate_sigma * 1e15:.2f} fs rms an edge, delays {gate_delay['rising'] * 1e12:.2f} ps rising "
                 f"and {gate_delay['falling'] * 1e12:.2f} ps falling")

    swing = np.ptp(free[f"v(xring.{first})"][free["time"] > WARM_UP])
    return {"carrier_hz": carrier, "ring_hz": ring_hz, "ring_loop_hz": loop_hz, "ring_slope_hz_per_v": slope,
            "vctrl": vctrl,
            "temperature_c": temperature, "notes": notes,
            "isf": {"phase": isf_phase, "rad_per_coulomb": isf, "node": first, "gap": gap,
                    "capacitance_f": capacitance.result(), "swing_v": float(swing)},
            "stage": {"phase": noise_phase, "frequency": frequency, "spectra": stage_spectra,
                      "nodes": len(structure["stage_nodes"])},
            "tail": {"frequency": tail_frequency, "current": tail_current, "hz_per_a": sensitivity,
                     "pinned_gain_a_per_v": pinned_gain},
            "pump": {"offsets": OFFSETS.copy(), "current": pump["pump"], "bias": pump["bias"], "duty": duty,
                     "on_time_s": on_time},
            "gate_sigma_s": gate_sigma}


def normalised_isf(isf_phase, isf, charge_swing, points=256):
    """Hajimiri's Gamma rms and cycle mean, the sensitivity (rad/C) times q_max = C_node * Vswing."""
    phase = np.linspace(0, 2 * math.pi, points, endpoint=False)
    values = periodic_interp(phase, isf_phase, isf) * charge_swing
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


def edge_phase_density(sigma, gates, f_ref):
    """One-sided phase density (rad^2/Hz) at the detector input of gates that each add a white
    edge noise of sigma (s rms) once a reference cycle."""
    # sampled once a cycle, the time noise is white over f_ref / 2 with a one-sided density
    # of 2 sigma^2 / f_ref
    return (2 * math.pi * f_ref) ** 2 * 2 * gates * sigma ** 2 / f_ref


def single_sideband(density):
    """L (dBc/Hz) of a one-sided S_phi (rad^2/Hz)."""
    return 10 * np.log10(np.maximum(np.asarray(density, dtype=float), 1e-300) / 2)


def budget(sources, loop, offsets=OFFSETS):
    """Output phase noise S_phi (rad^2/Hz, one-sided) of every source through the loop, the
    rms jitter of each over the integration band and the total, from measure_sources."""
    check_loop(loop)
    offsets = np.asarray(offsets, dtype=float)
    carrier = sources["carrier_hz"]
    isf = sources["isf"]
    stage = sources["stage"]
    tail = sources["tail"]
    pump = sources["pump"]

    free = {"ring_stages": ring_stage_noise(offsets, carrier, isf["phase"], isf["rad_per_coulomb"], stage["phase"],
                                            stage["frequency"], stage["spectra"], stage["nodes"])}
    for key, current in tail["current"].items():
        free[key] = tail["hz_per_a"] ** 2 * log_interp(tail["frequency"], current, offsets) / offsets ** 2
    pump_current = log_interp(pump["offsets"], pump["current"], offsets)
    pump_bias = log_interp(pump["offsets"], pump["bias"], offsets)

    transfer = shaping(offsets, loop)
    edge_density = lambda gates: edge_phase_density(sources["gate_sigma_s"], gates, loop["f_ref"])
    resistor_density = 4 * BOLTZMANN * (sources["temperature_c"] + 273.15) * loop["r"]
    output = {"ring_stages": free["ring_stages"] * transfer["ring"],
              "ring_tail": free["ring_tail"] * transfer["ring"],
              "bias": free["bias"] * transfer["ring"] + pump_bias * transfer["current"],
              "pump": pump_current * transfer["current"],
              "resistor": resistor_density * transfer["resistor"],
              "detector": edge_density(DETECTOR_GATES) * transfer["input"],
              "divider": edge_density(DIVIDER_GATES) * transfer["input"]}

    to_ps = 1e12 / (2 * math.pi * carrier)
    jitters = {key: math.sqrt(integrate(offsets, density)) * to_ps for key, density in output.items()}
    jitters["dead_zone"] = loop["dead_zone"] / math.sqrt(12) * 1e12
    total = sum(output.values())
    rj = math.sqrt(integrate(offsets, total) * to_ps ** 2 + jitters["dead_zone"] ** 2)
    free_total = sum(free.values())
    phase_noise = {key: single_sideband(density) for key, density in output.items()}
    phase_noise["total"] = single_sideband(total)
    gamma_rms, gamma_dc = normalised_isf(isf["phase"], isf["rad_per_coulomb"], isf["capacitance_f"] * isf["swing_v"])
    return {"rj_ps": rj, "sources_ps": jitters, "vctrl": sources["vctrl"], "on_time_s": pump["on_time_s"], "shares": {key: (value / rj) ** 2 for key, value in jitters.items()},
            "offsets": offsets.copy(), "phase_noise": phase_noise,
            "free_running_dbc": {key: single_sideband(density) for key, density in free.items()}
            | {"total": single_sideband(free_total)},
            "free_running_1mhz_dbc": float(single_sideband(log_interp(offsets, free_total, 1e6))),
            "carrier_hz": carrier, "ring_hz": sources["ring_hz"], "ring_loop_hz": sources["ring_loop_hz"],
            "ring_slope_hz_per_v": sources["ring_slope_hz_per_v"],
            "crossover_hz": crossover(loop), "starving_from_kvco_hz_per_a": loop["kvco"] / tail["pinned_gain_a_per_v"],
            "isf": {"node": isf["node"], "capacitance_f": isf["capacitance_f"], "swing_v": isf["swing_v"],
                    "gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "gap_deg": math.degrees(isf["gap"])},
            "starving_hz_per_a": tail["hz_per_a"], "gate_sigma_s": sources["gate_sigma_s"], "duty": pump["duty"],
            "temperature_c": sources["temperature_c"], "notes": list(sources["notes"])}


def estimate(work, header, netlist, vdd, loop):
    """Random-jitter estimate of the locked loop at one corner.

    work is the run folder, header and netlist the corner's $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST, vdd the supply (V). loop holds icp (A), kvco (Hz/V), r (Ohm),
    c1 (F), c2 (F), n, f_ref (Hz), delay (s, sampling delay), band, vctrl (V) and
    dead_zone (s). The reference is taken as clean. Raises JitterError when a run or
    a result cannot be used.
    """
    result = budget(measure_sources(work, header, netlist, vdd, loop), loop)
    for note in result["notes"]:
        log(f"jitter: {note}")
    isf = result["isf"]
    log(f"jitter: C_node {isf['capacitance_f'] * 1e15:.3f} fF, swing {isf['swing_v']:.4f} V, "
        f"gamma rms {isf['gamma_rms']:.4f}, gamma dc {isf['gamma_dc']:.4f}, "
        f"free-running {result['free_running_1mhz_dbc']:.2f} dBc/Hz at 1 MHz")
    for key, value in sorted(result["sources_ps"].items(), key=lambda item: -item[1]):
        log(f"jitter: {key} {value:.3f} ps, {100 * result['shares'][key]:.2f}% of the variance")
    log(f"jitter: rj estimate {result['rj_ps']:.3f} ps at {result['carrier_hz'] / 1e9:.2f} GHz, "
        f"crossover {result['crossover_hz'] / 1e6:.2f} MHz")
    write_result(work, result, loop)
    return result


def write_result(work, result, loop):
    """phase_noise.csv (L in dBc/Hz by source, the total and the free-running total) and
    jitter_result.json in the run folder."""
    work = Path(work)
    curves = dict(result["phase_noise"], free_running=result["free_running_dbc"]["total"])
    with open(work / "phase_noise.csv", "w") as handle:
        handle.write("offset_hz," + ",".join(curves) + "\n")
        for index, offset in enumerate(result["offsets"]):
            handle.write(f"{offset:.6e}," + ",".join(f"{curve[index]:.3f}" for curve in curves.values()) + "\n")
    summary = {"loop": {key: float(value) for key, value in loop.items()}, "rj_ps": result["rj_ps"],
               "sources_ps": result["sources_ps"], "shares": result["shares"], "carrier_hz": result["carrier_hz"],
               "free_running_1mhz_dbc": result["free_running_1mhz_dbc"], "crossover_hz": result["crossover_hz"],
               "ring_hz": result["ring_hz"], "ring_loop_hz": result["ring_loop_hz"],
               "ring_slope_hz_per_v": result["ring_slope_hz_per_v"], "vctrl": result["vctrl"],
               "temperature_c": result["temperature_c"], "starving_hz_per_a": result["starving_hz_per_a"],
               "starving_from_kvco_hz_per_a": result["starving_from_kvco_hz_per_a"], "gate_sigma_s": result["gate_sigma_s"],
               "on_time_s": result["on_time_s"], "duty": result["duty"], "isf": result["isf"],
               "notes": result["notes"]}
    (work / "jitter_result.json").write_text(json.dumps(summary, indent=1) + "\n")


def read_result(work):
    """The figures and curves that write_result left in a run folder, as plot takes them."""
    work = Path(work)
    try:
        summary = json.loads((work / "jitter_result.json").read_text())
        lines = (work / "phase_noise.csv").read_text().splitlines()
    except (OSError, ValueError) as error:
        raise JitterError(f"no jitter result in {work}: {error}") from None
    names = lines[0].split(",") if lines else []
    if len(lines) < 3 or names[0] != "offset_hz" or not {"total", "free_running"} <= set(names):
        raise JitterError(f"{work / 'phase_noise.csv'} holds no offsets, total and free-running curve")
    try:
        table = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise JitterError(f"{work / 'phase_noise.csv'}: a value is not a number") from None
    if table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise JitterError(f"{work / 'phase_noise.csv'}: rows do not match the header")
    curves = {name: table[:, index] for index, name in enumerate(names)}
    missing = [key for key in ("rj_ps", "sources_ps", "shares", "carrier_hz") if key not in summary]
    if missing:
        raise JitterError(f"{work / 'jitter_result.json'} lacks {missing}")
    return dict(summary, offsets=curves.pop("offset_hz"), free_running_dbc={"total": curves.pop("free_running")},
                phase_noise=curves)


# PLOT

def percent(share):
    return "<0.1%" if share < 1e-3 else f"{100 * share:.1f}%"


def plot(result, path, run=None, dpi=110):
    """Phase noise by source and the total, from the dict that estimate returns. run names
    the run folder in the caption, by default the folder that the picture is written to."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(path)
    if run is None:
        folder = path.resolve().parent
        run = str(folder.relative_to(Path.cwd())) if folder.is_relative_to(Path.cwd()) else str(folder)
    offsets = np.asarray(result["offsets"])
    curves = result["phase_noise"]
    if "total" not in curves:
        raise JitterError("result holds no total phase noise")
    figure, axes = plt.subplots(figsize=(7.0, 4.8))
    order = sorted((key for key in SOURCES if key in curves), key=lambda key: -result["sources_ps"][key])
    for key in order + ["total"]:
        if key == "total":
            label = f"total, {result['rj_ps']:.2f} ps"
        else:
            label = f"{key.replace('_', ' ')}, {result['sources_ps'][key]:.2f} ps ({percent(result['shares'][key])})"
        axes.semilogx(offsets, curves[key], label=label, color=COLOURS[key], linewidth=2.0 if key == "total" else 1.2)
    free = result.get("free_running_dbc", {}).get("total")
    if free is not None:
        axes.semilogx(offsets, free, label="free-running ring and bias", color="grey", linestyle="--",
                      linewidth=1.0)
    axes.set_xlabel("offset from the 4.0 GHz carrier (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_xlim(offsets[0], offsets[-1])
    floor = max(min(np.min(curves[key]) for key in curves), np.max(curves["total"]) - 80)
    axes.set_ylim(floor, np.max(curves["total"]) + 15)
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title(f"Phase noise estimate at {result['carrier_hz'] / 1e9:.1f} GHz: rj {result['rj_ps']:.2f} ps rms, "
                   "10 kHz to 125 MHz", fontsize=10)
    caption = (f"Estimate from schematic (transistor blocks) sensitivities and .noise, and the loop budget. "
               f"Reference taken as clean.\nDead-zone wander {result['sources_ps']['dead_zone']:.2f} ps "
               f"({percent(result['shares']['dead_zone'])}) is in rj, not drawn. Run {run}.")
    figure.text(0.01, 0.01, caption, fontsize=6.5, ha="left", va="bottom")
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, dpi=dpi)
    plt.close(figure)


# COMMAND BENCH
# Run alone by signoff while the model bench is being built. The ring's band, the
# control voltage for 4.0 GHz and its gain there are measured; the rest of the loop
# comes from the plan with the corner's passive scales.

PLAN = {"icp": 40e-6, "r": 5.2e3, "c1": 19.4e-12, "c2": 0.779e-12, "n": 16, "f_ref": 250e6, "delay": 2e-9,
        "dead_zone": 3e-12}


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise JitterError(f"environment variable {name} is not set")
    return value


def measured_ring(work, header, netlist, vdd, target):
    structure = ring_structure(netlist)
    middle = 0.4643 * vdd
    cache = {}

    def frequency(band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in cache:
            cache[key] = ring_frequency(work, f"fit_b{band}_{int(round(vctrl * 1e5))}", header, netlist, vdd,
                                        structure, band, vctrl)
            log(f"fit: band {band} at {vctrl:.4f} V runs at {cache[key] / 1e9:.4f} GHz")
        return cache[key]

    low, high = 0, 15
    while high - low > 1:
        middle_band = (low + high) // 2
        if frequency(middle_band, middle) >= target:
            low = middle_band
        else:
            high = middle_band
    band = min((low, high), key=lambda code: abs(math.log(frequency(code, middle) / target)))
    step = 0.03
    slope = (frequency(band, middle + step) - frequency(band, middle - step)) / (2 * step)
    vctrl = middle + (target - frequency(band, middle)) / slope
    vctrl += (target - frequency(band, vctrl)) / slope
    return band, vctrl, slope


def main():
    work = Path(setting("SIGNOFF_DIR")).resolve()
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    vdd = float(setting("SIGNOFF_VDD"))
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(work)
    res_scale = float(setting("SIGNOFF_RES_SCALE"))
    cap_scale = float(setting("SIGNOFF_CAP_SCALE"))
    loop = dict(PLAN, r=PLAN["r"] * res_scale, c1=PLAN["c1"] * cap_scale, c2=PLAN["c2"] * cap_scale)
    band, vctrl, kvco = measured_ring(work, header, netlist, vdd, loop["n"] * loop["f_ref"])
    loop.update(band=band, vctrl=vctrl, kvco=kvco)
    log(f"loop: band {band}, vctrl {vctrl:.4f} V and kvco {kvco / 1e9:.3f} GHz/V measured on the ring; "
        f"icp, R, C1, C2, N, delay and dead zone from the plan")
    result = estimate(work, header, netlist, vdd, loop)
    plot(result, work / "phase_noise.png")
    print(f"rj_est_ps = {result['rj_ps']:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (JitterError, MeasureError) as error:
        log(f"jitter bench failed: {error}")
        sys.exit(1)
