#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from jitter import JitterError, nodeset_lines, read_raw, ring_structure  # noqa: E402
import model as real_model  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# LOOP SETTING
F_REF = 250e6
T_REF = 1 / F_REF
F_OUT = 4.0e9
DIVIDE = 16
PROGRAM = 8
SWALLOW = 0

# RUNS
PHASE_STEP = 100e-12
OFFSET = 40e-12
SETTLE_TIME = 500e-9
LAST_CYCLES = 20
TRANSISTOR_CYCLES = 10
CORRECTION_FLOOR = OFFSET / 4
TRIM_TOLERANCE = 1e-4  # 4 ps of open-loop drift over the ten cycles
TRIM_SPAN = 3e-3  # first dry runs this far either side of the table's preset, in frequency
TRIM_STEPS = 2
# Trapezoidal integration runs the ring slow by about 74 ppm at 1 ps and 295 ppm at 2 ps, the
# same in every transistor deck of a run, so the trim takes it out. The dry run's feedback
# edges moved by under 1 ps a reference cycle from 1 to 2 ps, at half the CPU time.
STEP_TRANSISTOR = 2e-12
STEP_SETTLE = 10e-12
EDGE = 10e-12

# LIMIT CYCLE
SIDEBAND_START = 200e-9
SIDEBAND_HIGH = 250e6

# MODEL AGREEMENT
AGREEMENT_CYCLES = 26  # the first 100 ns of a settling run

class BenchError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# ENVIRONMENT

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"environment variable {name} is not set")
    return value


def setup():
    global HEADER, NETLIST, WORK, VDD, CORNER
    HEADER = Path(setting("SIGNOFF_HEADER")).resolve()
    NETLIST = Path(setting("SIGNOFF_NETLIST")).resolve()
    WORK = Path(setting("SIGNOFF_DIR")).resolve()
    VDD = float(setting("SIGNOFF_VDD"))
    CORNER = os.environ.get("SIGNOFF_CORNER", "unknown")
    for path in (HEADER, NETLIST, ROOT / "spice/pll.sp"):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    WORK.mkdir(parents=True, exist_ok=True)
    osdi = Path(setting("PDK_ROOT")) / "asap7/models/osdi/bsimcmg.osdi"
    (WORK / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")


# DECK PIECES

def head(title, models=False):
    lines = [title,
             f'.include "{HEADER}"',
             f'.include "{NETLIST}"',
             f'.include "{ROOT / "spice/pll.sp"}"']
    if models:
        lines += [f'.include "{ROOT / "benches/models/ring_model.sp"}"',
                  f'.include "{ROOT / "benches/models/divider_model.sp"}"']
    lines += [".options method=trap",
              "",
              ".subckt ref_buffer vdd vss in out",
              "Nn1 mid in vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7",
              "Np1 mid in vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7",
              "Nn2 out mid vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7",
              "Np2 out mid vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7",
              "Cwmid mid vss {0.15f*wire_scale}",
              "Cwout out vss {0.15f*wire_scale}",
              ".ends ref_buffer",
              "",
              "Vdd vdd 0 {vdd}"]
    return lines


def level(name, high):
    # static control inputs through a source resistance
    return [f"R{name} {'vdd' if high else '0'} {name} 1k"]


def switched(name, moment):
    return [f"V{name} {name}_s 0 pwl(0 0 {moment:.6e} 0 {moment + EDGE:.6e} {{vdd}})",
            f"R{name} {name}_s {name} 1k"]


def controls(band, hold, pump_en, lock, out_en, pump_on=None):
    lines = []
    for bit in range(4):
        lines += level(f"band{bit}", (band >> bit) & 1)
    for bit in range(4):
        lines += level(f"p{bit}", (PROGRAM >> bit) & 1)
    lines += level("s", SWALLOW)
    lines += level("hold", hold)
    lines += level("pump_en", pump_en) if pump_on is None else switched("pump_en", pump_on)
    lines += level("lock", lock)
    lines += level("out_en", out_en)
    return lines


def reference_pulse(first_edge):
    width = T_REF / 2 - EDGE
    start = first_edge - EDGE / 2
    return [f"Vrefsrc refsrc 0 pulse(0 {{vdd}} {start:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {T_REF:.6e})",
            "Rrefsrc refsrc refin 200",
            "Xrefbuf vdd 0 refin ref ref_buffer"]


def reference_pwl(edges, delay):
    # rising edges at the detector input fall at the given times, every edge
    # goes low again half way to the next one
    points = [(0.0, 0.0)]
    follow = np.append(edges[1:], edges[-1] + T_REF)
    for edge, after in zip(edges, follow):
        rise = edge - delay - EDGE / 2
        fall = rise + (after - edge) / 2
        if rise <= points[-1][0]:
            raise BenchError(f"reference edge at {edge * 1e12:.1f} ps is too early for the driver")
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    text = " ".join(f"{moment:.6e} {value:.4f}" for moment, value in points)
    return [f"Vrefsrc refsrc 0 pwl({text})",
            "Rrefsrc refsrc refin 200",
            "Xrefbuf vdd 0 refin ref ref_buffer"]


def reference_schedule(fb_edges, offset, cycles, delay, ready=0.0):
    # Pair a periodic reference with the feedback of a dry run. Feedback edges
    # that come before the periodic part (start-up of the dividers and of the
    # pump bias) get a reference edge of their own at zero offset, so the
    # detector starts with as many reference edges as feedback edges.
    earliest = delay + EDGE + 50e-12
    regular = np.abs(np.diff(fb_edges) - T_REF) <= 0.02 * T_REF
    first = None
    for index in range(len(fb_edges) - 2):
        if fb_edges[index] - offset >= max(earliest, ready) and np.all(regular[index:]):
            first = index
            break
    if first is None:
        raise BenchError("the dry run shows no regular feedback to pair a reference with")
    early = fb_edges[:first]
    if early.size and early[0] < earliest:
        raise BenchError(f"feedback edge at {early[0] * 1e12:.1f} ps comes before the reference driver can follow")
    periodic = fb_edges[first] - offset + T_REF * np.arange(cycles)
    return early, periodic


def loop_top(band, pump_on, start):
    lines = controls(band, hold=0, pump_en=0, lock=1, out_en=1, pump_on=pump_on)
    lines += ["Xpll vdd 0 ref band0 band1 band2 band3 p0 p1 p2 p3 s hold pump_en lock out_en clkout fb pll",
              "Cclkout clkout 0 20f",
              "Cfblogic fb 0 0.5f"]
    return lines


def control(stop, max_step, data, vectors, uic=False):
    # With uic a node without .ic starts at 0 V, so a capacitor to vdd (the pump's PMOS gate
    # decoupling) would start 0.7 V off and cut the up branch for about 25 ns.
    supply = [f".ic v(vdd)={VDD}"] if uic else []
    return supply + [".control",
            "set wr_vecnames",
            "set wr_singlescale",
            "set numdgt=15",
            "save " + " ".join(vectors),
            f"tran {max_step / 2:.3e} {stop:.6e} 0 {max_step:.3e}" + (" uic" if uic else ""),
            "rusage all",
            f"wrdata {data} " + " ".join(vectors),
            "echo loop_bench_run_end",
            ".endc",
            ".end"]


# HELD START
# A uic start sets the nodes but not the charges of the kit's devices, which start as if every
# terminal sat at 0 V, so a node that only device capacitance holds (the pump's stack nodes)
# falls to near 0 V at the first step and the first up pulse goes into recharging it. The loop
# decks therefore solve an operating point with every node held by .ic (the solved start of
# the PLL's blocks, 0 V for the dividers, the gate and the control inputs, as a uic start
# gives them) and release the holds when the transient starts.

def deck_nodes(name, lines):
    simulate(f"{name}_nodes", lines + [".control", "tran 1e-13 1e-13 0 1e-13 uic", "display",
                                       "echo loop_bench_run_end", ".endc", ".end"])
    text = (WORK / f"{name}_nodes.log").read_text(errors="replace")
    nodes = re.findall(r"^\s+([^\s#:]+)\s*: voltage, real", text, re.MULTILINE)
    if not nodes:
        raise BenchError(f"no node list in {name}_nodes.log")
    return nodes


def driven_nodes(lines):
    # nodes of the deck's own voltage sources, which a hold would short
    driven = set()
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Vv":
            driven.update(field.lower() for field in fields[1:3])
    return driven - {"0"}


def held_start(name, lines, start):
    driven = driven_nodes(lines)
    start = {node.lower(): value for node, value in start.items()}
    holds = [(node, start.get(node, 0.0)) for node in deck_nodes(name, lines) if node not in driven]
    missing = sorted(set(start) - {node for node, _ in holds})
    if missing:
        raise BenchError(f"{name}: start values for nodes the deck does not have: {', '.join(missing[:5])}")
    return [f".ic v({node})={value:.6e}" for node, value in holds]


# NGSPICE

def simulate(name, lines):
    deck = WORK / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    logfile = WORK / f"{name}.log"
    with real_model.SLOTS.hold(), open(logfile, "w") as handle:
        started = time.time()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK, stdout=handle,
                                stderr=subprocess.STDOUT)
        wall = time.time() - started
    text = logfile.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}, see {logfile}")
    for marker in ("Timestep too small", "timestep too small", "simulation(s) aborted", "Error:", "ERROR",
                   "IC on non-existent node"):
        if marker in text:
            raise BenchError(f"{logfile} reports '{marker}'")
    if "loop_bench_run_end" not in text:
        raise BenchError(f"{logfile} does not reach the end of the run")
    found = re.findall(r"Transient analysis time = ([0-9.eE+-]+)", text)
    cpu = float(found[-1]) if found else math.nan
    log(f"{name}: wall {wall:.1f} s, transient cpu {cpu:.1f} s")
    TIMES[name] = wall
    return cpu


# Operating points of decks that hold the ring or the pump at full supply end with every node
# NaN at tt and ff unless every node has a shunt to ground. 1 GOhm (0.7 nA at most, 1 mV on the
# pump's stack nodes and 4 mV on the ring's vbot at ss against no shunt) served the start at tt,
# ss and ff first time, where 10 GOhm missed the start at tt. The other aids
# only tell a failure apart, and the report names any aid past the first. Only operating points
# take an aid, never a transient.
CONVERGENCE_AIDS = ("rshunt=1e9", "itl1=500 rshunt=1e9", "", "itl1=500", "itl1=500 vntol=1e-5",
                    "itl1=500 reltol=1e-3", "itl1=500 rshunt=1e10")


def simulate_converged(name, lines):
    for aid in CONVERGENCE_AIDS:
        attempt = lines if not aid else [line if line != ".options method=trap" else f".options method=trap {aid}"
                                          for line in lines]
        try:
            cpu = simulate(name, attempt)
        except BenchError as error:
            text = (WORK / f"{name}.log").read_text(errors="replace")
            if "could not be simulated" not in text:
                raise
            log(f"{name}: no operating point with '{aid or 'no aid'}'")
            last = error
            continue
        if aid != CONVERGENCE_AIDS[0]:
            log(f"{name}: operating point found with '{aid or 'no aid'}'")
            AIDS_USED[name] = aid or "no aid"
        return cpu
    raise last


AIDS_USED = {}
NOTES = []
TIMES = {}


def solve(name, lines):
    # operating point, as a dict of node voltages
    simulate_converged(name, lines + [".control", "op", "print all", "echo loop_bench_run_end", ".endc", ".end"])
    text = (WORK / f"{name}.log").read_text(errors="replace")
    values = {node: float(value) for node, value in re.findall(r"^([a-z0-9_.]+) = ([-+0-9.eE]+)$", text, re.MULTILINE)}
    if not values:
        raise BenchError(f"no node voltages in {name}.log")
    return values


def solve_held(name, lines, holds):
    # operating point with some nodes held by .ic, the first point of a short transient
    simulate_converged(name, lines + holds + [".control", "set filetype=ascii", "tran 1e-13 1e-13 0 1e-13",
                                              f"write {name}.raw", "echo loop_bench_run_end", ".endc", ".end"])
    return first_point(WORK / f"{name}.raw")


def first_point(path):
    # node voltages at the first point of an ASCII raw file
    if not path.is_file():
        raise BenchError(f"no raw file {path.name}")
    try:
        vectors = read_raw(path)
    except JitterError as error:
        raise BenchError(f"cannot read the first point of {path.name}: {error}") from None
    nodes = {name[2:-1]: float(values[0]) for name, values in vectors.items()
             if name.startswith("v(") and name.endswith(")") and "#" not in name}
    if not nodes:
        raise BenchError(f"no node voltages in {path.name}")
    return nodes


def waveform(name, stop):
    data = measure.read_wrdata(WORK / f"{name}.txt")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} stopped at {data['time'][-1]:.4e} s, before {stop:.4e} s")
    return data


def rising(data, vector, start=None):
    edges = measure.crossings(data["time"], data[vector], VDD / 2, "rising", hysteresis=VDD / 5)
    if start is not None:
        edges = edges[edges >= start]
    return edges


# Released from the held start, the transistor divider puts a runt on fb in the first 50 ps
# (0.45 V for about 20 ps at tt, 0.43 V at ss), which the detector does not answer: its dn
# first rises after the first whole feedback pulse. A feedback edge counts only if fb then
# stays high for at least RUNT_WIDTH, far below the shortest feedback pulse (one pclk period).
RUNT_WIDTH = 100e-12


def feedback_edges(data):
    rises = rising(data, "v(fb)")
    falls = measure.crossings(data["time"], data["v(fb)"], VDD / 2, "falling", hysteresis=VDD / 5)
    following = np.searchsorted(falls, rises)
    width = np.array([falls[index] - edge if index < falls.size else math.inf
                      for edge, index in zip(rises, following)])
    return rises[width >= RUNT_WIDTH]


# RING START
# The ring starts latched, from the model bench's start of its ring table: the first stage held,
# solved without a node shunt, and released when the transient starts. The start's own operating
# point needs a shunt, and 1 GOhm holds nbf (behind 4 MOhm) about 5 mV low for microseconds,
# which runs the ring 2.6% slow at tt, so the ring's nodes are replaced by those of its own start.

def ring_start(band, vlock):
    try:
        structure = ring_structure(NETLIST)
    except JitterError as error:
        raise BenchError(f"ring start: {error}") from None
    try:
        start = real_model.ring_start(WORK, "start_ring", HEADER, NETLIST, VDD, structure, band, vlock)
    except real_model.BenchError as error:
        raise BenchError(str(error)) from None
    return {node: value for node, value in start.items() if node.startswith("xring.")}


# MODEL PARAMETERS
# Every parameter of the compared model is measured in this run by the model bench's own
# characterisation, through this corner's header and netlist, in the folder model/ of the run.
# The ring table also sets the loop's band and preset, and the pump is characterised at that
# preset while the transistor runs go on.

def model_work():
    return WORK / "model"


def characterise_blocks():
    try:
        return real_model.characterise_blocks(model_work(), HEADER, NETLIST, VDD)
    except (real_model.BenchError, MeasureError) as error:
        raise BenchError(f"characterisation of the blocks: {error}") from None


def characterise_pump(vctrl):
    try:
        return real_model.characterise_pump(model_work(), HEADER, NETLIST, VDD, vctrl)
    except (real_model.BenchError, MeasureError) as error:
        raise BenchError(f"characterisation of the detector and pump: {error}") from None


def ring_preset(params):
    # the model's own choice of band, so that both loops run in the same one
    try:
        band, vlock = real_model.step_band(params)
        _, gain = real_model.crossing(params, band, F_OUT)
    except MeasureError as error:
        raise BenchError(f"ring table: {error}") from None
    count = int(params["ring_points"])
    table = [(params[f"ring_vctrl_{index}"], params[f"ring_f_{band}_{index}"]) for index in range(count)]
    return band, vlock, gain, table


def save_model(params, band):
    try:
        path = real_model.save_params(WORK, params, CORNER)
    except (real_model.BenchError, MeasureError) as error:
        raise BenchError(f"model parameters: {error}") from None
    lines = [f"model parameters measured at {CORNER} in this run ({path.name})",
             f"filter R {params['filter_r'] / 1e3:.4g} kOhm, C1 {params['filter_c1'] * 1e12:.4g} pF, "
             f"C2 {params['filter_c2'] * 1e12:.4g} pF",
             f"pump up {params['pump_up_current'] * 1e6:.4g} uA, down {params['pump_down_current'] * 1e6:.4g} uA "
             f"at vctrl {params['pump_vctrl']:.4f} V, deficits up {params['pump_deficit_up'] * 1e15:.3f} fC, "
             f"down {params['pump_deficit_down'] * 1e15:.3f} fC",
             f"divider delays {params['prescaler_delay'] * 1e12:.2f} ps and {params['counters_delay'] * 1e12:.2f} ps, "
             f"vmid {params['bias_vmid']:.4f} V, bias start {params['bias_start'] * 1e9:.2f} ns",
             f"ring band {band}: " + " ".join(f"{params[f'ring_f_{band}_{index}'] / 1e9:.4f}"
                                              for index in range(int(params["ring_points"]))) + " GHz"]
    for line in lines:
        log(line)
    PARAMETERS.extend(lines)
    return path


PARAMETERS = []


# WHOLE TRANSISTOR LOOP

LOOP_VECTORS = ["v(ref)", "v(fb)", "v(xpll.clkp)", "v(xpll.pclk)", "v(xpll.vctrl)", "v(xpll.vc1)",
                "v(xpll.up)", "v(xpll.dn)", "v(xpll.ibias_pump)"]


def loop_deck(name, band, start, pump_on, source, stop, max_step):
    lines = head(f"loop bench {name}")
    lines += source
    lines += loop_top(band, pump_on, start)
    lines += held_start(name, lines, start)
    lines += control(stop, max_step, f"{name}.txt", LOOP_VECTORS)
    return lines


# STARTING POINT
# The dynamic divider nodes have no unique operating point at full supply and
# ngspice fails to find one. The detector, pump, filter, ring and bias are solved
# at the preset vctrl without the divider and gate, and the transistor runs hold
# that point while their own operating point is solved.

PLL_NETS = ("up", "upb", "dn", "dnb", "ibias_pump", "ibias_ring", "vmid", "vctrl", "vc1")
PLL_BLOCKS = ("xpfd.", "xpump.", "xfilter.", "xbias.", "xring.")
BENCH_NETS = ("ref", "refin", "xrefbuf.mid")


# The detector's precharged stages and reset gate have a DC solution half way up, which the
# free operating point at ff lands in (up and dn at the supply, reset at 0.38 V). Held in the
# reset state, the detector starts idle, as after any reference and feedback edge pair.
DETECTOR_RESET = {"xpfd.pre_up": 1, "xpfd.pre_dn": 1, "xpfd.core_upb": 1, "xpfd.core_dnb": 1, "xpfd.reset": 0}


def detector_reset():
    return [".ic " + " ".join(f"v({node})={level * VDD:g}" for node, level in DETECTOR_RESET.items())]


def operating_point(band, vlock):
    lines = head("loop bench operating point")
    lines += ["Vrefsrc refsrc 0 0", "Rrefsrc refsrc refin 200", "Xrefbuf vdd 0 refin ref ref_buffer"]
    lines += controls(band, hold=0, pump_en=0, lock=1, out_en=1)
    lines += ["Xpfd vdd 0 ref fb up upb dn dnb pfd",
              "Xpump vdd 0 up upb dn dnb pump_en hold lock pclk ref ibias_pump vmid vctrl vc1 pump",
              "Xfilter vctrl vc1 0 filter",
              "Xring vdd 0 vctrl ibias_ring band0 band1 band2 band3 clkp clkn ring",
              "Xbias vdd 0 ibias_pump ibias_ring vmid bias",
              "Rfb fb 0 1k",
              "Rpclk pclk 0 1k",
              f"Vctrl vctrl 0 {vlock:.6f}"]
    start = {}
    # The held operating point alone misses at ff, so Newton starts from the free one, less the
    # detector and its outputs. The free point leaves the detector half way up, and with band 7 at
    # ff those nodesets kept the held point from converging at all.
    detector = ("up", "upb", "dn", "dnb")
    free = solve("start_free", lines)
    lines += nodeset_lines({node: value for node, value in free.items()
                            if not node.startswith("xpfd.") and node not in detector})
    for node, value in solve_held("start", lines, detector_reset()).items():
        if node.startswith(PLL_BLOCKS) or node in PLL_NETS:
            start[f"xpll.{node}"] = value
        elif node in BENCH_NETS:
            start[node] = value
    for node in ("xpll.vctrl", "xpll.ibias_pump", "xpll.xbias.nbias", "ref"):
        if node not in start:
            raise BenchError(f"operating point has no value for {node}")
    start["xpll.vc1"] = vlock

    # The shunt pulls the disabled pump's stack nodes toward ground (ps to 0.4 mV at tt), so the
    # pump starts where it rests without one, as in the model bench's pump decks. The rest is
    # solved with lock low, as after a power-up, because with lock high the guard latch came out
    # set or half way (kill at 0.70 V in one tt start). The stack nodes come out the same either way.
    try:
        rest = real_model.rest_state(WORK, HEADER, NETLIST, VDD, vlock, enabled=False, lock=False)
    except (real_model.BenchError, MeasureError) as error:
        raise BenchError(f"pump at rest: {error}") from None
    missing = sorted(f"xpll.{node}" for node in rest if f"xpll.{node}" not in start)
    if missing:
        raise BenchError(f"pump at rest has nodes the loop's start lacks: {', '.join(missing[:5])}")
    moved = {node: value - start[f"xpll.{node}"] for node, value in rest.items()}
    largest = max(moved, key=lambda node: abs(moved[node]))
    NOTES.append(f"start: pump nodes taken at rest without a shunt, largest move {largest} "
                 f"{moved[largest] * 1e3:+.1f} mV (ps {rest.get('xpump.ps', math.nan):.4f} V)")
    start.update({f"xpll.{node}": value for node, value in rest.items()})

    ring = ring_start(band, vlock)
    missing = sorted(f"xpll.{node}" for node in ring if f"xpll.{node}" not in start)
    if missing:
        raise BenchError(f"ring start has nodes the loop's start lacks: {', '.join(missing[:5])}")
    moved = {node: value - start[f"xpll.{node}"] for node, value in ring.items()}
    largest = max(moved, key=lambda node: abs(moved[node]))
    NOTES.append(f"start: ring nodes taken latched without a shunt, largest move {largest} "
                 f"{moved[largest] * 1e3:+.1f} mV")
    start.update({f"xpll.{node}": value for node, value in ring.items()})
    return start


def count_ok(clk_edges, fb_edges):
    counts = [int(np.count_nonzero((clk_edges >= start) & (clk_edges < stop)))
              for start, stop in zip(fb_edges[:-1], fb_edges[1:])]
    if not counts:
        raise BenchError("no whole feedback period in the transistor run")
    log("clkp periods per fb period: " + " ".join(str(count) for count in counts))
    return all(count == DIVIDE for count in counts)


# SETTLING RUN (BEHAVIOURAL RING AND DIVIDERS)

SETTLE_VECTORS = ["v(ref)", "v(fb)", "v(vctrl)", "v(vc1)", "v(pclk)"]

# diode loads on the bias outputs of blocks left out of a run, as in the pump and the ring
RING_BIAS_LOAD = [
    "Nringbias ibias_ring ibias_ring 0 0 nmos_rvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7"]
PUMP_BIAS_LOAD = [
    "Nrn1 ibias_pump ibias_pump rn1 0 nmos_rvt l=21n nfin=5 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07",
    "Nrn2 rn1 ibias_pump rn2 0 nmos_rvt l=21n nfin=5 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07",
    "Nrn3 rn2 ibias_pump rn3 0 nmos_rvt l=21n nfin=5 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07",
    "Nrn4 rn3 ibias_pump 0 0 nmos_rvt l=21n nfin=5 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07"]
RING_INPUT = 0.6e-15


RING_MODEL_POINTS = 5  # the table of benches/models/ring_model.sp, as the model bench's ring table


def settle_deck(name, model, start, pump_en, source, stop, max_step):
    if len(model["table"]) != RING_MODEL_POINTS:
        raise BenchError(f"the behavioural ring takes {RING_MODEL_POINTS} table points, not {len(model['table'])}")
    table = " ".join(f"v{index + 1}={point:.6f} f{index + 1}={frequency:.6e}"
                     for index, (point, frequency) in enumerate(model["table"]))
    lines = head(f"loop bench {name}", models=True)
    lines += source
    lines += level("hold", 0) + level("pump_en", pump_en) + level("lock", 1)
    lines += ["Xpfd vdd 0 ref fb up upb dn dnb pfd",
              "Xpump vdd 0 up upb dn dnb pump_en hold lock pclk ref ibias_pump vmid vctrl vc1 pump",
              "Xfilter vctrl vc1 0 filter",
              "Xbias vdd 0 ibias_pump ibias_ring vmid bias",
              f"Xring vctrl 0 clk ring_model {table} cin={model['cin']:.4e}",
              f"Xdivider clk 0 pclk fb divider_model pclk_delay={model['pclk_delay']:.4e} "
              f"fb_delay={model['fb_delay']:.4e} edge={EDGE:.3e}",
              "Cfblogic fb 0 0.5f"]
    lines += RING_BIAS_LOAD
    for net in ("up", "upb", "dn", "dnb", "vctrl", "vc1", "vmid", "ibias_pump", "ibias_ring", "pclk"):
        lines.append(f"Cw{net} {net} 0 {{0.15f*wire_scale}}")
    # Held at the transistor runs' starting point, since at ff this deck has no operating point
    # of its own. The behavioural dividers and the control inputs are solved around it.
    held = {node.removeprefix("xpll."): value for node, value in start.items()}
    held.update(vctrl=model["vlock"], vc1=model["vlock"])
    lines += [f".ic v({node})={value:.6e}" for node, value in held.items() if not node.startswith("xring.")]
    lines += control(stop, max_step, f"{name}.txt", SETTLE_VECTORS)
    return lines


# RUNS

DRY_FIRST = 2e-9
DRY_TIME = 32e-9
START_SETTLED = 0.5e-3
SETTLE_DRY_TIME = 12e-9


def start_settled(data, fb_edges):
    # Pairing starts once the pump bias is within 1% of its final value and the
    # start-up kick on vctrl (a few mV, from the ring starting) has decayed into C1.
    time = data["time"]
    bias = data["v(xpll.ibias_pump)"]
    away = np.flatnonzero(np.abs(bias - bias[-1]) > 0.01 * abs(bias[-1]))
    ready = time[away[-1]] if away.size else 0.0

    # vctrl - vc1 is judged by its mean over each feedback period against the last
    # one, because the divider puts a 250 MHz ripple of up to 0.5 mV peak to peak
    # on it and leakage through R holds a steady offset (0.4 mV at ss).
    across = data["v(xpll.vctrl)"] - data["v(xpll.vc1)"]
    bounds = np.concatenate(([time[0]], fb_edges[(fb_edges > time[0]) & (fb_edges < time[-1])]))
    if bounds.size < 3:
        raise BenchError("the dry run has fewer than two whole feedback periods")
    means = np.array([measure.charge(time, across, start, stop) / (stop - start)
                      for start, stop in zip(bounds[:-1], bounds[1:])])
    outside = np.flatnonzero(np.abs(means - means[-1]) > START_SETTLED)
    if outside.size:
        ready = max(ready, bounds[outside[-1] + 1])
    if ready > DRY_TIME - 3 * T_REF:
        raise BenchError(f"loop still settling at {ready * 1e9:.1f} ns of the dry run")
    return ready


def dry_run(name, band, start):
    simulate(name, loop_deck(name, band, start, None, reference_pulse(DRY_FIRST), DRY_TIME, STEP_TRANSISTOR))
    data = waveform(name, DRY_TIME)
    fb_edges = feedback_edges(data)
    ready = start_settled(data, fb_edges)
    log(f"{name}: start-up settled at {ready * 1e9:.2f} ns")
    edges = {"delay": rising(data, "v(ref)")[0] - DRY_FIRST, "ready": ready,
             "fb": fb_edges,
             "clk": rising(data, "v(xpll.clkp)"),
             "pclk": rising(data, "v(xpll.pclk)")}
    edges["frequency"] = measure.mean_frequency(edges["clk"], start=DRY_TIME - 2 * T_REF)
    return edges


def settle_run(model, start):
    simulate("settle_dry", settle_deck("settle_dry", model, start, 0, reference_pulse(DRY_FIRST),
                                       SETTLE_DRY_TIME, STEP_SETTLE))
    dry = waveform("settle_dry", SETTLE_DRY_TIME)
    delay = rising(dry, "v(ref)")[0] - DRY_FIRST
    cycles = int(SETTLE_TIME / T_REF) + 1
    early, periodic = reference_schedule(feedback_edges(dry), PHASE_STEP, cycles, delay)
    source = reference_pwl(np.concatenate((early, periodic)), delay)
    simulate("settle", settle_deck("settle", model, start, 1, source, SETTLE_TIME, STEP_SETTLE))
    data = waveform("settle", SETTLE_TIME)
    if abs(data["v(vctrl)"][0] - model["vlock"]) > 5e-3:
        raise BenchError(f"settling run starts at vctrl {data['v(vctrl)'][0]:.4f} V, not at the preset")
    ref_edges = rising(data, "v(ref)")[early.size:]
    ref_edges = ref_edges[ref_edges < SETTLE_TIME - T_REF / 2]
    fb_edges = feedback_edges(data)
    errors = measure.phase_errors(ref_edges, fb_edges)
    log(f"settle: {early.size} start-up reference edges, first phase error {errors[0] * 1e12:.1f} ps")
    NOTES.append(f"settle: first phase error {errors[0] * 1e12:.1f} ps, "
                 f"static error over the last {LAST_CYCLES} cycles {np.mean(errors[-LAST_CYCLES:]) * 1e12:.1f} ps")
    worst = measure.worst_phase_error(ref_edges, fb_edges, LAST_CYCLES)

    # Reference spur from the ripple of vctrl at 250 MHz over the last 20 cycles,
    # as narrowband FM through the table's ring gain at the locking vctrl.
    spur_start = ref_edges[-LAST_CYCLES] - T_REF / 2
    spur = measure.reference_spur_from_ripple(data["time"], data["v(vctrl)"], F_REF, model["gain"],
                                              spur_start, LAST_CYCLES)
    # the pump is enabled from the start of the run
    result = {"lock_error": worst.magnitude, "spur": spur, "ref_edges": ref_edges, "errors": errors,
              "enable_lead": float(ref_edges[0])}
    # The behavioural ring's output is an event node that wrdata cannot write, so the
    # output phase is read from pclk, which follows it by a fixed delay at half its rate.
    result.update(limit_cycle(ref_edges, fb_edges, rising(data, "v(pclk)"), "settle", multiple=2))
    return result


def limit_cycle(ref_edges, fb_edges, output_edges, run, multiple=1):
    pp = measure.phase_error_pp(ref_edges, fb_edges, LAST_CYCLES)
    stop = ref_edges[-1]
    # The window resolves from 2/span up (6.7 MHz for 300 ns), above the 1 MHz asked for.
    sideband = measure.phase_sideband(output_edges, SIDEBAND_START, stop, None, SIDEBAND_HIGH, multiple)
    NOTES.append(f"{run}: largest output sideband {sideband.level_dbc:.1f} dBc at {sideband.frequency / 1e6:.1f} MHz "
                 f"({sideband.deviation * 1e3:.2f} mrad peak), searched from {sideband.low / 1e6:.1f} to "
                 f"{SIDEBAND_HIGH / 1e6:.0f} MHz over {SIDEBAND_START * 1e9:.0f} to {stop * 1e9:.0f} ns")
    return {"pp": pp, "sideband": sideband}


def secant_step(first, second, target):
    # control voltage where the line through two (vctrl, frequency) points reaches target
    (v1, f1), (v2, f2) = first, second
    if f2 == f1 or not all(math.isfinite(x) for x in (v1, f1, v2, f2)):
        raise BenchError(f"no secant through {first} and {second}")
    return v2 - (f2 - target) * (v2 - v1) / (f2 - f1)


def trim_voltage(points, target):
    # Between the two nearest points that bracket the target, else along the secant of the two
    # whose frequencies come nearest it.
    points = sorted(points)
    if any(second[1] <= first[1] for first, second in zip(points, points[1:])):
        raise BenchError("dry runs do not rise in frequency with the preset: " +
                         ", ".join(f"{vctrl:.5f} V {frequency / 1e9:.5f} GHz" for vctrl, frequency in points))
    brackets = [(first, second) for first, second in zip(points, points[1:]) if first[1] <= target <= second[1]]
    if brackets:
        return secant_step(*brackets[0], target)
    nearest = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    return secant_step(*sorted(nearest), target)


def preset(start, vctrl):
    # the trim is a few millivolts, so the rest of the starting point stands
    return dict(start, **{"xpll.vctrl": vctrl, "xpll.vc1": vctrl})


def first_dry_runs(band, vlock, gain, start):
    # The whole loop runs 0.1 to 0.2% off the ring table at the same vctrl, partly from the filter
    # and pump on vctrl that the table leaves out, and at ff it ran 2.6% off. That is several ps of
    # drift a reference cycle, as large as the correction to be shown, so the ten cycles take their
    # preset from dry runs: three side by side across the table's preset, then secant steps.
    span = TRIM_SPAN * F_OUT / gain
    names = ("dry_low", "dry", "dry_high")
    voltages = (vlock - span, vlock, vlock + span)
    runs = real_model.run_jobs([lambda name=name, vctrl=vctrl: dry_run(name, band, preset(start, vctrl))
                                for name, vctrl in zip(names, voltages)])
    return [(vctrl, dry, name) for vctrl, dry, name in zip(voltages, runs, names)]


def trim(band, vlock, start, tried):
    """Preset and dry run for the ten transistor cycles: the first within TRIM_TOLERANCE of 4.0 GHz,
    or the nearest after TRIM_STEPS secant steps. tried holds (vctrl, dry run, name) of the first runs."""
    tried = list(tried)
    for step in range(TRIM_STEPS + 1):
        vctrl, dry, name = min(tried, key=lambda run: abs(run[1]["frequency"] / F_OUT - 1))
        if abs(dry["frequency"] / F_OUT - 1) <= TRIM_TOLERANCE or step == TRIM_STEPS:
            break
        vctrl = trim_voltage([(vctrl, dry["frequency"]) for vctrl, dry, _ in tried], F_OUT)
        name = f"dry_trim{step + 1}"
        tried.append((vctrl, dry_run(name, band, preset(start, vctrl)), name))
    for point, run, label in sorted(tried, key=lambda run: run[0]):
        NOTES.append(f"{label}: {run['frequency'] / 1e9:.5f} GHz at vctrl {point:.5f} V")
    vctrl, dry, name = min(tried, key=lambda run: abs(run[1]["frequency"] / F_OUT - 1))
    NOTES.append(f"ten transistor cycles preset to {vctrl:.5f} V from {name} (table preset {vlock:.5f} V)")
    log(f"trim: {name} at {vctrl:.5f} V, {dry['frequency'] / 1e9:.5f} GHz")
    return preset(start, vctrl), dry


# The dry run's start-up can count as settled at once (at ss with passives at 0.8 the ring's kick on
# vctrl - vc1 decays fast enough to keep every period's mean inside the band), so the first paired
# edge is placed no earlier than half a reference period after the earliest enable, rather than
# the enable being clamped past it.
PUMP_EARLIEST = 0.5e-9


def paired_schedule(dry, offset, cycles):
    ready = max(dry["ready"], PUMP_EARLIEST + T_REF / 2)
    early, periodic = reference_schedule(dry["fb"], offset, cycles, dry["delay"], ready)
    return early, periodic, pump_start(periodic)


def pump_start(periodic):
    # the pump is enabled half a reference period ahead of the first paired edge,
    # after the power-up and the start-up edges
    moment = periodic[0] - T_REF / 2
    if moment < PUMP_EARLIEST - 1e-15:  # rounding of the schedule's own sums
        raise BenchError(f"pump enable at {moment * 1e9:.2f} ns comes before {PUMP_EARLIEST * 1e9:.1f} ns")
    return moment


def step_run(band, start, dry):
    early, periodic, pump_on = paired_schedule(dry, OFFSET, TRANSISTOR_CYCLES + 1)
    stop = periodic[-1] + T_REF / 2
    source = reference_pwl(np.concatenate((early, periodic)), dry["delay"])
    simulate("step", loop_deck("step", band, start, pump_on, source, stop, STEP_TRANSISTOR))
    data = waveform("step", stop)
    ref_edges = rising(data, "v(ref)")[early.size:]
    fb_edges = feedback_edges(data)
    errors = measure.phase_errors(ref_edges, fb_edges)
    log("step phase errors (ps): " + " ".join(f"{error * 1e12:.1f}" for error in errors))
    correction = (errors[-1] - errors[0]) * 1e12
    paired = fb_edges[(fb_edges >= ref_edges[0] - T_REF / 2) & (fb_edges <= ref_edges[-1] + T_REF / 2)]
    counted = count_ok(rising(data, "v(xpll.clkp)"), paired)
    vc1 = data["v(xpll.vc1)"]
    moved = vc1[np.searchsorted(data["time"], ref_edges[-1])] - vc1[np.searchsorted(data["time"], ref_edges[0])]
    log(f"step: vc1 moved {moved * 1e3:.3f} mV")
    NOTES.append(f"step: vc1 moved {moved * 1e3:.3f} mV over the ten cycles")
    drift = TRANSISTOR_CYCLES * T_REF * (F_OUT / dry["frequency"] - 1)
    own = errors[-1] - errors[0] - drift
    log(f"step: open-loop drift over ten cycles, projected from the dry run, {drift * 1e12:.1f} ps, "
        f"correction beyond it {own * 1e12:.1f} ps")
    NOTES.append(f"step: open-loop drift over the ten cycles projected from the dry run {drift * 1e12:.1f} ps, "
                 f"correction beyond that drift {own * 1e12:.1f} ps")
    NOTES.append("step: phase errors " + " ".join(f"{error * 1e12:.1f}" for error in errors) + " ps")
    return {"counted": counted, "correction": correction, "drift": drift, "errors": errors,
            "enable_lead": float(ref_edges[0] - pump_on),
            "right_sign": correction_shown(errors[0], errors[-1], drift, moved)}


def correction_shown(first, last, drift, moved):
    # A lagging feedback (positive error) must pull the error down and vctrl up.
    # The loop's own share, the change less the open-loop drift, must have that
    # sign too and be larger than the drift and than a quarter of the offset,
    # so that a drifting ring or a few ps of noise cannot pass for a correction.
    own = last - first - drift
    return bool((last - first) * first < 0 and moved * first > 0 and own * first < 0
                and abs(own) > max(abs(drift), CORRECTION_FLOOR))


def full_run(band, start, dry):
    cycles = int(SETTLE_TIME / T_REF) + 1
    early, periodic, pump_on = paired_schedule(dry, PHASE_STEP, cycles)
    source = reference_pwl(np.concatenate((early, periodic)), dry["delay"])
    simulate("full", loop_deck("full", band, start, pump_on, source, SETTLE_TIME, STEP_TRANSISTOR))
    data = waveform("full", SETTLE_TIME)
    ref_edges = rising(data, "v(ref)")[early.size:]
    ref_edges = ref_edges[ref_edges < SETTLE_TIME - T_REF / 2]
    fb_edges = feedback_edges(data)
    clk_edges = rising(data, "v(xpll.clkp)")
    worst = measure.worst_phase_error(ref_edges, fb_edges, LAST_CYCLES)
    spur = measure.reference_spur_from_edges(clk_edges, F_REF, ref_edges[-LAST_CYCLES], LAST_CYCLES - 1)
    result = {"lock_error": worst.magnitude, "spur": spur, "ref_edges": ref_edges,
              "errors": measure.phase_errors(ref_edges, fb_edges), "enable_lead": float(ref_edges[0] - pump_on)}
    result.update(limit_cycle(ref_edges, fb_edges, clk_edges, "whole"))
    return result


# MODEL AGREEMENT

def model_error(responses):
    # responses: run -> (transistor phase errors, model phase errors, step), one a reference cycle
    if not responses:
        raise BenchError("no run to compare the model with")
    errors = {run: measure.response_error_pct(measured, modelled, step)
              for run, (measured, modelled, step) in responses.items()}
    return measure.worst_of(errors), errors


def model_response(params, run, step, cycles, enable_lead, band):
    try:
        errors = real_model.phase_step(params, WORK / f"model_{run}", step * 1e12, cycles, enable_lead=enable_lead,
                                       band=band)
    except real_model.BenchError as error:
        raise BenchError(f"model phase step for the {run} run failed: {error}") from None
    return np.asarray(errors, dtype=float) * 1e-12


def agreement(params, band, transistor):
    # params: the model parameter file of this run; band: the band of the transistor runs
    # transistor: run -> (phase errors from the first stepped edge on, cycles compared,
    # time from pump_en rising to the first stepped edge)
    # The model is stepped by the first phase error the transistor run measured, not by
    # the nominal offset, so that a misplaced reference edge does not read as disagreement.
    # Its pump is enabled as long before the step as the transistor pump was, because the
    # first pulses after pump_en rises lack charge.
    values = real_model.read_params(params)
    found = real_model.crossing(values, band, F_OUT)
    if found is None:
        raise BenchError(f"the model's band {band} does not reach 4.0 GHz inside the control window")
    responses = {}
    for run, (measured, cycles, enable_lead) in transistor.items():
        measured = np.asarray(measured, dtype=float)
        if measured.ndim != 1 or measured.size < cycles:
            raise BenchError(f"the {run} run has {measured.size} phase errors, {cycles} are compared with the model")
        measured = measured[:cycles]
        if not np.all(np.isfinite(measured)):
            raise BenchError(f"the {run} run has a phase error that is not finite")
        step = float(measured[0])
        responses[run] = (measured, model_response(params, run, step, cycles, enable_lead, band), step)
    worst, errors = model_error(responses)

    lines = [f"Model against transistors at corner {CORNER}, model parameters measured in this run "
             f"({Path(params).name}), model band {band} at vctrl {found[0]:.4f} V", ""]
    for run, (measured, modelled, step) in responses.items():
        lines += [f"{RUNS[run][0]} ({run}): step {step * 1e12:.2f} ps, {len(measured)} reference cycles, "
                  f"largest difference {errors[run]:.2f}% of the step",
                  "cycle  transistor_ps  model_ps  difference_pct"]
        lines += [f"{cycle:5d}  {one * 1e12:13.2f}  {other * 1e12:8.2f}  {100 * (other - one) / abs(step):14.2f}"
                  for cycle, (one, other) in enumerate(zip(measured, modelled))]
        lines.append("")
        NOTES.append(f"model against the {RUNS[run][0]}: {errors[run]:.2f}% of the {step * 1e12:.1f} ps step over "
                     f"{len(measured)} reference cycles (model band {band}, parameters of this run)")
    (WORK / "model_agreement.txt").write_text("\n".join(lines))
    return worst, errors


# FIGURES

def main():
    setup()
    whole = "--full" in sys.argv[1:]
    figures = []
    real_model.THREAD.priority = 0

    def figure(name, value, run):
        figures.append((name, value, run))
        print(f"{name} = {value:.6g}", flush=True)
        log(f"{name} from the {RUNS[run][0]}")

    params = characterise_blocks()
    band, vlock, gain, table = ring_preset(params)
    log(f"preset band {band}, vctrl {vlock:.4f} V, gain {gain / 1e9:.3f} GHz/V from the ring table")
    start = operating_point(band, vlock)

    # The pump's characterisation and the settling run fill the slots that the chain of
    # transistor runs leaves free. They start after the first dry runs, which take every slot.
    if whole:
        pump = real_model.start_job(lambda: characterise_pump(vlock), level=1)
        dry = dry_run("dry", band, start)
        full = full_run(band, start, dry)
        figure("lock_error_ps", full["lock_error"] * 1e12, "whole")
        figure("spur_dbc", full["spur"], "whole")
        limit_figures(figure, full, "whole")
        transistor = {"whole": (full["errors"], AGREEMENT_CYCLES, full["enable_lead"])}
        failed = []
    else:
        model = {"table": table, "vlock": vlock, "gain": gain, "cin": RING_INPUT,
                 "pclk_delay": max(params["prescaler_delay"] - EDGE / 2, 1e-13),
                 "fb_delay": max(params["counters_delay"], 1e-13)}
        first = first_dry_runs(band, vlock, gain, start)
        pump = real_model.start_job(lambda: characterise_pump(vlock), level=1)
        settling = real_model.start_job(lambda: settle_run(model, start), level=1)
        step_start, dry = trim(band, vlock, start, first)
        step = step_run(band, step_start, dry)
        settle = settling.result()
        figure("settle_lock_error_ps", settle["lock_error"] * 1e12, "settle")
        figure("tr_count_ok", 1 if step["counted"] else 0, "step")
        figure("tr_correction_ps", step["correction"], "step")
        figure("tr_drift_ps", step["drift"] * 1e12, "step")
        figure("spur_dbc", settle["spur"], "settle")
        limit_figures(figure, settle, "settle")
        ok = step["counted"] and step["right_sign"]
        if ok:
            figure("lock_error_ps", settle["lock_error"] * 1e12, "settle")
        transistor = {"step": (step["errors"], TRANSISTOR_CYCLES + 1, step["enable_lead"]),
                      "settle": (settle["errors"], AGREEMENT_CYCLES, settle["enable_lead"])}
        failed = [] if ok else ["the ten transistor cycles do not show the right count and correction"]

    agreed = agreement_figures(figure, params, pump, band, transistor)
    write_report(figures, band, vlock, gain, whole)
    if not agreed:
        failed.append("model_error_pct is not measured")
    if failed:
        raise BenchError(", and ".join(failed))
    return 0


def limit_figures(figure, result, run):
    figure("lock_pp_ps", result["pp"] * 1e12, run)
    figure("sideband_dbc", result["sideband"].level_dbc, run)
    figure("sideband_mhz", result["sideband"].frequency / 1e6, run)


def agreement_figures(figure, params, pump, band, transistor):
    # A failed characterisation or model run leaves the figure unprinted and fails the bench.
    try:
        params = dict(params, **pump.result())
        path = save_model(params, band)
        worst, errors = agreement(path, band, transistor)
    except (BenchError, MeasureError, OSError) as error:
        log(f"model agreement not measured: {error}")
        NOTES.append(f"model agreement not measured: {error}")
        return False
    for run, value in errors.items():
        figure(f"model_error_{run}_pct", value, run)
    figure("model_error_pct", worst.magnitude, worst.key)
    return True


RUNS = {
    "settle": ("settling run", "transistor detector, pump, filter and bias with ring_model and divider_model on the "
               "model's ring table and divider delays, 500 ns from a 100 ps step"),
    "step": ("ten transistor cycles", "all eight blocks on transistors, ten reference cycles from 40 ps off lock"),
    "whole": ("whole run on transistors", "all eight blocks on transistors, 500 ns from a 100 ps step"),
}
OTHER_RUNS = [
    ("model", "model bench characterisation of every block in model/, and the real-number model (tb_step in "
              "Icarus) on that parameter file in the transistor runs' band, the same step from lock"),
    ("dry", "all eight blocks on transistors, pump disabled, open loop (dry_low, dry and dry_high side by side "
            "across the table's preset, dry_trim* by secant)"),
]


def write_report(figures, band, vlock, gain, whole):
    lines = [f"Loop bench at corner {CORNER}, schematic netlists",
             f"preset band {band}, vctrl {vlock:.4f} V, ring gain {gain / 1e9:.3f} GHz/V at 4.0 GHz (model ring table)",
             "runs: " + ("whole 500 ns on transistors (--full)" if whole else
                         "settling run and ten transistor cycles"), "",
             "figure                   value         run"]
    lines += [f"{name:24s} {value:<12.5g}  {RUNS[run][0]}" for name, value, run in figures]
    used = [run for run in RUNS if any(run == key for _, _, key in figures)]
    lines += ["", "runs"] + [f"{RUNS[run][0]}: {RUNS[run][1]}" for run in used]
    lines += [f"{name}: {text}" for name, text in OTHER_RUNS]
    lines += ["", "model parameters"] + PARAMETERS
    lines += ["", "notes"] + NOTES
    lines += [f"{name}: operating point found with {aid}" for name, aid in AIDS_USED.items()]
    lines += ["", "wall time of each ngspice run (s), at most three at a time"]
    lines += [f"{name:20s} {wall:.1f}" for name, wall in TIMES.items()]
    lines += [f"model/{name:14s} {wall:.1f}" for name, wall in real_model.TIMES.items()]
    lines.append(f"bench wall time {(time.time() - BEGUN) / 60:.1f} min")
    (WORK / "loop_report.txt").write_text("\n".join(lines) + "\n")


BEGUN = time.time()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        log(f"loop bench failed: {error}")
        sys.exit(1)
