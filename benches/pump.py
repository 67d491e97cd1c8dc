#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, charge, crossings, read_wrdata, worst_of  # noqa: E402

# OPERATING POINT
# The control voltage that holds 4.0 GHz moves with the corner and the band, so the lock point is
# taken at both ends of the control window as well as at its middle.
VMID = 0.325  # V
WINDOW = (0.20, 0.45)  # V
T_REF = 4e-9
T_PCLK = 0.5e-9
EDGE = 10e-12
FIRST_EDGE = 1e-9
ICP = 40e-6
PRE_WINDOW = 0.8e-9  # before the source edge, ends before the detector sees it
PROMPT_STOP = 1.8e-9

# PHASE POINTS (ps, fb lag behind ref)
# After a wide pulse a branch recovers for several ns. The wide points are grouped by sign so that
# the slow recovery of one branch never lands under a wide pulse of the other.
NEAR_ZERO = [0.0, 0.5, -0.5, 1.0, -1.0, 2.0, -2.0, 3.0, -3.0, 5.0, -5.0, 10.0, -10.0, 15.0, -15.0]
WIDE = [20.0, 50.0, 100.0, 200.0, -20.0, -50.0, -100.0, -200.0]
SEED_POINTS = [0.0, 1.0, -1.0, 2.0, -2.0, 3.0, -3.0, 5.0, -5.0, 10.0, -10.0, 15.0, -15.0]
LINEAR_RANGE = (3.0, 200.0)
SLOPE_RANGE = (20.0, 200.0)
GAIN_RANGE = (10.0, 15.0)  # ps, line that the dead zone is judged against, in every run
DEAD_ZONE_SPAN = 10.0
DEAD_ZONE_GRID = 0.01

# TIME STEP
# The detector's response to a phase step of a few tenths of a ps depends on the time step through
# its switching, and truncation error does not limit the step there, because every device charge
# lies far below chgtol. After each breakpoint ngspice cuts the step to a tenth of the spacing to
# the next one, so breakpoints every 1.25 ps for 200 ps after each rising source edge hold the step
# to 0.5 ps or less while the detector and the pump switch. The slow recovery in between runs at 10 ps.
FINE_STEP = 1e-12
MAX_STEP = 10e-12
EDGE_WINDOW = 200e-12
EDGE_GRID = 1.25e-12

# Window ends: three points around the lock point found at VMID, widened once if they miss it.
WINDOW_STEP = 4.0
WINDOW_WIDE = 20.0

# A 10 GOhm shunt on every node gives the nodes that only off devices reach a DC path. Without it
# the operating point ends in NaN at ff (-40 C), where leakage all but vanishes. It adds 33 pA at vctrl.
CONVERGENCE_AIDS = ("itl1=500 rshunt=1e10", "itl1=500 rshunt=1e10 vntol=1e-5", "klu itl1=500 rshunt=1e10")

# MISMATCH
SEEDS = (1, 2, 3, 4, 5)
SIGMA_ONE_FIN = 0.015  # V

# The nominal devices and each seed are one chain of runs that needs nothing from another, so two
# chains run at once, each ngspice on one thread; the figures do not depend on the order.
PARALLEL_RUNS = 2

# GUARD
GUARD_CYCLES = 2  # locked cycles before the missing reference edge
GUARD_FLOOR = 0.1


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
    global HEADER, NETLIST, WORK, VDD
    HEADER = Path(setting("SIGNOFF_HEADER")).resolve()
    NETLIST = Path(setting("SIGNOFF_NETLIST")).resolve()
    WORK = Path(setting("SIGNOFF_DIR")).resolve()
    VDD = float(setting("SIGNOFF_VDD"))
    for path in (HEADER, NETLIST):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    WORK.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (WORK / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


# MISMATCH NETLIST

def mismatched_netlist(seed):
    # Every transistor gets its own threshold offset, drawn in file order.
    rng = np.random.default_rng(seed)
    lines = []
    for line in NETLIST.read_text().splitlines():
        if re.match(r"\s*[Nn]\w*\s", line):
            fins = re.search(r"\bnfin\s*=\s*(\d+)", line)
            if not fins:
                raise BenchError(f"no fin count on device line: {line.strip()}")
            offset = rng.normal(0.0, SIGMA_ONE_FIN / math.sqrt(int(fins.group(1))))
            body, _, comment = line.partition("$")
            line = f"{body.rstrip()} delvtrand={offset:.6e}" + (f" ${comment}" if comment else "")
        lines.append(line)
    path = WORK / f"netlist_seed{seed}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def pump_output_devices():
    # Output devices are the pump's transistors on vctrl, less the hold switches to vmid.
    devices = {"up": [], "dn": []}
    inside = False
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "pump"
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or not re.match(r"[Nn]", words[0]) or len(words) < 6:
            continue
        drain, source, model = words[1], words[3], words[5].lower()
        if "vctrl" not in (drain, source) or "vmid" in (drain, source):
            continue
        devices["up" if model.startswith("pmos") else "dn"].append(words[0].lower())
    if len(devices["up"]) != 1 or len(devices["dn"]) != 1:
        raise BenchError(f"expected one output device a branch on the pump's vctrl, found {devices}")
    return devices["up"][0], devices["dn"][0]


# DECK

def deck(title, netlist, ref_edges, fb_edges, stop, lock, vctrl=VMID, fine=False):
    # fine runs at FINE_STEP throughout, without the edge windows
    up_device, dn_device = pump_output_devices()
    lines = [title,
             f'.include "{HEADER}"',
             f'.include "{netlist}"',
             ".options method=trap OPERATING_POINT_AIDS",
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
             "",
             "* SUPPLIES",
             "Vdd vdd 0 {vdd}",
             "Vpfd vdd_pfd 0 {vdd}",
             "",
             "* CLOCKS",
             *([] if fine else ["* breakpoints only", *grid(list(ref_edges) + list(fb_edges), stop)]),
             f"Vref ref_s 0 pwl({pwl(ref_edges, stop)})",
             f"Vfb fb_s 0 pwl({pwl(fb_edges, stop)})",
             f"Vpclk pclk_s 0 pulse(0 {{vdd}} {FIRST_EDGE - T_PCLK:.6e} {EDGE:.3e} {EDGE:.3e} "
             f"{T_PCLK / 2 - EDGE:.6e} {T_PCLK:.6e})",
             "Rref ref_s ref_r 200",
             "Rfb fb_s fb_r 200",
             "Rpclk pclk_s pclk_r 200",
             "Xref vdd 0 ref_r ref driver",
             "Xfb vdd 0 fb_r fb driver",
             "Xpclk vdd 0 pclk_r pclk driver",
             "",
             "* CONTROLS",
             "Vpump_en pump_en_s 0 {vdd}",
             "Vhold hold_s 0 0",
             f"Vlock lock_s 0 {'{vdd}' if lock else '0'}",
             "Rpump_en pump_en_s pump_en 1k",
             "Rhold hold_s hold 1k",
             "Rlock lock_s lock 1k",
             "",
             "* DETECTOR, PUMP, FILTER AND BIAS",
             "Xpfd vdd_pfd 0 ref fb up upb dn dnb pfd",
             "Xpump vdd 0 up upb dn dnb pump_en hold lock pclk ref ibias_pump vmid pump_out vc1 pump",
             "Vout pump_out vctrl 0",
             "Xfilter vctrl vc1 0 filter",
             "Xbias vdd 0 ibias_pump ibias_ring vmid bias",
             "* ring bias receiver",
             "Nring ibias_ring ibias_ring 0 0 nmos_rvt l=21n nfin=5 asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7",
             "Cwup up 0 {0.15f*wire_scale}",
             "Cwupb upb 0 {0.15f*wire_scale}",
             "Cwdn dn 0 {0.15f*wire_scale}",
             "Cwdnb dnb 0 {0.15f*wire_scale}",
             f".ic v(vctrl)={vctrl} v(vc1)={vctrl}",
             "",
             ".control",
             "set wr_vecnames",
             "set wr_singlescale",
             f"save v(ref) v(fb) v(up) v(dn) v(vctrl) i(vout) i(vpfd) @n.xpump.{up_device}[ids] @n.xpump.{dn_device}[ids]",
             f"tran {FINE_STEP / 2:.3e} {stop:.6e} 0 {FINE_STEP if fine else MAX_STEP:.3e}",
             f"wrdata {title_name(title)}.dat v(ref) v(fb) v(up) v(dn) v(vctrl) i(vout) i(vpfd) "
             f"@n.xpump.{up_device}[ids] @n.xpump.{dn_device}[ids]",
             "echo pump_bench_run_end",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", (f"@n.xpump.{up_device}[ids]", f"@n.xpump.{dn_device}[ids]")


def title_name(title):
    return title.split()[1]


def pwl(edges, stop):
    points = [(0.0, 0.0)]
    for edge in edges:
        for moment, level in ((edge, 0.0), (edge + EDGE, VDD), (edge + T_REF / 2, VDD), (edge + T_REF / 2 + EDGE, 0.0)):
            if points[-1][0] < moment < stop:
                points.append((moment, level))
    points.append((stop, points[-1][1]))
    return " ".join(f"{moment:.6e} {level:.4g}" for moment, level in points)


def grid(edges, stop):
    marks = sorted({round(edge / EDGE_GRID) + step
                    for edge in edges for step in range(round(EDGE_WINDOW / EDGE_GRID))})
    moments = [mark * EDGE_GRID for mark in marks if 0 < mark * EDGE_GRID < stop - EDGE_GRID / 2]
    points = [f"{moment:.6e} 0" for moment in [0.0, *moments, stop]]
    lines = ["Vgrid grid 0 pwl(" + " ".join(points[:8])]
    lines += ["+ " + " ".join(points[start:start + 8]) for start in range(8, len(points), 8)]
    lines[-1] += ")"
    return lines


def simulate(name, text, vctrl=VMID):
    # The first operating point of the whole deck can still fail by chance (Newton ends in NaN), so
    # the run is repeated with other convergence aids, none of which moves the solution.
    for aids in CONVERGENCE_AIDS:
        waves = simulate_once(name, text.replace("OPERATING_POINT_AIDS", aids), vctrl)
        if waves is not None:
            if aids != CONVERGENCE_AIDS[0]:
                log(f"{name}: operating point found with {aids}")
            return waves
    raise BenchError(f"{name}: no operating point with any of {CONVERGENCE_AIDS}")


def simulate_once(name, text, vctrl=VMID):
    path = WORK / f"{name}.sp"
    path.write_text(text)
    data = WORK / f"{name}.dat"
    if data.exists():
        data.unlink()
    logfile = WORK / f"{name}.log"
    with open(logfile, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, stdout=handle, stderr=subprocess.STDOUT)
    report = logfile.read_text(errors="replace")
    if "operating point could not be simulated" in report:
        return None
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {path.name}, see {logfile}")
    for marker in ("imestep too small", "aborted", "Error:", "ERROR"):
        if marker in report:
            raise BenchError(f"{logfile} reports '{marker}'")
    if "pump_bench_run_end" not in report:
        raise BenchError(f"{logfile} does not reach the end of the run")
    waves = read_wrdata(data)
    if abs(waves["v(vctrl)"][0] - vctrl) > 5e-3:
        raise BenchError(f"{name}: vctrl starts at {waves['v(vctrl)'][0]:.4f} V, the initial condition was not kept")
    return waves


# CHARGE RUNS

def phase_run(name, netlist, phases_ps, vctrl=VMID):
    # One reference cycle a phase point, after one locked cycle that sets up the detector.
    phases = [0.0] + list(phases_ps)
    ref_edges = [FIRST_EDGE + k * T_REF for k in range(len(phases))]
    fb_edges = [edge + phase * 1e-12 for edge, phase in zip(ref_edges, phases)]
    stop = max(ref_edges[-1], fb_edges[-1]) + PROMPT_STOP + 0.2e-9
    text, (up_name, dn_name) = deck(f"* {name}", netlist, ref_edges, fb_edges, stop, lock=False, vctrl=vctrl)
    data = simulate(name, text, vctrl)
    time = data["time"]
    up_current = data[up_name]
    dn_current = data[dn_name]

    # Branch charge within the prompt window, above a straight line through the current just before
    # the edge. The line follows the slow source-node recovery left by earlier pulses, which would
    # otherwise be counted as on-time.
    def branch(current, edge, sign):
        early = charge(time, current, edge - PRE_WINDOW, edge - PRE_WINDOW / 2) / (PRE_WINDOW / 2)
        late = charge(time, current, edge - PRE_WINDOW / 2, edge) / (PRE_WINDOW / 2)
        rate = (late - early) / (PRE_WINDOW / 2)
        centre = edge + PROMPT_STOP / 2
        base = late + rate * (centre - (edge - PRE_WINDOW / 4))
        return sign * (charge(time, current, edge, edge + PROMPT_STOP) - base * PROMPT_STOP)

    results = []
    for k in range(1, len(phases)):
        edge = ref_edges[k]
        first = min(edge, fb_edges[k])
        results.append({
            "phase": phases[k],
            "up": branch(up_current, first, -1.0) / ICP * 1e12,
            "dn": branch(dn_current, first, 1.0) / ICP * 1e12,
            "output": charge(time, data["i(vout)"], first - PRE_WINDOW, first + PROMPT_STOP) / ICP * 1e12,
            "pfd_power": (-charge(time, data["i(vpfd)"], edge - T_REF / 2, edge + T_REF / 2) * VDD / T_REF
                          if phases[k] == 0.0 and edge + T_REF / 2 < stop else math.nan),
        })
    for row in results:
        row["net"] = row["up"] - row["dn"]
        if abs(row["phase"]) >= 50 and row["net"] * row["phase"] <= 0:
            raise MeasureError(f"{name}: net charge at {row['phase']} ps has the wrong sign")
        log(f"{name}: phase {row['phase']:7.1f} ps  up {row['up']:8.3f}  dn {row['dn']:8.3f}  net {row['net']:8.3f}"
            f"  output {row['output']:8.3f} ps")
    return results


def finite_rows(rows):
    if not all(np.isfinite(row["phase"]) and np.isfinite(row["net"]) for row in rows):
        raise MeasureError("a phase point has no finite net charge")
    return rows


def lock_point(rows):
    # A lock point is a crossing from net down to net up charge, found between the points that
    # clear a small floor. Where mismatch gives more than one, the largest is kept.
    floor = 0.05
    rows = finite_rows(rows)
    rows = sorted((row for row in rows if abs(row["net"]) > floor), key=lambda row: row["phase"])
    crossings_found = []
    for low, high in zip(rows, rows[1:]):
        if low["net"] < 0 < high["net"]:
            fraction = -low["net"] / (high["net"] - low["net"])
            crossings_found.append(low["phase"] + fraction * (high["phase"] - low["phase"]))
    if not crossings_found:
        raise MeasureError("net charge does not cross from down to up over the phase points")
    return max(crossings_found, key=abs)


def slope(rows, span):
    # least-squares slope through the origin
    chosen = [row for row in rows if span[0] <= abs(row["phase"]) <= span[1]]
    if len(chosen) < 2:
        raise MeasureError("too few phase points for the slope")
    phases = np.array([row["phase"] for row in chosen])
    nets = np.array([row["net"] for row in chosen])
    return float(np.dot(phases, nets) / np.dot(phases, phases))


def dead_zone(rows, centre, gain):
    # Width around the lock point where the net charge stays below half of the fitted line
    # or has the wrong sign, on a fine grid through the measured points.
    if not (np.isfinite(centre) and np.isfinite(gain)):
        raise MeasureError("dead zone needs a finite lock point and gain")
    rows = sorted(finite_rows(rows), key=lambda row: row["phase"])
    phases = np.array([row["phase"] for row in rows])
    nets = np.array([row["net"] for row in rows])
    if phases[0] > centre - DEAD_ZONE_SPAN or phases[-1] < centre + DEAD_ZONE_SPAN:
        raise MeasureError("phase points do not cover the dead-zone span")
    grid = np.arange(centre - DEAD_ZONE_SPAN, centre + DEAD_ZONE_SPAN + DEAD_ZONE_GRID / 2, DEAD_ZONE_GRID)
    offset = grid - centre
    follows = np.interp(grid, phases, nets) * np.sign(offset) >= 0.5 * gain * np.abs(offset)
    return float(np.count_nonzero(~follows & (offset != 0)) * DEAD_ZONE_GRID)


def linearity(rows, gain):
    chosen = [row for row in finite_rows(rows) if LINEAR_RANGE[0] <= abs(row["phase"]) <= LINEAR_RANGE[1]]
    if not chosen:
        raise MeasureError("no phase points in the linearity range")
    errors = [abs(row["net"] - gain * row["phase"]) / abs(gain * row["phase"]) for row in chosen]
    return 100.0 * max(errors)


# GUARD RUN

def guard_run():
    # Locked cycles, then a reference edge that never comes while fb, launched by pclk, rises on time.
    ref_edges = [FIRST_EDGE + k * T_REF for k in range(GUARD_CYCLES)]
    fb_edges = ref_edges + [FIRST_EDGE + GUARD_CYCLES * T_REF]
    stop = fb_edges[-1] + T_REF / 2
    text, _ = deck("* guard", NETLIST, ref_edges, fb_edges, stop, lock=True, fine=True)
    data = simulate("guard", text)
    time = data["time"]
    start = fb_edges[-1] - T_REF / 4
    on = crossings(time, data["v(dn)"], VDD / 2, "rising")
    on = on[on > start]
    if on.size == 0:
        raise MeasureError("dn never turns on after the missing reference edge")
    sink = -data["i(vout)"]
    late = time > on[0]
    full = np.flatnonzero(late & (sink > 0.5 * ICP))
    if full.size == 0:
        raise MeasureError("the pump never sinks half its current after dn turns on")
    cut = np.flatnonzero((time > time[full[0]]) & (sink < GUARD_FLOOR * ICP))
    if cut.size == 0:
        raise MeasureError("the pump current never falls below the guard floor")
    return (time[cut[0]] - on[0]) * 1e12


# MAIN

def inphase_pulse(rows):
    zero = [row for row in rows if row["phase"] == 0.0]
    if not zero:
        raise MeasureError("no phase point at zero error")
    return max(max(row["up"], row["dn"]) for row in zero)


def window_lock(name, netlist, centre, vctrl):
    start = float(round(centre))
    rows = phase_run(name, netlist, [start - WINDOW_STEP, start, start + WINDOW_STEP], vctrl)
    try:
        return lock_point(rows)
    except MeasureError as error:
        log(f"{name}: {error}, widening to {WINDOW_WIDE:g} ps")
    rows += phase_run(f"{name}_wide", netlist, [start - WINDOW_WIDE, start + WINDOW_WIDE], vctrl)
    return lock_point(rows)


def device_set(name, netlist, window=True):
    # In-phase pulse, dead zone and lock points of one set of devices. The wide points serve the
    # linearity alone, and the window ends the static phase error alone.
    points = SEED_POINTS if name != "nominal" else NEAR_ZERO + WIDE if window else NEAR_ZERO
    rows = phase_run(name, netlist, points)
    inphase = inphase_pulse(rows)
    centre = lock_point(rows)

    # A lock point far from zero needs points beyond the seed grid for the dead-zone span.
    side = math.copysign(1.0, centre)
    if max(side * row["phase"] for row in rows) < side * centre + DEAD_ZONE_SPAN:
        far = [float(round(centre)) + side * step for step in (DEAD_ZONE_SPAN, 2 * DEAD_ZONE_SPAN)]
        rows += phase_run(f"{name}_far", netlist, far)
    zone = dead_zone(rows, centre, slope(rows, GAIN_RANGE))
    locks = {f"{name} at {VMID:.3f} V": centre}
    if window:
        for vctrl in WINDOW:
            locks[f"{name} at {vctrl:.3f} V"] = window_lock(f"{name}_{vctrl * 1000:.0f}mv", netlist, centre, vctrl)
    log(f"{name}: in-phase {inphase:.3f} ps, dead zone {zone:.2f} ps, lock point {centre:.3f} ps")
    return rows, inphase, zone, locks


def main(arguments=()):
    unknown = [argument for argument in arguments if argument != "--detector"]
    if unknown:
        raise BenchError(f"unknown arguments {unknown}, only --detector is known")
    detector = "--detector" in arguments
    setup()
    figures = {}
    runs = {"nominal": NETLIST}
    runs.update({f"seed{seed}": mismatched_netlist(seed) for seed in SEEDS})

    # IN-PHASE PULSE, DEAD ZONE AND LOCK POINTS
    # The guard run goes in last, so that it fills the gap left by the shorter chains.
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {name: pool.submit(device_set, name, netlist, not detector) for name, netlist in runs.items()}
        guard = None if detector else pool.submit(guard_run)
        results = {name: future.result() for name, future in futures.items()}
        guard_cut = None if detector else guard.result()
    inphase = {name: result[1] for name, result in results.items()}
    zones = {name: result[2] for name, result in results.items()}
    figures["inphase_pulse_ps"] = max(inphase.values())
    figures["dead_zone_ps"] = max(zones.values())

    if not detector:
        locks = {key: value for result in results.values() for key, value in result[3].items()}
        for key, value in locks.items():
            log(f"lock point {key}: {value:.3f} ps")
        worst = worst_of(locks)
        log(f"largest static phase error: {worst.key}")
        figures["phase_error_ps"] = worst.magnitude

        # NOMINAL ONLY
        nominal = results["nominal"][0]
        figures["linearity_error_pct"] = linearity(nominal, slope(nominal, SLOPE_RANGE))
        powers = [row["pfd_power"] for row in nominal if row["phase"] == 0.0 and math.isfinite(row["pfd_power"])]
        if not powers:
            raise MeasureError("no complete locked cycle for the detector power")
        figures["pfd_power_uw"] = float(np.mean(powers)) * 1e6
        figures["guard_cut_ps"] = guard_cut

    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, MeasureError, OSError) as error:
        log(f"pump bench failed: {error}")
        sys.exit(1)
