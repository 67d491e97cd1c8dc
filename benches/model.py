#!/usr/bin/env python3
import heapq
import itertools
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jitter  # noqa: E402
import measure  # noqa: E402
import spread  # noqa: E402
from spread import edges_of  # noqa: E402
from jitter import JitterError  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
MODEL_SOURCES = ["model_params.sv", "model_bias.sv", "model_detector_pump.sv", "model_filter.sv", "model_ring.sv",
                 "model_prescaler.sv", "model_counters.sv", "model_gate.sv", "pll_model.sv"]
LOGIC = ROOT / "rtl"

# LOOP SETTING
F_REF = 250e6
T_REF = 1 / F_REF
DIVIDES = range(10, 20)
LOCK_DIVIDE = 16
SAMPLING_DELAY = T_REF / 2
EDGE = 10e-12

# RING RUNS
RING_POINTS = (0.2, 0.2625, 0.325, 0.3875, 0.45)
RING_WARM_UP = 5e-9  # from the release of the held stage until the off band plates have settled
RING_PERIODS = 4  # periods timed after the warm-up
RING_FIRST_SPAN = 1.5e-9  # timed span of band 0, 4.5 periods at 3 GHz
RING_MARGIN = 0.85  # next band's lowest frequency against this band's
RING_CHAINS = 3  # bands run side by side, each chain taking every third code
RING_STEP = 3e-12
# The mirror gates sit on nbf behind 4 MOhm, so any node shunt reads the ring slow: 2.6% with
# 1 GOhm and 0.26% with 10 GOhm at tt. Each point takes the jitter estimate's latched start,
# solved with 1 GOhm and then again without a shunt from there, and runs without one.
RING_SHUNT = ""

# DETECTOR AND PUMP RUN
# One reference cycle a phase point (ps, fb lag). Wide points are grouped by sign, so that the slow
# recovery of one branch after a wide pulse never lands under a wide pulse of the other.
NEAR_ZERO = [0.0, 1.0, -1.0, 1.5, -1.5, 2.0, -2.0, 3.0, -3.0, 5.0, -5.0, 10.0, -10.0]
WIDE = [300.0, 200.0, 100.0, 50.0, 20.0, -300.0, -200.0, -100.0, -50.0, -20.0]
PRIME = [200.0, -200.0, 0.0, 0.0]  # both branches out of idle before the table
SETUP_CYCLES = 4  # zero-error cycles first, since the pump takes a few cycles to leave its operating point
TRAIN = 2  # cycles a phase point, the last one measured
# The first pulse after idle charges the branch's stack nodes before any current reaches vctrl.
# Each branch gets two decks with no edges during setup: one enabled from the operating point, with
# three pulses, a gap and one more pulse, and one enabled only ENABLE_LEAD before one pulse. Each
# deck ends a period after its last reference edge, which closes that pulse's own cycle.
IDLE_ERROR = 200.0  # ps, wide enough that the first pulse fills the deficit
IDLE_PULSES = 3
IDLE_GAP = 16  # cycles with no edges before the last pulse
ENABLE_LEAD = T_REF / 2
TAIL_FLOOR = 0.01  # of the steady charge
GUARD_CYCLES = 2
FIRST_EDGE = 1e-9
T_PCLK = 0.5e-9
PUMP_NEAR_STEP = 2e-12
PUMP_WIDE_STEP = 5e-12
BRANCH_FIT = (20.0, 300.0)  # ps, range of the straight-line fit of each branch
# At ff (-40 C) the nodes that only off devices reach have no operating point of their own. A shunt on
# every node gives them one. 10 GOhm draws about 30 pA at vctrl, and 1 GOhm, tried when that fails,
# about 0.3 nA, which is near 1 aC over a cycle. A looser vntol also starts but moves the charge.
PUMP_AIDS = ("rshunt=1e10", "rshunt=1e9", "klu rshunt=1e9")
DEAD_ZONE_SPAN = 20.0
DEAD_ZONE_GRID = 0.01

# DC, DIVIDER AND BIAS RUNS
LEAK_POINTS = (0.2, 0.325, 0.45)
HOLD_OFFSET = 0.01
DIVIDER_PROGRAM = 5
DIVIDER_SWALLOW = 1
DIVIDER_CLOCK = 4e9
DIVIDER_STOP = 12e-9
DIVIDER_SKIP = 4.5e-9
DIVIDER_STEP = 3e-12
BIAS_STOP = 400e-9

# MODEL RUNS
SETTLE_TOLERANCE = 10e-12
SETTLE_CYCLES = 20
STATIC_ERROR_LIMIT = 80e-12  # the specification's static phase error
COLD_START_END = 6e-6
LOR_STOP = 4.5e-6
LOR_AFTER = 2e-6
LOR_MARGIN = 0.3e-6
LOCKED_WINDOW = 200e-9
STEP_SETTLE_CYCLES = 40

# SPREAD-SPECTRUM RUNS
SPREAD_WRITE = 2.4e-6  # every lock time so far has been under 2 us
SPREAD_FROM = 3.5e-6  # one profile period is analysed from the first reference edge after this
SPREAD_END = 34.5e-6
# The reference stops at the bottom of the profile, which the modulator reaches 3813 reference
# cycles after it starts, a few cycles after the write.
SPREAD_LOR_STOP = 17.68e-6
SPREAD_LOR_END = 20e-6
SPREAD_LOR_CLOCK = 17.5e-6
SPREAD_LOR_BOTTOM = 3813
SPREAD_LOR_REACH = 40  # profile steps from the bottom, 1% of the depth
# The spread runs go one at a time in the background. The loss-of-reference runs and then the
# jitter estimate's two ngspice runs go beside them, so the bench never holds more than three processes.
SPREAD_RUNS = 1
DISABLED_CYCLES = 3  # reference cycles before the step with the pump held off, beyond the enable lead

BLOCKS = ("pfd", "pump", "filter", "ring", "prescaler", "counters", "bias", "gate")


class BenchError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# NGSPICE POOL
# Independent ngspice runs of one bench go side by side, one thread each. Every run takes a slot
# first, so a bench never holds more than WORKERS runs at once however its jobs nest, and a
# waiting run of a lower priority number goes ahead of the others (the loop bench's chain of
# transistor runs ahead of the characterisation that fills the idle slots). NGSPICE_WORKERS can
# lower the count on a machine shared with other runs.
WORKERS = max(1, min(3, int(os.environ.get("NGSPICE_WORKERS", "3"))))


class Slots:
    def __init__(self, count):
        self.free = count
        self.waiting = []
        self.tickets = itertools.count()
        self.condition = threading.Condition()

    @contextmanager
    def hold(self):
        with self.condition:
            ticket = (priority(), next(self.tickets))
            heapq.heappush(self.waiting, ticket)
            while self.free == 0 or self.waiting[0] != ticket:
                self.condition.wait()
            heapq.heappop(self.waiting)
            self.free -= 1
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


SLOTS = Slots(WORKERS)
THREAD = threading.local()
TIMES = {}  # wall time (s) of each ngspice run by deck name


def priority():
    return getattr(THREAD, "priority", 1)


def prioritised(job, level):
    def run():
        THREAD.priority = level
        return job()
    return run


def run_jobs(jobs, level=None):
    """Run the callables side by side and return their results in the order given. Every job is
    waited for, and the first error in that order is raised."""
    level = priority() if level is None else level
    if not jobs:
        return []
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(prioritised(job, level)) for job in jobs]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]


def start_job(job, level=None):
    """Start one callable in the background; its result() waits for it and raises what it raised."""
    level = priority() if level is None else level
    pool = ThreadPoolExecutor(max_workers=1)
    future = pool.submit(prioritised(job, level))
    pool.shutdown(wait=False)
    return future


# NGSPICE

def spiceinit(work):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("environment variable PDK_ROOT is not set")
    (Path(work) / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def simulate(work, name, lines):
    """Run one deck in work and return its log text; any sign of a failed or cut-short run raises."""
    deck = Path(work) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    logfile = Path(work) / f"{name}.log"
    with SLOTS.hold(), open(logfile, "w") as handle:
        started = time.time()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
        TIMES[name] = time.time() - started
    text = logfile.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}, see {logfile}")
    for marker in ("imestep too small", "aborted", "Error:", "ERROR", "could not be simulated"):
        if marker in text:
            raise BenchError(f"{logfile} reports '{marker}'")
    if f"{name}_run_end" not in text:
        raise BenchError(f"{logfile} does not reach the end of the run")
    return text


def simulate_with_aids(work, name, deck, aids):
    """Run deck(option) for each option set in aids until one run completes; returns its log text."""
    for option in aids:
        try:
            return simulate(work, name, deck(option))
        except BenchError as error:
            log(f"{name} with options {option!r} failed: {error}")
    raise BenchError(f"{name}: no complete run with any of the options {aids}")


def head(title, header, netlist):
    return [title,
            f'.include "{header}"',
            f'.include "{netlist}"',
            ".options method=trap",
            "",
            "* DRIVERS",
            ".subckt driver vdd vss in out",
            "Nn1 mid in vss vss nmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7",
            "Np1 mid in vdd vdd pmos_rvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7",
            "Nn2 out mid vss vss nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7",
            "Np2 out mid vdd vdd pmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7",
            "Cwmid mid vss {0.15f*wire_scale}",
            "Cwout out vss {0.15f*wire_scale}",
            ".ends driver",
            ""]


RING_BIAS_LOAD = [
    "Nringbias ibias_ring ibias_ring 0 0 nmos_rvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7"]


def level(name, high):
    return [f"R{name} {'vdd' if high else '0'} {name} 1k"]


def subcircuit(netlist, name):
    """Ports and element lines of one subcircuit of the netlist."""
    inside = False
    ports, body = None, []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, ports = True, [word.lower() for word in words[2:]]
            continue
        if inside and words[0].lower().startswith(".ends"):
            return ports, body
        if inside:
            body.append(words)
    raise BenchError(f"no subcircuit {name} in {netlist}")


def wrdata(work, name):
    return measure.read_wrdata(Path(work) / f"{name}.txt")


def rising(time, values, vdd):
    return measure.crossings(time, values, vdd / 2, "rising", hysteresis=vdd / 5)


def falling(time, values, vdd):
    return measure.crossings(time, values, vdd / 2, "falling", hysteresis=vdd / 5)


# FILTER

def filter_values(work, header, netlist):
    ports, body = subcircuit(netlist, "filter")
    if ports[:3] != ["vctrl", "vc1", "vss"]:
        raise BenchError(f"filter ports are {ports}, not vctrl vc1 vss")
    elements = []
    for words in body:
        kind = words[0][0].lower()
        if kind not in "rc" or len(words) < 4:
            raise BenchError(f"filter holds an element the model has no place for: {' '.join(words)}")
        elements.append((kind, words[0].lower(), {words[1].lower(), words[2].lower()}))
    lines = [f"filter values", f'.include "{header}"', f'.include "{netlist}"',
             "Xfilter vctrl vc1 0 filter", "Vvctrl vctrl 0 0.3", ".control", "op"]
    for kind, name, _ in elements:
        quantity = "resistance" if kind == "r" else "capacitance"
        lines.append(f"echo filter_value {name} $&@{kind}.xfilter.{name}[{quantity}]")
    lines += ["echo filter_run_end", ".endc", ".end"]
    text = simulate(work, "filter", lines)
    values = dict(re.findall(r"^filter_value (\S+) ([-+0-9.eE]+)$", text, re.MULTILINE))

    conductance, c1, c2 = 0.0, 0.0, 0.0
    for kind, name, nodes in elements:
        if name not in values:
            raise BenchError(f"no value printed for filter element {name}")
        value = float(values[name])
        if value <= 0:
            raise BenchError(f"filter element {name} has value {value}")
        if kind == "r" and nodes == {"vctrl", "vc1"}:
            conductance += 1 / value
        elif kind == "c" and nodes == {"vc1", "vss"}:
            c1 += value
        elif kind == "c" and nodes == {"vctrl", "vss"}:
            c2 += value
        else:
            raise BenchError(f"filter element {name} between {sorted(nodes)} has no place in the model")
    if conductance == 0 or c1 == 0 or c2 == 0:
        raise BenchError("filter lacks R, C1 or C2")
    return {"filter_r": 1 / conductance, "filter_c1": c1, "filter_c2": c2}


# PUMP LEAKAGE, HOLD SWITCHES AND VMID

def pump_dc(work, header, netlist, vdd, filter_r):
    lines = head("pump dc", header, netlist)
    lines += [".options rshunt=1e9",
              "Vdd vdd 0 {vdd}",
              "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
              "Ven pump_en_s 0 {vdd}", "Rpump_en pump_en_s pump_en 1k",
              "Vhold hold_s 0 0", "Rhold hold_s hold 1k"]
    lines += level("lock", 0) + level("pclk", 0) + level("ref", 0)
    lines += ["Vc vctrl 0 0.325",
              "Xpump vdd 0 up upb dn dnb pump_en hold lock pclk ref ibias_pump vmid vctrl vc1 pump",
              "Xfilter vctrl vc1 0 filter",
              "Xbias vdd 0 ibias_pump ibias_ring vmid bias"]
    lines += RING_BIAS_LOAD
    # Tri-stated operating points found from scratch can fail, so each sweep solves the enabled
    # pump first and then drops pump_en, as the pump's own DC bench does.
    points = " ".join(f"{point}" for point in LEAK_POINTS)
    lines += [".control", "set noaskquit", "op", "let vfull = v(vdd)", "let vmid_op = v(vmid)",
              "echo pump_dc vmid $&vmid_op"]
    for state, up, dn in (("none", 0, 0), ("up", 1, 0), ("down", 0, 1)):
        lines += [f"alter Vup dc={up * vdd}", f"alter Vupb dc={(1 - up) * vdd}",
                  f"alter Vdn dc={dn * vdd}", f"alter Vdnb dc={(1 - dn) * vdd}"]
        for point in LEAK_POINTS:
            lines += [f"alter Vc dc={point}",
                      f"dc Ven {vdd} 0 {-vdd}",
                      "let leak = i(Vc)[1]", "let enable = v(pump_en)[1]",
                      f"echo pump_dc leak {state} {point} $&leak $&enable"]
    # hold switches, with the pump off
    lines += ["alter Vup dc=0", f"alter Vupb dc={vdd}", "alter Vdn dc=0", f"alter Vdnb dc={vdd}",
              f"alter Vhold dc={vdd}"]
    for index, offset in enumerate((-HOLD_OFFSET, HOLD_OFFSET)):
        lines += [f"alter Vc dc={{{0.325 + offset}}}",
                  f"dc Ven {vdd} 0 {-vdd}",
                  "let hold_v = v(vctrl)[1]", "let hold_c = v(vc1)[1]", "let hold_i = i(Vc)[1]",
                  "let hold_m = v(vmid)[1]",
                  f"echo pump_dc hold {index} $&hold_v $&hold_c $&hold_i $&hold_m"]
    lines += ["echo pump_dc_run_end", ".endc", ".end"]
    text = simulate(work, "pump_dc", lines)

    leaks = {}
    for state, point, current, enable in re.findall(
            r"^pump_dc leak (\w+) ([0-9.]+) ([-+0-9.eE]+) ([-+0-9.eE]+)$", text, re.MULTILINE):
        if float(enable) > 0.05 * vdd:
            raise BenchError(f"pump_en is at {enable} V in the tri-state point")
        leaks[state, float(point)] = float(current)
    result = {}
    for index, point in enumerate(LEAK_POINTS):
        result[f"leak_vctrl_{index}"] = point
        for state in ("none", "up", "down"):
            if (state, point) not in leaks:
                raise BenchError(f"no tri-state leakage for {state} at {point} V in pump_dc.log")
            result[f"leak_{state}_{index}"] = leaks[state, point]

    holds = re.findall(r"^pump_dc hold (\d) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)$",
                       text, re.MULTILINE)
    if len(holds) != 2:
        raise BenchError("hold switch points missing from pump_dc.log")
    result.update(hold_network(*[[float(x) for x in row[1:]] for row in holds], filter_r))
    vmid = re.findall(r"^pump_dc vmid ([-+0-9.eE]+)$", text, re.MULTILINE)
    if not vmid:
        raise BenchError("no vmid in pump_dc.log")
    result["bias_vmid"] = float(vmid[0])
    return result


def hold_network(first, second, filter_r):
    """Hold switches as the model's delta: vctrl to vmid, vc1 to vmid and vctrl to vc1 (Ohm).

    first and second hold vctrl, vc1, the current into the vctrl source and the vmid node at two
    forced vctrl values. The two switches meet at vmid, which the bias buffer holds through its
    own output resistance, so the three form a star that is turned into a delta.
    """
    steps = []
    for vctrl, vc1, source, vmid in (first, second):
        through_r = (vctrl - vc1) / filter_r
        # the source feeds R1 and the vctrl switch, and R1 feeds the vc1 switch
        steps.append((vctrl - vmid, vc1 - vmid, vmid, -source - through_r, through_r))
    (a0, b0, m0, ia0, ib0), (a1, b1, m1, ia1, ib1) = steps
    if ia1 == ia0 or ib1 == ib0 or ia1 + ib1 == ia0 + ib0:
        raise MeasureError("hold switch currents do not change with vctrl")
    switch = (a1 - a0) / (ia1 - ia0)
    switch1 = (b1 - b0) / (ib1 - ib0)
    buffer = (m1 - m0) / (ia1 + ib1 - ia0 - ib0)
    for name, value in (("vctrl switch", switch), ("vc1 switch", switch1), ("vmid buffer", buffer)):
        if not 0 < value < 1e6:
            raise MeasureError(f"{name} resistance {value:.4g} Ohm is not that of a closed switch or a buffer")
    total = switch * switch1 + switch1 * buffer + buffer * switch
    return {"hold_r_vctrl": total / switch1, "hold_r_vc1": total / switch, "hold_r_across": total / buffer}


# BIAS START

def bias_start(work, header, netlist, vdd, filter_c1):
    lines = [f"bias start", f'.include "{header}"', f'.include "{netlist}"', ".options method=trap",
             "Vsupply vdd 0 pwl(0 0 10n {vdd})",
             "Xbias vdd 0 ibias_pump ibias_ring vmid bias",
             "Vsense_pump ibias_pump pump_diode 0",
             "Vsense_ring ibias_ring ring_diode 0",
             "Npump_diode pump_diode pump_diode 0 0 nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7",
             "Nring_diode ring_diode ring_diode 0 0 nmos_rvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7",
             "Rhold vmid hold_node 1k",
             f"Chold hold_node 0 {filter_c1:.6e}",
             ".control", "set wr_vecnames", "set wr_singlescale",
             f"tran 20p {BIAS_STOP:.4e} 0 100p",
             "wrdata bias.txt i(Vsense_pump) i(Vsense_ring) v(vmid)",
             "echo bias_run_end", ".endc", ".end"]
    simulate(work, "bias", lines)
    data = wrdata(work, "bias")
    time = data["time"]
    if time[-1] < BIAS_STOP * (1 - 1e-6):
        raise BenchError("bias run stopped early")
    outside = np.zeros(time.size, dtype=bool)
    for name in ("i(vsense_pump)", "i(vsense_ring)"):
        key = next((key for key in data if key.lower() == name), None)
        if key is None:
            raise BenchError(f"no {name} in bias.txt")
        final = data[key][-1]
        if final < 1e-6:
            raise BenchError(f"{name} ends at {final:.3g} A, the bias did not start")
        outside |= np.abs(data[key] / final - 1) > 0.05
    last = np.flatnonzero(outside)
    start = time[last[-1] + 1] if last.size else 0.0
    if start > BIAS_STOP / 2:
        raise BenchError(f"bias currents settle only at {start * 1e9:.1f} ns")
    return {"bias_start": float(start)}


# DIVIDER DELAYS

def divider_delays(work, header, netlist, vdd):
    half = 1 / DIVIDER_CLOCK / 2
    width = half - EDGE
    lines = head("divider delays", header, netlist)
    lines += [".options rshunt=1e9",
              "Vdd vdd 0 {vdd}",
              # the divider's own supply is ramped, since its dynamic nodes have no operating point
              "Vdiv vdiv 0 pwl(0 0 100p {vdd})",
              f"Vclkp clkp_s 0 pulse(0 {{vdd}} 0.3n {EDGE:.3e} {EDGE:.3e} {width:.4e} {2 * half:.4e})",
              f"Vclkn clkn_s 0 pulse({{vdd}} 0 0.3n {EDGE:.3e} {EDGE:.3e} {width:.4e} {2 * half:.4e})",
              "Rclkp clkp_s clkp_r 200", "Rclkn clkn_s clkn_r 200",
              "Xclkp vdd 0 clkp_r clkp driver", "Xclkn vdd 0 clkn_r clkn driver"]
    for bit in range(4):
        lines += level(f"p{bit}", (DIVIDER_PROGRAM >> bit) & 1)
    lines += level("s", DIVIDER_SWALLOW)
    lines += ["Xprescaler vdiv 0 clkp clkn mc pclk prescaler",
              "Xcounters vdiv 0 pclk p0 p1 p2 p3 s mc fb counters",
              "Cfb fb 0 1f",
              "Cwpclk pclk 0 {0.15f*wire_scale}", "Cwmc mc 0 {0.15f*wire_scale}",
              ".control", "set wr_vecnames", "set wr_singlescale",
              f"tran 1p {DIVIDER_STOP:.4e} 0 {DIVIDER_STEP:.1e}",
              "wrdata divider.txt v(clkp) v(pclk) v(fb)",
              "echo divider_run_end", ".endc", ".end"]
    simulate(work, "divider", lines)
    data = wrdata(work, "divider")
    clk = rising(data["time"], data["v(clkp)"], vdd)
    pclk = rising(data["time"], data["v(pclk)"], vdd)
    fb = rising(data["time"], data["v(fb)"], vdd)
    fb = fb[fb > DIVIDER_SKIP]
    if fb.size < 3:
        raise BenchError(f"only {fb.size} feedback edges after {DIVIDER_SKIP * 1e9:.0f} ns in the divider run")
    divide = 2 * DIVIDER_PROGRAM + DIVIDER_SWALLOW
    counts = [int(np.count_nonzero((clk >= a) & (clk < b))) for a, b in zip(fb[:-1], fb[1:])]
    if any(count != divide for count in counts):
        raise BenchError(f"divider counts {counts} clock periods a feedback period, not {divide}")

    def lag(later, earlier):
        index = np.searchsorted(earlier, later) - 1
        keep = index >= 0
        return float(np.median(later[keep] - earlier[index[keep]]))

    pclk = pclk[pclk > DIVIDER_SKIP]
    return {"prescaler_delay": lag(pclk, clk), "counters_delay": lag(fb, pclk)}


# DETECTOR AND PUMP: NET CHARGE AND GUARD

def pwl(edges, stop, vdd):
    points = [(0.0, 0.0)]
    for edge in edges:
        for moment, value in ((edge, 0.0), (edge + EDGE, vdd), (edge + T_REF / 2, vdd),
                              (edge + T_REF / 2 + EDGE, 0.0)):
            if points[-1][0] < moment < stop:
                points.append((moment, value))
    points.append((stop, points[-1][1]))
    return " ".join(f"{moment:.6e} {value:.4g}" for moment, value in points)


def pump_deck(name, header, netlist, vdd, phases, step, guard, aids=PUMP_AIDS[0], setup=0.0, enable=None,
              vctrl=0.325, start=None):
    """Deck with one reference cycle a phase point after SETUP_CYCLES cycles at phase setup; with guard,
    lock then rises and GUARD_CYCLES locked cycles end in a reference edge that never comes.
    A phase of None is a cycle with neither edge, and enable (s) is when pump_en rises, or None for always.
    The filter starts at vctrl (V), and start holds the pump's own nodes at time zero (see rest_state)."""
    phases = [setup] * SETUP_CYCLES + list(phases)
    tail = [0.0] * (GUARD_CYCLES + 1) if guard else []
    ref_edges = [FIRST_EDGE + k * T_REF for k in range(len(phases) + len(tail))]
    fb_edges = [edge + phase * 1e-12 for edge, phase in zip(ref_edges, phases + tail) if phase is not None]
    missing = ref_edges[-1] if guard else None
    if guard:
        ref_edges = ref_edges[:-1]
        stop = missing + T_REF / 2
        lock_on = ref_edges[len(phases)] - T_REF / 2
    else:
        stop = ref_edges[-1] + T_REF
        lock_on = 2 * stop

    lines = head(f"detector and pump {name}", header, netlist)
    driven = [edge for edge, phase in zip(ref_edges, phases + tail) if phase is not None]
    lines += [f".options itl1=500 {aids}",
              "Vdd vdd 0 {vdd}",
              f"Vref ref_s 0 pwl({pwl(driven, stop, vdd)})",
              f"Vfb fb_s 0 pwl({pwl(fb_edges, stop, vdd)})",
              f"Vpclk pclk_s 0 pulse(0 {{vdd}} {FIRST_EDGE - T_PCLK:.6e} {EDGE:.3e} {EDGE:.3e} "
              f"{T_PCLK / 2 - EDGE:.6e} {T_PCLK:.6e})",
              "Rref ref_s ref_r 200", "Rfb fb_s fb_r 200", "Rpclk pclk_s pclk_r 200",
              "Xref vdd 0 ref_r ref driver", "Xfb vdd 0 fb_r fb driver", "Xpclk vdd 0 pclk_r pclk driver",
              # lock rises after the sweep, arming the in-lock guard for the missing edge
              f"Vlock lock_s 0 pwl(0 0 {lock_on:.6e} 0 {lock_on + EDGE:.6e} {{vdd}})",
              "Rlock lock_s lock 1k"]
    if enable is None:
        lines += level("pump_en", 1)
    else:
        lines += [f"Vpump_en pump_en_s 0 pwl(0 0 {enable:.6e} 0 {enable + EDGE:.6e} {{vdd}})",
                  "Rpump_en pump_en_s pump_en 1k"]
    lines += level("hold", 0)
    lines += ["Xpfd vdd 0 ref fb up upb dn dnb pfd",
              "Xpump vdd 0 up upb dn dnb pump_en hold lock pclk ref ibias_pump vmid pump_out vc1 pump",
              "Vout pump_out vctrl 0",
              "Xfilter vctrl vc1 0 filter",
              "Xbias vdd 0 ibias_pump ibias_ring vmid bias"]
    lines += RING_BIAS_LOAD
    lines += [f"Cw{net} {net} 0 {{0.15f*wire_scale}}" for net in ("up", "upb", "dn", "dnb", "vctrl", "vc1")]
    lines.append(f".ic v(vctrl)={vctrl:.6f} v(vc1)={vctrl:.6f}")
    lines += [f".ic v({node})={value:.6e}" for node, value in sorted((start or {}).items())]
    lines += [".control", "set wr_vecnames", "set wr_singlescale",
              f"tran 1p {stop:.6e} 0 {step:.3e}",
              f"wrdata {name}.txt v(dn) v(pclk) i(vout)",
              f"echo {name}_run_end", ".endc", ".end"]
    return lines, ref_edges, phases, missing


# PUMP AT REST
# The stack nodes of a branch with its switch open (ps, sp1 and pe, and ns, sn1 and ne) are held by
# leakage alone, and the node shunt that an operating point needs pulls them toward ground: ps
# solves to 0.05 V with 1 GOhm at tt against 0.34 V with none, and to under 2 mV at ff even with
# 10 GOhm. Decks that time a first pulse from rest therefore start the pump where it settles by
# itself, at the end of a transient without a shunt from the shunted point (about 0.1 ms at tt),
# which must have settled within REST_SETTLED. Newton without a shunt finds that point at tt and
# ss from the shunted one, but fails at -40 C, so the transient is the only route.
REST_TIME = 4e-3
REST_SETTLED = 1e-3  # V, largest move of a stack node over the last tenth of the rest run
# The rest run only has to arrive, so it takes a looser reltol than the corner's 1e-4. At ff
# (loop-a2-ff) 3e-4 took 95 s against 275 s, with every stack node within 0.12 mV of the end
# at 1e-4 and moving by 0.46 mV over the last tenth; 1e-3 took 9 s but moved by 0.79 mV.
REST_RELTOL = 3e-4
# Only the branch stacks are judged. At ff the guard latch's inner node slx, between two off PMOS,
# still crept by 1.1 mV over the last 0.4 ms of 4 ms, and it carries no charge to vctrl.
STACK_NODES = ("xpump.ps", "xpump.sp1", "xpump.pe", "xpump.ns", "xpump.sn1", "xpump.ne")


def rest_deck(name, header, netlist, vdd, vctrl, enabled, lock):
    lines = head(f"detector and pump at rest {name}", header, netlist)
    lines += ["Vdd vdd 0 {vdd}",
              "Rref 0 ref_r 200", "Rfb 0 fb_r 200", "Rpclk 0 pclk_r 200",
              "Xref vdd 0 ref_r ref driver", "Xfb vdd 0 fb_r fb driver", "Xpclk vdd 0 pclk_r pclk driver"]
    lines += level("lock", lock) + level("pump_en", enabled) + level("hold", 0)
    lines += ["Xpfd vdd 0 ref fb up upb dn dnb pfd",
              "Xpump vdd 0 up upb dn dnb pump_en hold lock pclk ref ibias_pump vmid vctrl vc1 pump",
              "Xfilter vctrl vc1 0 filter",
              "Xbias vdd 0 ibias_pump ibias_ring vmid bias",
              f"Vc vctrl 0 {vctrl:.6f}"]
    lines += RING_BIAS_LOAD
    lines += [f"Cw{net} {net} 0 {{0.15f*wire_scale}}" for net in ("up", "upb", "dn", "dnb", "vctrl", "vc1")]
    return lines


def rest_state(work, header, netlist, vdd, vctrl, enabled, lock):
    """Voltages (V) of the pump's own nodes (xpump.*) where the detector, pump, filter and bias come
    to rest with no edges at vctrl (V), pump_en and lock as given, and no node shunt."""
    # At ff the rest takes a 4 ms transient of about 5 minutes, which the loop bench's start and its
    # characterisation of the pump would both run for the same deck, so one process solves it once.
    key = (str(Path(header).resolve()), str(Path(netlist).resolve()), float(vdd), round(float(vctrl), 9),
           bool(enabled), bool(lock))
    with REST_LOCK:
        guard = REST_GUARDS.setdefault(key, threading.Lock())
    with guard:
        if key not in RESTS:
            RESTS[key] = solve_rest(work, header, netlist, vdd, vctrl, enabled, lock)
        return dict(RESTS[key])


RESTS = {}
REST_GUARDS = {}
REST_LOCK = threading.Lock()


def solve_rest(work, header, netlist, vdd, vctrl, enabled, lock):
    name = f"pump_rest_{'on' if enabled else 'off'}{'_lock' if lock else ''}"
    lines = rest_deck(name, header, netlist, vdd, vctrl, enabled, lock)

    # The shunted point is the jitter estimate's with 1 GOhm. 10 GOhm missed it from Newton's own
    # start at tt and at ss and -40 C, and from the 1 GOhm point with the pump disabled at tt.
    # The transient starts from every node of it.
    try:
        with SLOTS.hold():
            started = time.time()
            values = jitter.near_start(Path(work), f"{name}_op", lines, vdd)
            TIMES[f"{name}_op"] = time.time() - started
    except JitterError as error:
        raise BenchError(f"{name}_op: {error}") from None
    pump = sorted(node for node in values if node.startswith("xpump."))
    if not pump:
        raise BenchError(f"no pump node voltages in {name}_op_near.raw")
    saved = " ".join(f"v({node})" for node in pump)

    free = lines + [f".ic v({node})={value:.6e}" for node, value in sorted(values.items())
                    if node not in ("vdd", "vctrl")]
    free += [f".options reltol={REST_RELTOL}"]
    free += [".control", "set wr_vecnames", "set wr_singlescale",
             f"tran {REST_TIME / 1000:.3e} {REST_TIME:.3e} 0 {REST_TIME / 200:.3e}",
             f"wrdata {name}.txt {saved}", f"echo {name}_run_end", ".endc", ".end"]
    simulate(work, name, free)
    data = wrdata(work, name)
    missing = [node for node in STACK_NODES if f"v({node})" not in data]
    if missing:
        raise BenchError(f"{name} does not hold the stack nodes {', '.join(missing)}")
    settled_nodes({key: data[key] for key in ["time"] + [f"v({node})" for node in STACK_NODES]},
                  REST_TIME, REST_SETTLED)
    return {re.fullmatch(r"v\((.+)\)", key).group(1): float(values[-1]) for key, values in data.items()
            if key != "time"}


def settled_nodes(data, stop, tolerance):
    """Last value (V) of every node vector of a rest run, keyed by node name, once none of them moves
    by more than tolerance (V) over the last tenth of the run that ends at stop (s)."""
    time = np.asarray(data["time"], dtype=float)
    if time.size < 2 or time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"rest run ends at {time[-1] if time.size else 0:.4g} s, before {stop:.4g} s")
    late = time >= 0.9 * stop
    result = {}
    for key, values in data.items():
        if key == "time":
            continue
        match = re.fullmatch(r"v\((.+)\)", key.lower())
        if not match:
            raise MeasureError(f"rest run vector {key} is not a node voltage")
        values = np.asarray(values, dtype=float)
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"rest run node {match.group(1)} is not finite")
        moved = float(np.ptp(values[late]))
        if moved > tolerance:
            raise MeasureError(f"node {match.group(1)} still moves by {moved * 1e3:.2f} mV at the end of the rest run")
        result[match.group(1)] = float(values[-1])
    if not result:
        raise MeasureError("rest run holds no node voltage")
    return result


def pump_table(work, header, netlist, vdd, vctrl, name, points, step, with_guard):
    """(phase error, net charge) of every point of one table deck, and the guard run's vectors."""
    phases = PRIME + [point for point in points for _ in range(TRAIN)]

    def deck(aids):
        return pump_deck(name, header, netlist, vdd, phases, step, with_guard, aids, vctrl=vctrl)[0]

    simulate_with_aids(work, name, deck, PUMP_AIDS)
    _, ref_edges, all_phases, missing = pump_deck(name, header, netlist, vdd, phases, step, with_guard, vctrl=vctrl)
    data = wrdata(work, name)
    time, current = data["time"], data["i(vout)"]
    first = SETUP_CYCLES + len(PRIME)
    rows = [(all_phases[index] * 1e-12, measure.charge(time, current, ref_edges[index] - T_REF / 4,
                                                        ref_edges[index] + 3 * T_REF / 4))
            for index in range(first + TRAIN - 1, SETUP_CYCLES + len(phases), TRAIN)]
    guard = (time, data["v(dn)"], data["v(pclk)"], current, missing) if with_guard else None
    return rows, guard


def pump_trains(work, header, netlist, vdd, vctrl, enabled):
    """Net charge of every cycle of each branch's train: from the enabled pump at rest, three pulses,
    a gap and one more (idle); or from the disabled pump at rest, enabled ENABLE_LEAD before one pulse."""
    start = rest_state(work, header, netlist, vdd, vctrl, enabled=enabled, lock=False)

    def train(branch, sign):
        pulse = sign * IDLE_ERROR
        if enabled:
            return pump_train(work, header, netlist, vdd, f"pump_idle_{branch}",
                              [pulse] * IDLE_PULSES + [None] * IDLE_GAP + [pulse], None,
                              vctrl, start)
        return pump_train(work, header, netlist, vdd, f"pump_enable_{branch}", [pulse],
                          FIRST_EDGE + SETUP_CYCLES * T_REF - ENABLE_LEAD, vctrl, start)

    up, down = run_jobs([lambda: train("up", 1), lambda: train("down", -1)])
    return {"up": up, "down": down}


def pump_charge(work, header, netlist, vdd, vctrl):
    # Near zero the detector's threshold decides whether a pulse gets through, which wants a fine
    # step. The wide points and the guard run apart with a coarser one.
    # Every point is repeated and measured on its last cycle, so that the table holds the charge
    # of a pump in a steady train. What the first pulse after idle lacks is measured apart.
    (near, _), (wide, guard), idle_trains, enable_trains = run_jobs([
        lambda: pump_table(work, header, netlist, vdd, vctrl, "pump_near", NEAR_ZERO, PUMP_NEAR_STEP, False),
        lambda: pump_table(work, header, netlist, vdd, vctrl, "pump_wide", WIDE, PUMP_WIDE_STEP, True),
        lambda: pump_trains(work, header, netlist, vdd, vctrl, enabled=True),
        lambda: pump_trains(work, header, netlist, vdd, vctrl, enabled=False)])
    rows = near + wide

    phase = np.array([row[0] for row in rows])
    charge = np.array([row[1] for row in rows])
    order = np.argsort(phase)
    phase, charge = phase[order], charge[order]
    if np.any(np.diff(phase) == 0):
        raise BenchError("a phase point is repeated")
    for error, value in zip(phase, charge):
        log(f"pump: {error * 1e12:7.1f} ps  net charge {value * 1e15:8.4f} fC")

    up_current, _ = branch_fit(phase, charge, 1)
    down_current, _ = branch_fit(phase, charge, -1)
    delay = guard_delay(*guard, up_current, vdd)

    result = {"pump_up_current": up_current, "pump_down_current": down_current, "pump_points": len(phase),
              "guard_delay": delay}
    result["pump_tail_start"] = 3 * T_REF / 4  # end of the window that counts a pulse's charge
    result["pump_vctrl"] = vctrl
    for branch, sign in (("up", 1), ("down", -1)):
        # The cycles before the first pulse give the baseline of an idle pump, which is leakage
        # (0.44 fC a cycle at ss) and is taken off the tail.
        train = idle_trains[branch]
        baseline = float(np.mean(train[:SETUP_CYCLES]))
        train = train[SETUP_CYCLES:]
        idle = [sign * train[k] for k in list(range(IDLE_PULSES)) + [IDLE_PULSES + IDLE_GAP]]
        # The tail is taken over the gap after the third pulse. Two cycles were too few: at ss
        # the first two cycles after an up pulse hold almost the same charge before it falls away,
        # and an exponential through them gave four times the tail.
        after = [value - baseline for value in train[IDLE_PULSES:IDLE_PULSES + IDLE_GAP]]
        tail, tail_time = pump_tail(after, T_REF, TAIL_FLOOR * idle[IDLE_PULSES - 1])
        result[f"pump_tail_{branch}"] = tail
        result[f"pump_tail_counted_{branch}"] = after[0] if tail else 0.0
        result[f"pump_tail_time_{branch}"] = tail_time
        enabled = enable_trains[branch][SETUP_CYCLES:]
        log(f"pump {branch} from idle: " + " ".join(f"{value * 1e15:.3f}" for value in idle) + " fC, just enabled: "
            f"{sign * enabled[0] * 1e15:.3f} fC")
        deficit, recovery = idle_deficit(idle, (IDLE_GAP + 1) * T_REF)
        result[f"pump_deficit_{branch}"] = deficit
        result[f"pump_recovery_{branch}"] = recovery
        result[f"pump_deficit_off_{branch}"] = enable_deficit(idle[IDLE_PULSES - 1] - sign * enabled[0],
                                                              deficit, recovery, ENABLE_LEAD)
    for index, (error, value) in enumerate(zip(phase, charge)):
        result[f"pump_phase_{index}"] = float(error)
        result[f"pump_charge_{index}"] = float(value)
    return result


def pump_train(work, header, netlist, vdd, name, phases, enable, vctrl, start):
    """Net charge (C) of every cycle, the setup cycles with no edges first, then those of phases."""
    def deck(aids):
        return pump_deck(name, header, netlist, vdd, phases, PUMP_WIDE_STEP, False, aids, setup=None,
                         enable=enable, vctrl=vctrl, start=start)[0]

    simulate_with_aids(work, name, deck, PUMP_AIDS)
    _, ref_edges, _, _ = pump_deck(name, header, netlist, vdd, phases, PUMP_WIDE_STEP, False, setup=None,
                                   enable=enable, vctrl=vctrl, start=start)
    data = wrdata(work, name)
    return [measure.charge(data["time"], data["i(vout)"], edge - T_REF / 4, edge + 3 * T_REF / 4)
            for edge in ref_edges]


def pump_tail(after, period, floor):
    """Charge (C) a pulse delivers after its own cycle, and its time constant (s), from the net
    charge of each cycle after it with no edges (C, leakage taken off).

    The tail runs until the first cycle of the other sign. It is the exponential that gives those
    cycles the same charge and the same mean delay, with what it leaves beyond the last of them
    added. A tail whose first cycle stays within floor (C), or that ends within its first cycle,
    which the table already counts, is left out, with the period standing in for its time constant.
    """
    charges = measure._vector("after", after)
    if charges.size < 2:
        raise MeasureError("a tail needs at least two cycles after the pulse")
    if abs(charges[0]) <= abs(measure._number("floor", floor)):
        return 0.0, float(period)
    turns = np.flatnonzero(charges * np.sign(charges[0]) <= 0)
    end = int(turns[0]) if turns.size else charges.size
    if abs(np.sum(charges[end:])) > abs(np.sum(charges[:end])):
        raise MeasureError(f"tail of {np.sum(charges[:end]):.3g} C turns to {np.sum(charges):.3g} C "
                           f"over {charges.size} cycles")
    if end == 1:
        return 0.0, float(period)
    charges = charges[:end]
    total = float(np.sum(charges))
    cycles = np.arange(charges.size)
    delay = float(np.dot(cycles, charges) / total)

    def mean_delay(ratio):
        weights = ratio ** cycles
        return float(np.dot(cycles, weights) / np.sum(weights))

    if not 0 < delay < mean_delay(1.0 - 1e-9):
        raise MeasureError(f"tail with a mean delay of {delay:.3g} of {charges.size} cycles does not decay")
    low, high = 0.0, 1.0 - 1e-9
    for _ in range(100):
        ratio = (low + high) / 2
        if mean_delay(ratio) < delay:
            low = ratio
        else:
            high = ratio
    ratio = (low + high) / 2
    return total / (1 - ratio ** charges.size), float(-period / math.log(ratio))


def enable_deficit(lacking, deficit, recovery, lead):
    """Deficit (C) of a disabled branch, from what its first pulse lacks (C) lead (s) after pump_en rises.
    While enabled and idle the deficit moves toward deficit (C) with the time constant recovery (s)."""
    lacking = measure._number("lacking", lacking)
    return float(deficit + (lacking - deficit) * math.exp(lead / recovery))


def idle_deficit(charges, gap):
    """Deficit (C) of a branch's first pulse after idle and its recovery time constant (s).

    charges holds the magnitudes of the net charge of a train of equal pulses that starts from
    idle, the last one after gap (s) without edges. The last pulse of the train stands for the
    steady charge, and the deficit that the gap brings back is taken as D (1 - exp(-gap / tau)).
    A negative deficit is a surplus, which the down branch shows.
    """
    charges = [measure._number("charge", value) for value in charges]
    if len(charges) < 3:
        raise MeasureError("the idle train needs at least two pulses and the one after the gap")
    *train, after = charges
    steady = train[-1]
    if steady <= 0:
        raise MeasureError(f"the idle train ends with a charge of {steady:.3g} C, not one of its own sign")
    if train[0] < 0.05 * steady:
        raise MeasureError("the first pulse after idle gives almost nothing, so its deficit is not resolved")
    deficit = steady - train[0]
    # Below 2% the deficit is left out, and the gap stands in for a time constant that no longer matters.
    if abs(deficit) <= 0.02 * steady:
        return 0.0, float(gap)
    # A gap that brings back all or none of the deficit gives only a bound on the time constant,
    # so the share is clipped to 2 to 98%, which is gap/3.9 at the fast end and 50 gaps at the slow end.
    returned = min(max((steady - after) / deficit, 0.02), 0.98)
    return float(deficit), float(-gap / math.log(1 - returned))


def branch_fit(phase, charge, sign):
    """Branch current (A) and fixed charge (C) from a straight-line fit of the net charge of one sign of error."""
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    chosen = (sign * phase * 1e12 >= BRANCH_FIT[0]) & (sign * phase * 1e12 <= BRANCH_FIT[1])
    if np.count_nonzero(chosen) < 3:
        raise MeasureError(f"fewer than 3 phase points of sign {sign} between {BRANCH_FIT} ps")
    slope, intercept = np.polyfit(phase[chosen], charge[chosen], 1)
    if slope <= 0:
        raise MeasureError(f"net charge falls with phase error on the {'up' if sign > 0 else 'down'} side")
    return float(slope), float(intercept)


def guard_delay(time, dn, pclk, current, missing, up_current, vdd):
    """Time from the falling pclk edge that samples a down pulse with no reference edge to the pump cut."""
    on = rising(time, dn, vdd)
    on = on[on > missing - T_REF / 4]
    if on.size == 0:
        raise MeasureError("dn never turns on after the missing reference edge")
    sink = -np.asarray(current)
    full = np.flatnonzero((time > on[0]) & (sink > 0.5 * up_current))
    if full.size == 0:
        raise MeasureError("the pump never sinks half its current after dn turns on")
    cut = np.flatnonzero((time > time[full[0]]) & (sink < 0.1 * up_current))
    if cut.size == 0:
        raise MeasureError("the pump current is never cut after the missing reference edge")
    samples = falling(time, pclk, vdd)
    samples = samples[(samples > on[0]) & (samples < time[cut[0]])]
    if samples.size == 0:
        raise MeasureError("no falling pclk edge between dn turning on and the cut")
    return float(time[cut[0]] - samples[-1])


def dead_zone(phase, charge, up_current, down_current):
    """Width (s) around the lock point where the net charge has the wrong sign or stays under half
    the branch current times the error."""
    phase = np.asarray(phase, dtype=float) * 1e12
    charge = np.asarray(charge, dtype=float)
    order = np.argsort(phase)
    phase, charge = phase[order], charge[order]
    crossing = [low + (high - low) * (-a) / (b - a)
                for low, high, a, b in zip(phase, phase[1:], charge, charge[1:]) if a < 0 <= b]
    if not crossing:
        raise MeasureError("net charge does not cross from down to up")
    centre = min(crossing, key=abs)
    if phase[0] > centre - DEAD_ZONE_SPAN or phase[-1] < centre + DEAD_ZONE_SPAN:
        raise MeasureError("phase points do not cover the dead-zone span")
    grid = np.arange(centre - DEAD_ZONE_SPAN, centre + DEAD_ZONE_SPAN + DEAD_ZONE_GRID / 2, DEAD_ZONE_GRID)
    offset = grid - centre
    gain = np.where(offset > 0, up_current, down_current) * 1e-12
    follows = np.interp(grid, phase, charge) * np.sign(offset) >= 0.5 * gain * np.abs(offset)
    return float(np.count_nonzero(~follows & (offset != 0)) * DEAD_ZONE_GRID) * 1e-12


# RING

def ring_frequency(time, clkp, vdd):
    """Mean frequency of the first RING_PERIODS periods of clkp after the warm-up, or None when
    the run holds fewer."""
    edges = rising(time, clkp, vdd)
    edges = edges[edges >= RING_WARM_UP][:RING_PERIODS + 1]
    if edges.size < RING_PERIODS + 1:
        return None
    return measure.mean_frequency(edges)


def ring_start(work, name, header, netlist, vdd, structure, band, vctrl):
    """Every node (V) of the ring and bias with the first stage latched, at vctrl (V) in band."""
    try:
        with SLOTS.hold():
            started = time.time()
            start = jitter.ring_operating_point(Path(work), name, header, netlist, vdd, structure, band, vctrl,
                                                shunt=RING_SHUNT)
            TIMES[name] = time.time() - started
    except JitterError as error:
        raise BenchError(f"ring start in band {band} at {vctrl} V: {error}") from None
    return start


def ring_point(work, header, netlist, vdd, structure, band, index, stop):
    name = f"ring{band}_{index}"
    vctrl = RING_POINTS[index]
    start = ring_start(work, f"{name}_op", header, netlist, vdd, structure, band, vctrl)

    def run(stop):
        try:
            with SLOTS.hold():
                started = time.time()
                data = jitter.ring_transient(Path(work), name, header, netlist, vdd, structure, band, vctrl, start,
                                             stop, None, shunt=RING_SHUNT, step=RING_STEP)
                TIMES[name] = TIMES.get(name, 0.0) + time.time() - started
        except JitterError as error:
            raise BenchError(f"ring band {band} at {vctrl} V: {error}") from None
        return ring_frequency(data["time"], data["v(clkp)"], vdd)

    frequency = run(stop)
    if frequency is None:
        # slower than the chain expected: the same start again over twice the span
        log(f"{name}: fewer than {RING_PERIODS} periods after the warm-up in {stop * 1e9:.2f} ns, run again")
        frequency = run(RING_WARM_UP + 2 * (stop - RING_WARM_UP))
    if frequency is None:
        raise BenchError(f"ring band {band} does not oscillate at {vctrl} V")
    return frequency


def ring_band(work, header, netlist, vdd, structure, band, stop):
    frequencies = run_jobs([lambda index=index: ring_point(work, header, netlist, vdd, structure, band, index, stop)
                            for index in range(len(RING_POINTS))])
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError(f"ring band {band} frequency does not rise with vctrl: {frequencies}")
    return frequencies


def ring_chain(work, header, netlist, vdd, structure, bands):
    # The bands slow down with the code, so each is timed from the slowest point of the band
    # RING_CHAINS codes before it. Its frequencies are read from the same edges whatever the stop.
    result = {}
    stop = RING_WARM_UP + RING_FIRST_SPAN / RING_MARGIN ** bands[0]
    for band in bands:
        result[band] = ring_band(work, header, netlist, vdd, structure, band, stop)
        stop = RING_WARM_UP + (RING_PERIODS + 0.5) / (RING_MARGIN ** RING_CHAINS * result[band][0])
    return result


def ring_table(work, header, netlist, vdd):
    try:
        structure = jitter.ring_structure(netlist)
    except JitterError as error:
        raise BenchError(f"ring table: {error}") from None
    result = {"ring_points": len(RING_POINTS)}
    for index, point in enumerate(RING_POINTS):
        result[f"ring_vctrl_{index}"] = point
    chains = run_jobs([lambda first=first: ring_chain(work, header, netlist, vdd, structure,
                                                      list(range(first, 16, RING_CHAINS)))
                       for first in range(RING_CHAINS)])
    bands = {band: frequencies for chain in chains for band, frequencies in chain.items()}
    for band in range(16):
        log(f"ring band {band:2d}: " + " ".join(f"{value / 1e9:.4f}" for value in bands[band]) + " GHz")
        for index, value in enumerate(bands[band]):
            result[f"ring_f_{band}_{index}"] = value
    return result


# PARAMETER FILE

def write_params(path, params, corner):
    lines = [f"# generated by benches/model.py (characterise) from the transistor blocks at corner {corner}; "
             "do not edit"]
    for name, value in params.items():
        if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
            lines.append(f"{name} {int(value)}")
        else:
            value = float(value)
            if not math.isfinite(value):
                raise BenchError(f"parameter {name} is not finite")
            lines.append(f"{name} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Parameters of a model file as a dict; a garbled, repeated or missing entry raises."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value', got {line!r}")
        name, value = words
        if name in params:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        try:
            params[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(params[name]):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
    required = ["filter_r", "filter_c1", "filter_c2", "hold_r_vctrl", "hold_r_vc1", "hold_r_across", "bias_vmid", "bias_start",
                "pump_up_current", "pump_down_current", "pump_points", "guard_delay", "pump_deficit_up",
                "pump_deficit_down", "pump_deficit_off_up", "pump_deficit_off_down", "pump_recovery_up",
                "pump_recovery_down", "pump_tail_up", "pump_tail_down", "pump_tail_counted_up", "pump_tail_counted_down", "pump_tail_time_up", "pump_tail_time_down",
                "pump_tail_start", "prescaler_delay",
                "counters_delay", "ring_points"]
    missing = [name for name in required if name not in params]
    if not missing:
        missing += [f"ring_vctrl_{k}" for k in range(int(params["ring_points"])) if f"ring_vctrl_{k}" not in params]
        missing += [f"ring_f_{b}_{k}" for b in range(16) for k in range(int(params["ring_points"]))
                    if f"ring_f_{b}_{k}" not in params]
        missing += [f"pump_{kind}_{k}" for kind in ("phase", "charge") for k in range(int(params["pump_points"]))
                    if f"pump_{kind}_{k}" not in params]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")
    return params


def characterise_blocks(work, header, netlist, vdd):
    """Filter, DC points, bias start, divider delays and the ring table: every parameter but the pump's
    charge, in work through the given header and netlist."""
    work = Path(work).resolve()
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(work)
    vdd = float(vdd)

    params = filter_values(work, header, netlist)
    for part in run_jobs([lambda: pump_dc(work, header, netlist, vdd, params["filter_r"]),
                          lambda: bias_start(work, header, netlist, vdd, params["filter_c1"]),
                          lambda: divider_delays(work, header, netlist, vdd),
                          lambda: ring_table(work, header, netlist, vdd)]):
        params.update(part)
    return params


def characterise_pump(work, header, netlist, vdd, vctrl):
    """The detector and pump's charge table, deficits, tails and guard at vctrl (V)."""
    return pump_charge(Path(work).resolve(), Path(header).resolve(), Path(netlist).resolve(), float(vdd), vctrl)


def save_params(work, params, corner):
    path = Path(work) / "model_params.txt"
    write_params(path, params, corner)
    read_params(path)
    return path


def characterise(work, header, netlist, vdd, corner):
    """Run the block simulations at this corner through the given header and netlist,
    and write the model's parameter file model_params.txt in work; returns its path.

    work is a run folder, header and netlist are the corner's $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST, vdd the supply (V) and corner its name (for the file's first line).
    Raises BenchError or MeasureError when a run fails or a result cannot be used.
    """
    params = characterise_blocks(work, header, netlist, vdd)
    # the pump is measured where the loop holds 4.0 GHz, since its charge moves with vctrl
    params.update(characterise_pump(work, header, netlist, vdd, step_band(params)[1]))
    return save_params(Path(work).resolve(), params, corner)


# MODEL RUNS

def compile_model(work, top, with_logic):
    sources = [MODEL / name for name in MODEL_SOURCES] + [MODEL / f"{top}.sv"]
    if with_logic:
        logic = sorted(LOGIC.glob("*.sv"))
        if not (LOGIC / "pll_logic.sv").is_file():
            raise BenchError(f"the control logic {LOGIC / 'pll_logic.sv'} is missing")
        sources = sources[:-1] + logic + sources[-1:]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing model source {source}")
    image = Path(work) / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return image


def run_model(work, image, name, params, arguments):
    logfile = Path(work) / f"{name}.events"
    if logfile.exists():
        logfile.unlink()
    command = ["vvp", "-n", str(image), f"+params={Path(params).resolve()}", f"+log={logfile}"] + arguments
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(work) / f"{name}.vvp.log").write_text(" ".join(command) + "\n" + output)
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output or "$finish called" not in output:
        raise BenchError(f"model run {name} failed, see {name}.vvp.log:\n{output[-2000:]}")
    return read_events(logfile)


def read_events(path):
    """Events written by the model testbenches: edge times (s) by kind, and level changes as (time, value)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    edges = {}
    levels = {}
    end = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if len(words) == 2:
                moment = float(words[1]) * 1e-12
                if words[0] == "end":
                    end = moment
                else:
                    edges.setdefault(words[0], []).append(moment)
            elif len(words) == 3:
                levels.setdefault(words[0], []).append((float(words[1]) * 1e-12, int(words[2])))
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable event {line!r}") from None
    if end is None:
        raise MeasureError(f"{path} has no end marker, so the run did not finish")
    return {"edges": {kind: np.array(times) for kind, times in edges.items()}, "levels": levels, "end": end}


def last_level(events, kind, before=None):
    changes = [change for change in events["levels"].get(kind, []) if before is None or change[0] <= before]
    if not changes:
        raise MeasureError(f"no '{kind}' level in the model run")
    return changes[-1]


def paired_errors(reference, feedback):
    """Phase error of every reference edge that has its feedback edge within half a period."""
    reference = reference[(reference > feedback[0] - T_REF / 2) & (reference < feedback[-1] - T_REF / 2)]
    return reference, measure.phase_errors(reference, feedback)


def last_entry(times, errors, tolerance, cycles):
    """Time of the first error after the last one outside tolerance in magnitude, which at least
    cycles errors must follow; the first time when no error is outside."""
    times = measure._increasing("times", times, minimum=1)
    errors = measure._vector("errors", errors)
    if errors.size != times.size:
        raise MeasureError(f"{times.size} times but {errors.size} errors")
    tolerance = measure._number("tolerance", tolerance, positive=True)
    cycles = measure._count("cycles", cycles, 1)
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    entry = int(outside[-1]) + 1 if outside.size else 0
    if times.size - entry < cycles:
        raise MeasureError(f"the error is last outside {tolerance:g} with {times.size - entry} of {cycles} "
                           "cycles left in the record")
    return float(times[entry])


def lock_time(events):
    """Time from power-on to lock asserted for good with the phase error settled (s).

    The error settles about the static phase error, the mean of the last SETTLE_CYCLES errors of
    the run, since the detector and pump may hold the loop a few ps off zero. That offset must lie
    within STATIC_ERROR_LIMIT and the last errors within SETTLE_TOLERANCE of it. The error is
    settled from the last entry into that tolerance.
    """
    rises = [moment for moment, value in events["levels"].get("lock", []) if value == 1]
    if not rises:
        raise MeasureError("lock is never asserted")
    final, value = last_level(events, "lock")
    if value != 1:
        raise MeasureError(f"lock falls at {final * 1e6:.3f} us and stays low")
    asserted = final
    reference = edges_of(events, "ref")
    feedback = edges_of(events, "fb")
    after = reference[reference >= asserted - 40 * T_REF]
    times, errors = paired_errors(after, feedback)
    if errors.size < SETTLE_CYCLES:
        raise MeasureError(f"only {errors.size} reference cycles after lock")
    tail = errors[-SETTLE_CYCLES:]
    offset = float(np.mean(tail))
    if abs(offset) > STATIC_ERROR_LIMIT:
        raise MeasureError(f"the loop ends {offset * 1e12:.1f} ps off, beyond {STATIC_ERROR_LIMIT * 1e12:.0f} ps")
    if np.any(np.abs(tail - offset) > SETTLE_TOLERANCE):
        raise MeasureError("the phase error still moves at the end of the run")
    settled = last_entry(times, errors - offset, SETTLE_TOLERANCE, SETTLE_CYCLES)
    return max(asserted, settled)


def lor_figures(events, nominal=None):
    """Feedback cycles from the last reference edge to the flag, and the largest output drift (%)
    over every output period from that edge to LOR_AFTER after the flag.

    With nominal (Hz) the drift is taken against it rather than the locked frequency, over LOR_AFTER
    from the last reference edge, as in the spread-spectrum mode, where the locked frequency moves.
    """
    stop = edges_of(events, "stop", 1)[0]
    last = max(edges_of(events, "ref", 1)[-1], edges_of(events, "ref_fall", 1)[-1])
    if abs(last - stop) > 1e-15:
        raise MeasureError(f"reference stop marker at {stop:.6g} s is not its last edge at {last:.6g} s")
    flags = [moment for moment, value in events["levels"].get("lor", []) if value == 1 and moment > last]
    if not flags:
        raise MeasureError("no loss-of-reference flag after the reference stops")
    flag = flags[0]
    locks = [moment for moment, value in events["levels"].get("lock", []) if moment <= last]
    if not locks or last_level(events, "lock", last)[1] != 1:
        raise MeasureError("the loop is not locked when the reference stops")

    feedback = edges_of(events, "fb")
    locked_fb = feedback[(feedback >= last - LOCKED_WINDOW) & (feedback <= last)]
    if locked_fb.size < 10:
        raise MeasureError("too few locked edges before the reference stops")
    fb_period = (locked_fb[-1] - locked_fb[0]) / (locked_fb.size - 1)
    clock = edges_of(events, "clk")
    if nominal is None:
        locked_clock = clock[(clock >= last - LOCKED_WINDOW) & (clock <= last)]
        if locked_clock.size < 100:
            raise MeasureError("too few locked edges before the reference stops")
        frequency = measure.mean_frequency(locked_clock)
        hold_end = flag + LOR_AFTER
    else:
        frequency = measure._number("nominal", nominal, positive=True)
        hold_end = last + LOR_AFTER
    if events["end"] < hold_end or clock[-1] < hold_end:
        raise MeasureError("the run ends before the hold window does")
    drift = measure.output_drift(clock, frequency, last, hold_end)
    return (flag - last) / fb_period, drift, frequency


def worst_loss_of_reference(cases):
    """Slowest flag (cycles) and largest drift (signed %) over (name, cycles, drift) cases, keyed by name."""
    if not cases:
        raise MeasureError("no loss-of-reference case")
    slowest = max(cases, key=lambda case: case[1])
    farthest = measure.worst_of({name: drift.value for name, _, drift in cases})
    return measure.Worst(slowest[0], float(slowest[1])), farthest


# LINEAR LOOP

def crossing(params, band, target):
    """Control voltage at which band reaches target (Hz), and the ring gain there (Hz/V), or None
    when the band cannot reach it inside the table's window."""
    points = np.array([params[f"ring_vctrl_{k}"] for k in range(int(params["ring_points"]))])
    frequencies = np.array([params[f"ring_f_{band}_{k}"] for k in range(points.size)])
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError(f"ring band {band} does not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        return None
    voltage = float(np.interp(target, frequencies, points))
    slope = np.gradient(frequencies, points)
    return voltage, float(np.interp(voltage, points, slope))


def loop_current(params):
    return (params["pump_up_current"] + params["pump_down_current"]) / 2


def margin_table(params):
    """Crossover (Hz) and phase margin (degrees) for every band and N whose target lies in the band."""
    rows = []
    for divide in DIVIDES:
        target = divide * F_REF
        for band in range(16):
            found = crossing(params, band, target)
            if found is None:
                continue
            voltage, gain = found
            crossover, margin = measure.crossover_margin(loop_current(params), gain, params["filter_r"],
                                                         params["filter_c1"], params["filter_c2"], divide,
                                                         SAMPLING_DELAY)
            rows.append({"divide": divide, "band": band, "vctrl": voltage, "kvco": gain,
                         "crossover": crossover, "margin": margin})
    missing = [divide for divide in DIVIDES if not any(row["divide"] == divide for row in rows)]
    if missing:
        raise MeasureError(f"no band reaches N = {missing} times the reference inside the control window")
    return rows


def write_margin_table(path, rows, corner):
    lines = [f"Linearised loop at corner {corner}: every band whose tuning curve reaches N x 250 MHz inside the "
             f"control window, ring gain at that crossing, {SAMPLING_DELAY * 1e9:.1f} ns sampling delay",
             "",
             "   N  band  vctrl_V  kvco_GHz_per_V  crossover_MHz  margin_deg"]
    for row in rows:
        lines.append(f"{row['divide']:4d}  {row['band']:4d}  {row['vctrl']:7.4f}  {row['kvco'] / 1e9:14.3f}  "
                     f"{row['crossover'] / 1e6:13.3f}  {row['margin']:10.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def step_band(params):
    """Band and control voltage that hold 4.0 GHz nearest the middle of the window."""
    target = LOCK_DIVIDE * F_REF
    centre = params["bias_vmid"]
    found = [(band, crossing(params, band, target)) for band in range(16)]
    found = [(band, value) for band, value in found if value is not None]
    if not found:
        raise MeasureError("no band reaches 4.0 GHz inside the control window")
    band, (voltage, _) = min(found, key=lambda item: abs(item[1][0] - centre))
    return band, voltage


def phase_step(params, work, step_ps, cycles, start="lock", enable_lead=None, band=None):
    """Run the model from lock with a reference phase step and return the phase error (ps) of
    every reference cycle from the first stepped edge on, feedback minus reference (positive when
    feedback lags, so a step of the reference ahead by step_ps starts near +step_ps).

    params is a parameter file written by characterise, work a run folder. The loop runs at
    N = 16 in the band whose crossing of 4.0 GHz lies nearest vmid, with vctrl and vc1 preset
    there, the pump enabled, lock high and the reference aligned to the first feedback edges.
    With enable_lead (s) the pump is enabled only that long before the first stepped edge, as in a
    transistor run that starts from an operating point with the pump disabled. With band the loop
    runs in that band instead, at its crossing of 4.0 GHz.
    """
    if start != "lock":
        raise BenchError(f"phase_step starts only from lock, not {start!r}")
    step_ps = measure._number("step_ps", step_ps)
    cycles = measure._count("cycles", cycles, 1)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    values = read_params(params)
    if band is None:
        band, voltage = step_band(values)
    else:
        found = crossing(values, band, LOCK_DIVIDE * F_REF)
        if found is None:
            raise MeasureError(f"band {band} does not reach 4.0 GHz inside the control window")
        voltage = found[0]
    image = compile_model(work, "tb_step", with_logic=False)
    common = [f"+band={band}", f"+divide={LOCK_DIVIDE}", f"+vctrl0={voltage:.9f}", f"+vc10={voltage:.9f}"]

    # a short run without reference finds where the feedback edges fall
    probe = run_model(work, image, "step_probe", params,
                      common + ["+step=0", "+step_time=1e9", "+stop=60", "+first=1e9"])
    feedback = edges_of(probe, "fb", 3)
    # Just after a feedback edge, so that the first reference edge clears the detector of the
    # earlier feedback edges with the pump still off.
    # A pump enabled just before the step leaves nothing to settle, and the few cycles keep the
    # tri-state leakage, an upper bound, from walking the phase before the step.
    first = feedback[2] + 0.5e-12
    before = STEP_SETTLE_CYCLES
    if enable_lead is not None:
        enable_lead = measure._number("enable_lead", enable_lead)
        if not 0 <= enable_lead < STEP_SETTLE_CYCLES * T_REF:
            raise BenchError(f"enable_lead of {enable_lead * 1e9:.3f} ns is outside 0 to "
                             f"{STEP_SETTLE_CYCLES * T_REF * 1e9:.0f} ns")
        before = DISABLED_CYCLES + math.ceil(enable_lead / T_REF)
    step_time = first + before * T_REF - T_REF / 2
    stop = step_time + (cycles + 1) * T_REF
    arguments = [f"+step={step_ps}", f"+step_time={step_time * 1e9:.6f}", f"+stop={stop * 1e9:.6f}",
                 f"+first={first * 1e9:.6f}"]
    if enable_lead is not None:
        stepped = step_time + T_REF / 2 - step_ps * 1e-12
        arguments.append(f"+enable={(stepped - enable_lead) * 1e9:.6f}")
    events = run_model(work, image, "step", params, common + arguments)
    reference = edges_of(events, "ref")
    stepped = reference[reference > step_time][:cycles]
    if stepped.size < cycles:
        raise MeasureError(f"the step run holds {stepped.size} of {cycles} reference cycles after the step")
    errors = measure.phase_errors(stepped, edges_of(events, "fb"))
    return [float(error * 1e12) for error in errors]


# BENCH

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"environment variable {name} is not set")
    return value


def cold_start(work, image, params):
    return run_model(work, image, "cold_start", params,
                     [f"+divide={LOCK_DIVIDE}", "+stop=0", f"+end={COLD_START_END * 1e9:.3f}"])


def cold_start_figures(events, rows):
    """Band at the end of a cold-start run, and its figures lock_time_us and crossover_mhz, each
    None with its reason where the run does not give it.

    A loop that does not settle has no lock time, and a band that does not reach 4.0 GHz has no
    crossover. The figure is then left out, so that its row fails as not measured, while the
    figures of the other runs still stand. A run that did not complete raises.
    """
    band = last_level(events, "band")[1]
    figures, reasons = {}, {}
    try:
        figures["lock_time_us"] = lock_time(events) * 1e6
    except MeasureError as error:
        figures["lock_time_us"], reasons["lock_time_us"] = None, str(error)
    locked = [row for row in rows if row["divide"] == LOCK_DIVIDE and row["band"] == band]
    if locked:
        figures["crossover_mhz"] = locked[0]["crossover"] / 1e6
    else:
        figures["crossover_mhz"] = None
        reasons["crossover_mhz"] = f"the cold start ends in band {band}, which does not reach 4.0 GHz in the window"
    return band, figures, reasons


def loss_of_reference(work, image, params, divide, stop_level):
    name = f"lor_n{divide}_{'high' if stop_level else 'low'}"
    end = LOR_STOP + LOR_AFTER + LOR_MARGIN
    events = run_model(work, image, name, params,
                       [f"+divide={divide}", f"+stop={LOR_STOP * 1e9:.3f}", f"+stop_level={stop_level}",
                        f"+end={end * 1e9:.3f}", f"+clk_from={(LOR_STOP - LOCKED_WINDOW - T_REF) * 1e9:.3f}"])
    cycles, drift, frequency = lor_figures(events)
    log(f"{name}: flag after {cycles:.3f} feedback cycles, locked at {frequency / 1e9:.5f} GHz, "
        f"drift {drift.value:+.3f}% at {drift.key * 1e9:.2f} ns")
    return name, cycles, drift


def spread_run(work, image, params, span, corner):
    """Figures of the spread run at N = 16, with the reason when its rows are left out; the line
    spectrum of its analysis period goes to spread_spectrum.txt."""
    events = run_model(work, image, "spread", params,
                       [f"+divide={LOCK_DIVIDE}", "+stop=0", f"+end={SPREAD_END * 1e9:.3f}",
                        f"+clk_from={(SPREAD_FROM - T_REF) * 1e9:.3f}", f"+spread={SPREAD_WRITE * 1e9:.3f}"])
    figures, lines, reason = spread.run_figures(events, LOCK_DIVIDE, SPREAD_FROM, span)
    if lines is not None:
        spread.write_spectrum(Path(work) / "spread_spectrum.txt", *lines,
                              f"spread run at N = {LOCK_DIVIDE}, {corner}, one profile period from "
                              f"{SPREAD_FROM * 1e6:.1f} us, model")
    return figures, reason


def spread_loss_of_reference(work, image, params, stop_level, span):
    """Flag cycles and drift against N x 250 MHz with the reference stopped at the bottom of the profile."""
    name = f"spread_lor_{'high' if stop_level else 'low'}"
    events = run_model(work, image, name, params,
                       [f"+divide={LOCK_DIVIDE}", f"+stop={SPREAD_LOR_STOP * 1e9:.3f}", f"+stop_level={stop_level}",
                        f"+end={SPREAD_LOR_END * 1e9:.3f}", f"+clk_from={SPREAD_LOR_CLOCK * 1e9:.3f}",
                        f"+spread={SPREAD_WRITE * 1e9:.3f}"])
    last = max(edges_of(events, "ref", 1)[-1], edges_of(events, "ref_fall", 1)[-1])
    write, _ = spread.entered(events, last)
    worst = spread.largest_phase_error(edges_of(events, "ref"), edges_of(events, "fb"), write, last)
    if abs(worst) > span:
        raise MeasureError(f"{name}: the phase error reaches {worst * 1e12:.1f} ps, beyond the "
                           f"{span * 1e12:.0f} ps of the model's net charge table")
    step = spread.stop_offset(events, LOCK_DIVIDE)
    if abs(step - SPREAD_LOR_BOTTOM) > SPREAD_LOR_REACH:
        raise MeasureError(f"{name}: the reference stops at profile step {step:.0f}, not near {SPREAD_LOR_BOTTOM}")
    cycles, drift, _ = lor_figures(events, nominal=LOCK_DIVIDE * F_REF)
    log(f"{name}: stopped at profile step {step:.0f}, flag after {cycles:.3f} feedback cycles, "
        f"drift {drift.value:+.3f}% at {drift.key * 1e9:.2f} ns, largest phase error {worst * 1e12:+.1f} ps")
    return name, cycles, drift


def start_spread_runs(work, image, params, span, corner):
    pool = ThreadPoolExecutor(max_workers=SPREAD_RUNS)
    started = time.time()

    def timed(job):
        def run():
            result = job()
            log(f"spread-spectrum model run done {time.time() - started:.0f} s after the first was started")
            return result
        return run

    runs = {"spread": pool.submit(timed(lambda: spread_run(work, image, params, span, corner)))}
    for level in (0, 1):
        runs[level] = pool.submit(timed(lambda level=level: spread_loss_of_reference(work, image, params, level, span)))
    pool.shutdown(wait=False)
    return runs


def spread_figures(runs, figure):
    """Print what the spread runs give. A run that failed leaves its figures out, so that their rows
    fail as not measured, and the figures of the other runs still stand."""
    waited = time.time()
    try:
        figures, reason = runs["spread"].result()
        for name in ("spread_phase_error_ps", "spread_guard_trips", "spread_min_period_pct"):
            figure(name, figures.pop(name))
        if reason:
            log(f"spread_depth_pct, spread_top_pct, spread_reduction_db and spread_jitter_ps not printed: {reason}")
        for name, value in figures.items():
            figure(name, value)
    except Exception as error:
        log(f"spread run gave no figures: {type(error).__name__}: {error}")
    try:
        cases = [runs[level].result() for level in (0, 1)]
        slowest, farthest = worst_loss_of_reference(cases)
        log(f"spread: slowest flag {slowest.key}, largest drift {farthest.key}")
        figure("spread_lor_cycles", slowest.value)
        figure("spread_lor_drift_pct", farthest.magnitude)
    except Exception as error:
        log(f"spread_lor_cycles and spread_lor_drift_pct not printed: {type(error).__name__}: {error}")
    return time.time() - waited


def jitter_figures(work, header, netlist, vdd, params, band):
    """Random-jitter estimate at 4.0 GHz from the jitter budget, fed with the loop as measured."""
    found = crossing(params, band, LOCK_DIVIDE * F_REF)
    if found is None:
        raise MeasureError(f"band {band} does not reach 4.0 GHz inside the control window")
    voltage, gain = found
    phases = [params[f"pump_phase_{k}"] for k in range(int(params["pump_points"]))]
    charges = [params[f"pump_charge_{k}"] for k in range(int(params["pump_points"]))]
    loop = {"icp": loop_current(params), "kvco": gain, "r": params["filter_r"], "c1": params["filter_c1"],
            "c2": params["filter_c2"], "n": LOCK_DIVIDE, "f_ref": F_REF, "delay": SAMPLING_DELAY,
            "band": band, "vctrl": voltage,
            "dead_zone": dead_zone(phases, charges, params["pump_up_current"], params["pump_down_current"])}
    log("jitter loop: " + ", ".join(f"{key} {value:.4g}" for key, value in loop.items()))
    result = jitter.estimate(Path(work) / "jitter", header, netlist, vdd, loop)
    jitter.plot(result, Path(work) / "phase_noise.png")
    return result


def write_times(path, times, total):
    lines = ["wall time of each ngspice run of the characterisation (s), at most "
             f"{WORKERS} at a time"] + [f"{name:24s} {wall:.1f}" for name, wall in times.items()]
    lines.append(f"characterisation wall time {total / 60:.1f} min")
    Path(path).write_text("\n".join(lines) + "\n")
    log(lines[-1])


def main():
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    work = Path(setting("SIGNOFF_DIR")).resolve()
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    work.mkdir(parents=True, exist_ok=True)

    def figure(name, value):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", flush=True)

    # characterisation and the linear loop
    begun = time.time()
    params_path = characterise(work, header, netlist, vdd, corner)
    write_times(work / "run_times.txt", TIMES, time.time() - begun)
    params = read_params(params_path)
    rows = margin_table(params)
    write_margin_table(work / "margins.txt", rows, corner)
    worst = min(rows, key=lambda row: row["margin"])
    log(f"smallest phase margin {worst['margin']:.2f} deg at N = {worst['divide']}, band {worst['band']}")

    # cold start with the logic
    image = compile_model(work, "tb_logic", with_logic=True)
    band, figures, reasons = cold_start_figures(cold_start(work, image, params_path), rows)
    runs = start_spread_runs(work, image, params_path, spread.fitted_span(params), corner)
    for name, value in figures.items():
        if value is None:
            log(f"{name} not printed: {reasons[name]}")
        else:
            figure(name, value)
    figure("phase_margin_deg", worst["margin"])

    # loss of reference, worst of N = 10 and 16 with the reference stopped low and high
    cases = [loss_of_reference(work, image, params_path, divide, level) for divide in (10, 16) for level in (0, 1)]
    slowest, farthest = worst_loss_of_reference(cases)
    log(f"slowest flag {slowest.key}, largest drift {farthest.key}")
    figure("lor_cycles", slowest.value)
    figure("lor_drift_pct", farthest.magnitude)

    # random jitter estimate
    # A failed estimate leaves rj_ps unprinted, so that its row fails as not measured. Exiting
    # non-zero would discard the figures above as well.
    try:
        result = jitter_figures(work, header, netlist, vdd, params, band)
        figure("rj_ps", float(result["rj_ps"]))
    except Exception as error:
        log(f"jitter estimate failed, rj_ps not printed: {type(error).__name__}: {error}")

    # spread-spectrum figures
    waited = spread_figures(runs, figure)
    largest = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    log(f"model bench wall time {(time.time() - begun) / 60:.1f} min, of which {waited / 60:.1f} min "
        f"waiting for the spread-spectrum runs; largest process {largest:.0f} MB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError) as error:
        log(f"model bench failed: {error}")
        sys.exit(1)
