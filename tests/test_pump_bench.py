import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
import pump
from measure import MeasureError

PS = 1e-12
NS = 1e-9
BENCH = Path(pump.__file__).resolve()
BENCH_PHASES = pump.NEAR_ZERO + pump.WIDE


def rows_from(curve, phases):
    return [{"phase": float(phase), "net": float(curve(phase))} for phase in phases]


def line_with_dead_zone(gain, inner, outer):
    # Zero out to inner and straight up to the line at outer, each given for the negative and the positive side.
    # Half the line is met at 2*inner*outer/(inner + outer).
    def curve(phase):
        index = 1 if phase >= 0 else 0
        low, high, size = inner[index], outer[index], abs(phase)
        if size <= low:
            return 0.0
        if size >= high:
            return gain * phase
        return math.copysign(gain * high * (size - low) / (high - low), phase)
    return curve


# LOCK POINT

def test_lock_point_of_offset_line():
    assert pump.lock_point(rows_from(lambda phase: 0.9 * (phase - 7.0), BENCH_PHASES)) == pytest.approx(7.0, abs=1e-9)
    assert pump.lock_point(rows_from(lambda phase: 0.9 * (phase + 7.0), BENCH_PHASES)) == pytest.approx(-7.0, abs=1e-9)


def test_lock_point_bridges_points_inside_the_floor():
    rows = [{"phase": phase, "net": net} for phase, net in [(-2.0, -1.0), (-1.0, 0.03), (0.0, -0.02), (1.0, 0.04), (2.0, 3.0)]]
    assert pump.lock_point(rows) == pytest.approx(-1.0, abs=1e-9)


def test_lock_point_ignores_order_of_rows():
    rows = rows_from(lambda phase: phase - 3.0, BENCH_PHASES)
    assert pump.lock_point(rows[::-1]) == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("points, expected", [
    ([(-10, -1), (-8, 1), (0, -1), (6, 1), (20, 5)], -9.0),
    ([(-20, -5), (-6, -1), (0, 1), (8, -1), (10, 1)], 9.0),
])
def test_lock_point_keeps_the_largest_of_two(points, expected):
    rows = [{"phase": float(phase), "net": float(net)} for phase, net in points]
    assert pump.lock_point(rows) == pytest.approx(expected, abs=1e-9)
    assert pump.lock_point(rows[::-1]) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("rows", [
    [],
    rows_from(lambda phase: -(phase - 7.0), BENCH_PHASES),
    rows_from(lambda phase: phase + 500.0, BENCH_PHASES),
    rows_from(lambda phase: 0.0, BENCH_PHASES),
])
def test_lock_point_without_a_rising_crossing_fails(rows):
    with pytest.raises(MeasureError):
        pump.lock_point(rows)


def test_lock_point_rejects_nan_net():
    rows = rows_from(lambda phase: phase - 7.0, BENCH_PHASES)
    for row in rows:
        if row["phase"] == 5.0:
            row["net"] = math.nan
    with pytest.raises(MeasureError):
        pump.lock_point(rows)


# SLOPE AND LINEARITY

def test_slope_through_origin():
    rows = rows_from(lambda phase: 0.9 * phase + (5.0 if abs(phase) < 20 else 0.0), BENCH_PHASES)
    assert pump.slope(rows, pump.SLOPE_RANGE) == pytest.approx(0.9, rel=1e-12)


def test_slope_needs_two_points():
    rows = rows_from(lambda phase: phase, [0.0, 1.0, 50.0, 300.0])
    with pytest.raises(MeasureError):
        pump.slope(rows, pump.SLOPE_RANGE)


def test_linearity_of_one_bent_point():
    def curve(phase):
        return 2.0 * phase * (1.15 if phase == 3.0 else 1.0)
    rows = rows_from(curve, BENCH_PHASES)
    gain = pump.slope(rows, pump.SLOPE_RANGE)
    assert gain == pytest.approx(2.0, rel=1e-12)
    assert pump.linearity(rows, gain) == pytest.approx(15.0, rel=1e-9)


@pytest.mark.parametrize("errors, expected", [
    ({50.0: 0.12, -100.0: -0.07}, 12.0),
    ({50.0: 0.07, -100.0: -0.12}, 12.0),
    ({-3.0: -0.05, 200.0: 0.09}, 9.0),
    ({-3.0: 0.09, 200.0: -0.05}, 9.0),
])
def test_linearity_keeps_the_worst_point(errors, expected):
    rows = rows_from(lambda phase: phase * (1.0 + errors.get(phase, 0.0)), BENCH_PHASES)
    assert pump.linearity(rows, 1.0) == pytest.approx(expected, rel=1e-9)


def test_linearity_ignores_points_outside_its_range():
    rows = rows_from(lambda phase: 1.5 * phase if abs(phase) < 3 else phase, BENCH_PHASES + [300.0, -250.0])
    rows[-1]["net"] = rows[-2]["net"] = 0.0
    assert pump.linearity(rows, 1.0) == pytest.approx(0.0, abs=1e-12)


def test_linearity_without_points_fails():
    with pytest.raises(MeasureError):
        pump.linearity(rows_from(lambda phase: phase, [0.0, 1.0, -2.0, 250.0]), 1.0)


def test_linearity_rejects_nan_net():
    rows = rows_from(lambda phase: phase, BENCH_PHASES)
    rows[BENCH_PHASES.index(-100.0)]["net"] = math.nan
    with pytest.raises(MeasureError):
        pump.linearity(rows, 1.0)


# DEAD ZONE

def test_dead_zone_of_4ps_on_bench_points():
    # zero out to 1.5 ps and back on the line at 3 ps, so half the line is met at 2 ps
    curve = line_with_dead_zone(0.8, (1.5, 1.5), (3.0, 3.0))
    rows = rows_from(curve, BENCH_PHASES)
    assert pump.dead_zone(rows, 0.0, 0.8) == pytest.approx(4.0, abs=0.02)


@pytest.mark.parametrize("inner, outer", [((0.75, 2.0), (1.5, 6.0)), ((2.0, 0.75), (6.0, 1.5))])
def test_dead_zone_sums_unequal_sides(inner, outer):
    # half the line is met at 1 ps on one side and 3 ps on the other
    curve = line_with_dead_zone(1.2, inner, outer)
    centre = 6.5
    phases = centre + np.arange(-200.0, 200.25, 0.25)
    rows = rows_from(lambda phase: curve(phase - centre), phases)
    assert pump.dead_zone(rows, centre, 1.2) == pytest.approx(4.0, abs=0.02)


def test_dead_zone_of_ideal_line_is_zero():
    rows = rows_from(lambda phase: 0.9 * (phase - 2.0), BENCH_PHASES)
    assert pump.dead_zone(rows, 2.0, 0.9) == pytest.approx(0.0, abs=1e-12)


def test_dead_zone_counts_wrong_sign():
    # net charge of the wrong sign from 0 to 3 ps
    phases = np.round(np.arange(-3000, 3001) * 0.01, 2)
    rows = rows_from(lambda phase: phase - 3.0 if 0.0 < phase < 3.0 else phase, phases)
    assert pump.dead_zone(rows, 0.0, 1.0) == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("phases, centre", [
    (np.arange(-5.0, 200.0), 0.0),
    (np.arange(-200.0, 5.0), 0.0),
    (np.arange(-30.0, 30.5, 0.5), 25.0),
])
def test_dead_zone_span_not_covered_fails(phases, centre):
    with pytest.raises(MeasureError):
        pump.dead_zone(rows_from(lambda phase: phase, phases), centre, 1.0)


@pytest.mark.parametrize("where, gain", [(2.0, 1.0), (None, math.nan)])
def test_dead_zone_rejects_nan(where, gain):
    rows = rows_from(lambda phase: phase, BENCH_PHASES)
    if where is not None:
        rows[BENCH_PHASES.index(where)]["net"] = math.nan
    with pytest.raises(MeasureError):
        pump.dead_zone(rows, 0.0, gain)


# CHARGE RUNS

UP_BASE = 1.2  # ps, in-phase on-time of the up branch
DN_BASE = 0.8
DELAY = 30 * PS  # detector delay to the pump
RAMP = 0.2 * PS  # shorter than the narrowest pulse
PFD_CURRENT = 100e-6
PFD_SPIKE = 10e-15  # C, drawn at every reference edge


def pulse(time, start, width, height):
    corners = [start - RAMP / 2, start + RAMP / 2, start + width - RAMP / 2, start + width + RAMP / 2]
    return np.interp(time, corners, [0.0, height, height, 0.0], left=0.0, right=0.0)


class FakeBench:
    """Stands in for deck() and simulate() with the waveforms of an ideal detector and pump."""

    def __init__(self, monkeypatch, swap=False, stop_early=0.0):
        self.swap = swap
        self.stop_early = stop_early
        monkeypatch.setattr(pump, "VDD", 0.7, raising=False)
        monkeypatch.setattr(pump, "deck", self.deck)
        monkeypatch.setattr(pump, "simulate", self.simulate)

    def deck(self, title, netlist, ref_edges, fb_edges, stop, lock, vctrl=pump.VMID, fine=False):
        self.ref_edges, self.fb_edges, self.stop, self.vctrl = list(ref_edges), list(fb_edges), stop, vctrl
        self.fine = fine
        return title, ("@n.xpump.nsp1[ids]", "@n.xpump.nsn1[ids]")

    def simulate(self, name, text, vctrl=pump.VMID):
        corners = []
        for ref, fb in zip(self.ref_edges, self.fb_edges):
            late = max(ref, fb)
            corners += [ref + DELAY + shift for shift in (-RAMP / 2, RAMP / 2)]
            corners += [fb + DELAY + shift for shift in (-RAMP / 2, RAMP / 2)]
            corners += [late + DELAY + base * PS + shift for base in (UP_BASE, DN_BASE) for shift in (-RAMP / 2, RAMP / 2)]
            corners += [ref - PFD_SPIKE / PFD_CURRENT / 2, ref, ref + PFD_SPIKE / PFD_CURRENT / 2]
        time = np.unique(np.concatenate((np.arange(0.0, self.stop, 1 * PS), corners, [self.stop])))
        time = time[(time >= 0) & (time <= self.stop - self.stop_early)]

        up = np.zeros_like(time)
        dn = np.zeros_like(time)
        pfd = np.full_like(time, -PFD_CURRENT)
        for ref, fb in zip(self.ref_edges, self.fb_edges):
            late = max(ref, fb)
            up += pulse(time, ref + DELAY, late - ref + UP_BASE * PS, pump.ICP)
            dn += pulse(time, fb + DELAY, late - fb + DN_BASE * PS, pump.ICP)
            pfd -= np.interp(time, [ref - PFD_SPIKE / PFD_CURRENT / 2, ref, ref + PFD_SPIKE / PFD_CURRENT / 2],
                             [0.0, 2 * PFD_CURRENT, 0.0], left=0.0, right=0.0)

        # slow recovery drift under both branches, removed by the bench's baseline
        up_ids = -up - 0.3e-6 - 0.02e-6 * time / NS
        dn_ids = dn + 0.4e-6 + 0.01e-6 * time / NS
        if self.swap:
            up_ids, dn_ids = -dn_ids, -up_ids
        return {"time": time, "v(vctrl)": np.full_like(time, self.vctrl), "i(vout)": up - dn, "i(vpfd)": pfd,
                "@n.xpump.nsp1[ids]": up_ids, "@n.xpump.nsn1[ids]": dn_ids}


def test_phase_run_on_time_and_net_charge(monkeypatch):
    bench = FakeBench(monkeypatch)
    rows = pump.phase_run("nominal", Path("unused.sp"), BENCH_PHASES)

    assert not bench.fine
    assert [row["phase"] for row in rows] == BENCH_PHASES
    np.testing.assert_allclose(np.diff(bench.fb_edges) - np.diff(bench.ref_edges),
                               np.diff([0.0] + BENCH_PHASES) * PS, rtol=0, atol=1e-18)
    for row in rows:
        lead = max(row["phase"], 0.0)
        lag = max(-row["phase"], 0.0)
        assert row["up"] == pytest.approx(UP_BASE + lead, abs=0.01)
        assert row["dn"] == pytest.approx(DN_BASE + lag, abs=0.01)
        assert row["net"] == pytest.approx(row["phase"] + UP_BASE - DN_BASE, abs=0.01)
        assert row["output"] == pytest.approx(row["phase"] + UP_BASE - DN_BASE, abs=0.01)

    inphase = [row for row in rows if row["phase"] == 0.0]
    assert len(inphase) == 1
    assert inphase[0]["pfd_power"] == pytest.approx((PFD_CURRENT + PFD_SPIKE / pump.T_REF) * 0.7, rel=1e-6)
    assert all(math.isnan(row["pfd_power"]) for row in rows if row["phase"] != 0.0)


def test_phase_run_lock_point_from_waveforms(monkeypatch):
    FakeBench(monkeypatch)
    rows = pump.phase_run("nominal", Path("unused.sp"), BENCH_PHASES)
    assert pump.lock_point(rows) == pytest.approx(DN_BASE - UP_BASE, abs=0.01)


def test_phase_run_swapped_branches_fail(monkeypatch):
    FakeBench(monkeypatch, swap=True)
    with pytest.raises(MeasureError, match="wrong sign"):
        pump.phase_run("nominal", Path("unused.sp"), BENCH_PHASES)


def test_phase_run_truncated_waveforms_fail(monkeypatch):
    FakeBench(monkeypatch, stop_early=1.5 * NS)
    with pytest.raises(MeasureError):
        pump.phase_run("nominal", Path("unused.sp"), pump.SEED_POINTS)


# GUARD RUN

class FakeGuard:
    def __init__(self, monkeypatch, turn_on=60 * PS, cut=520 * PS, sign=1.0, dn_on=True):
        self.turn_on, self.cut, self.sign, self.dn_on = turn_on, cut, sign, dn_on
        monkeypatch.setattr(pump, "VDD", 0.7, raising=False)
        monkeypatch.setattr(pump, "NETLIST", Path("unused.sp"), raising=False)
        monkeypatch.setattr(pump, "deck", self.deck)
        monkeypatch.setattr(pump, "simulate", self.simulate)

    def deck(self, title, netlist, ref_edges, fb_edges, stop, lock, vctrl=pump.VMID, fine=False):
        self.ref_edges, self.fb_edges, self.stop, self.lock = list(ref_edges), list(fb_edges), stop, lock
        self.fine = fine
        return title, ("up", "dn")

    def simulate(self, name, text, vctrl=pump.VMID):
        time = np.arange(0.0, self.stop, 1 * PS)
        dn = np.zeros_like(time)
        sink = np.zeros_like(time)

        # short in-phase pulses of the locked cycles, then the pulse the guard must end
        for fb in self.fb_edges[:-1]:
            dn += np.interp(time, [fb, fb + 10 * PS, fb + 30 * PS, fb + 40 * PS], [0, 0.7, 0.7, 0], left=0, right=0)
            sink += np.interp(time, [fb, fb + 10 * PS, fb + 30 * PS, fb + 40 * PS], [0, 1, 1, 0], left=0, right=0) * pump.ICP
        if self.dn_on:
            on = self.fb_edges[-1] + self.turn_on
            dn += np.interp(time, [on - 5 * PS, on + 5 * PS], [0, 0.7], left=0, right=0.7)
            if self.cut is None:
                sink += np.interp(time, [on, on + 10 * PS], [0, 1], left=0, right=1) * pump.ICP
            else:
                sink += np.interp(time, [on, on + 10 * PS, on + self.cut, on + self.cut + 20 * PS],
                                  [0, 1, 1, 0], left=0, right=0) * pump.ICP
        return {"time": time, "v(dn)": dn, "i(vout)": -self.sign * sink}


def test_guard_cut_from_dn_turn_on(monkeypatch):
    guard = FakeGuard(monkeypatch)
    assert pump.guard_run() == pytest.approx(520 + 18, abs=1.0)
    assert guard.lock
    assert guard.fine
    assert len(guard.fb_edges) == len(guard.ref_edges) + 1


def test_guard_cut_follows_the_turn_on(monkeypatch):
    FakeGuard(monkeypatch, turn_on=150 * PS, cut=300 * PS)
    assert pump.guard_run() == pytest.approx(300 + 18, abs=1.0)


@pytest.mark.parametrize("options", [{"dn_on": False}, {"sign": -1.0}, {"cut": None}])
def test_guard_without_a_cut_fails(monkeypatch, options):
    FakeGuard(monkeypatch, **options)
    with pytest.raises(MeasureError):
        pump.guard_run()


# MISMATCH NETLIST

CELL = """.subckt cell vdd vss a y
* OUTPUT STAGE
Nn1 y a vss vss nmos_rvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7
  nn2 y a vss vss nmos_rvt l=21n nfin = 4 asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 4 fins for drive
Np1 y a vdd vdd pmos_rvt l=21n nfin=9 asej=1.314e-14 adej=1.314e-14 psej=9.72e-7 pdej=9.72e-7
R1 y z {1k*res_scale}
Cwy y vss {0.15f*wire_scale}
.ends cell
"""


def write_netlist(monkeypatch, tmp_path, text):
    path = tmp_path / "cells.sp"
    path.write_text(text)
    monkeypatch.setattr(pump, "NETLIST", path, raising=False)
    monkeypatch.setattr(pump, "WORK", tmp_path, raising=False)
    return path


def offsets(path):
    return [float(value) for value in
            (line.split("delvtrand=")[1].split()[0] for line in path.read_text().splitlines() if "delvtrand=" in line)]


def test_mismatch_on_every_device_only(monkeypatch, tmp_path):
    write_netlist(monkeypatch, tmp_path, CELL)
    lines = pump.mismatched_netlist(3).read_text().splitlines()
    original = CELL.splitlines()
    assert len(lines) == len(original)
    for before, after in zip(original, lines):
        if before.strip()[:1] in ("N", "n"):
            head, _, comment = before.partition("$")
            assert after.startswith(head.rstrip() + " delvtrand=")
            assert after.endswith(comment)
        else:
            assert after == before


def test_mismatch_scales_with_fins(monkeypatch, tmp_path):
    path = write_netlist(monkeypatch, tmp_path, CELL)
    drawn = offsets(pump.mismatched_netlist(3))
    normal = np.random.default_rng(3).standard_normal(3)
    np.testing.assert_allclose(drawn, 0.015 * normal / np.sqrt([1, 4, 9]), rtol=1e-5)
    assert path.read_text() == CELL


@pytest.mark.parametrize("fins, sigma", [(1, 0.015), (4, 0.0075), (16, 0.00375)])
def test_mismatch_spread(monkeypatch, tmp_path, fins, sigma):
    device = f"Nn{{}} y a vss vss nmos_rvt l=21n nfin={fins}\n"
    write_netlist(monkeypatch, tmp_path, "".join(device.format(index) for index in range(4000)))
    drawn = np.array(offsets(pump.mismatched_netlist(1)))
    assert drawn.size == 4000
    assert abs(drawn.mean()) < 4 * sigma / np.sqrt(4000)
    assert drawn.std() == pytest.approx(sigma, rel=0.05)


def test_mismatch_seeds_fixed_and_distinct(monkeypatch, tmp_path):
    write_netlist(monkeypatch, tmp_path, CELL)
    first = offsets(pump.mismatched_netlist(1))
    again = offsets(pump.mismatched_netlist(1))
    second = offsets(pump.mismatched_netlist(2))
    assert first == again
    assert all(a != b for a, b in zip(first, second))
    assert pump.mismatched_netlist(2).name != pump.mismatched_netlist(1).name


def test_mismatch_without_fin_count_fails(monkeypatch, tmp_path):
    write_netlist(monkeypatch, tmp_path, CELL.replace("nfin=9", "w=100n"))
    with pytest.raises(pump.BenchError):
        pump.mismatched_netlist(1)


def test_mismatch_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pump, "NETLIST", tmp_path / "absent.sp", raising=False)
    monkeypatch.setattr(pump, "WORK", tmp_path, raising=False)
    with pytest.raises(OSError):
        pump.mismatched_netlist(1)


# PUMP OUTPUT DEVICES

PUMP_CELL = """.subckt filter vctrl vc1 vss
Nx vctrl a vss vss nmos_rvt l=21n nfin=2
.ends filter
.subckt pump vdd vss up upb dn dnb pump_en hold lock pclk ref ibias vmid vctrl vc1
Nsn1 vctrl ibias sn1 vss nmos_rvt l=21n nfin=20
Nsn2 sn1 ibias sn2 vss nmos_rvt l=21n nfin=20
Nsp1 vctrl vbp sp1 vdd pmos_rvt l=21n nfin=39
Nhn1 vctrl holdn vmid vss nmos_slvt l=21n nfin=12
Nhp1 vctrl holdb vmid vdd pmos_lvt l=21n nfin=16
Rleak vctrl vss 1g
.ends pump
.subckt bias vdd vss ibias_pump ibias_ring vmid
Ny vctrl b vdd vdd pmos_rvt l=21n nfin=2
.ends bias
"""


def test_output_devices_of_pump(monkeypatch, tmp_path):
    write_netlist(monkeypatch, tmp_path, PUMP_CELL)
    assert pump.pump_output_devices() == ("nsp1", "nsn1")


def test_output_devices_with_source_on_vctrl(monkeypatch, tmp_path):
    write_netlist(monkeypatch, tmp_path, PUMP_CELL.replace("Nsn1 vctrl ibias sn1", "Nsn1 sn1 ibias vctrl"))
    assert pump.pump_output_devices() == ("nsp1", "nsn1")


@pytest.mark.parametrize("edit", [
    ("Nsn1 vctrl", "Nsn1 vout"),
    ("Nsp1 vctrl", "Nsp1 vout"),
    ("Nsn2 sn1", "Nsn2 vctrl"),
    (".subckt pump", ".subckt pump2"),
])
def test_output_devices_not_exactly_one_a_branch_fails(monkeypatch, tmp_path, edit):
    write_netlist(monkeypatch, tmp_path, PUMP_CELL.replace(*edit))
    with pytest.raises(pump.BenchError):
        pump.pump_output_devices()


def test_output_devices_of_project_pump(monkeypatch):
    monkeypatch.setattr(pump, "NETLIST", BENCH.parent.parent / "spice" / "pump.sp", raising=False)
    up, dn = pump.pump_output_devices()
    assert up.startswith("n") and dn.startswith("n") and up != dn


# SOURCES

def test_pwl_edges(monkeypatch):
    monkeypatch.setattr(pump, "VDD", 0.7, raising=False)
    edges = [1 * NS, 5 * NS + 7 * PS]
    fields = [float(value) for value in pump.pwl(edges, 12 * NS).split()]
    time, level = np.array(fields[0::2]), np.array(fields[1::2])
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(12 * NS)

    rising = measure.crossings(time, level, 0.35)
    falling = measure.crossings(time, level, 0.35, edge="falling")
    np.testing.assert_allclose(rising, np.array(edges) + pump.EDGE / 2, rtol=0, atol=1e-15)
    np.testing.assert_allclose(falling, np.array(edges) + pump.T_REF / 2 + pump.EDGE / 2, rtol=0, atol=1e-15)
    assert level.max() == pytest.approx(0.7)


def grid_moments(lines):
    assert lines[0].startswith("Vgrid grid 0 pwl(") and lines[-1].endswith(")")
    assert all(line.startswith("+ ") for line in lines[1:])
    text = " ".join(line.removeprefix("+ ") for line in lines)
    fields = [float(value) for value in text.split("pwl(")[1].rstrip(")").split()]
    assert all(level == 0.0 for level in fields[1::2])
    return np.array(fields[0::2])


def test_grid_covers_each_edge_window():
    edges = [1 * NS, 5 * NS + 0.5 * PS, 9 * NS + 50 * PS]
    moments = grid_moments(pump.grid(edges, 12 * NS))
    assert moments[0] == 0.0 and moments[-1] == pytest.approx(12 * NS)
    inner = moments[1:-1]
    assert np.all(np.diff(inner) > 0)

    # one mark every 1.25 ps from each edge to 200 ps after it, and none elsewhere
    assert pump.EDGE_GRID == pytest.approx(1.25 * PS) and pump.EDGE_WINDOW == pytest.approx(200 * PS)
    for edge in edges:
        inside = inner[(inner > edge - 2 * PS) & (inner < edge + 202 * PS)]
        assert inside.size == 160
        np.testing.assert_allclose(np.diff(inside), 1.25 * PS, rtol=0, atol=1e-18)
        assert abs(inside[0] - edge) <= 0.625 * PS
        assert 198 * PS < inside[-1] - edge < 200 * PS
    assert inner.size == 3 * 160


def test_grid_merges_close_edges():
    # ref and fb 0.5 ps apart share one grid, without marks in between
    moments = grid_moments(pump.grid([1 * NS, 1 * NS + 0.5 * PS], 3 * NS))[1:-1]
    assert moments.size == 160
    np.testing.assert_allclose(np.diff(moments), 1.25 * PS, rtol=0, atol=1e-18)


def test_grid_stays_inside_the_run():
    moments = grid_moments(pump.grid([1 * NS], 1 * NS + 100 * PS))
    assert moments[-1] == pytest.approx(1 * NS + 100 * PS)
    assert np.all(moments[1:-1] < 1 * NS + 100 * PS)
    assert moments.size == 2 + 80


@pytest.mark.parametrize("fine, step, has_grid", [(False, "1.000e-11", True), (True, "1.000e-12", False)])
def test_deck_time_step(monkeypatch, tmp_path, fine, step, has_grid):
    write_netlist(monkeypatch, tmp_path, PUMP_CELL)
    monkeypatch.setattr(pump, "HEADER", tmp_path / "header.sp", raising=False)
    monkeypatch.setattr(pump, "VDD", 0.7, raising=False)
    text, _ = pump.deck("* nominal", tmp_path / "cells.sp", [1 * NS], [1 * NS], 4 * NS, lock=False, fine=fine)
    tran = [line for line in text.splitlines() if line.startswith("tran ")]
    assert tran == [f"tran 5.000e-13 4.000000e-09 0 {step}"]
    assert ("Vgrid grid 0 pwl(" in text) == has_grid


# NGSPICE RUNS

GOOD_LOG = "Circuit: * nominal\nDoing analysis at TEMP = 25\npump_bench_run_end\n"
GOOD_DATA = "time v(vctrl) i(vout)\n0 0.325 0\n1e-12 0.3251 1e-6\n2e-12 0.3252 2e-6\n"


class FakeNgspice:
    """Writes a canned log and data file in place of an ngspice run, one (log, data, code) a call."""

    def __init__(self, monkeypatch, tmp_path, runs):
        self.runs = list(runs)
        self.decks = []
        monkeypatch.setattr(pump, "WORK", tmp_path, raising=False)
        monkeypatch.setattr(pump.subprocess, "run", self.run)

    def run(self, command, cwd, stdout, stderr):
        assert command[:2] == ["ngspice", "-b"]
        deck = Path(cwd) / command[2]
        self.decks.append(deck.read_text())
        report, data, code = self.runs.pop(0)
        stdout.write(report)
        if data is not None:
            deck.with_suffix(".dat").write_text(data)
        return subprocess.CompletedProcess(command, code)


def test_simulate_reads_waveforms(monkeypatch, tmp_path):
    FakeNgspice(monkeypatch, tmp_path, [(GOOD_LOG, GOOD_DATA, 0)])
    waves = pump.simulate_once("nominal", "* nominal\n.end\n")
    np.testing.assert_allclose(waves["i(vout)"], [0, 1e-6, 2e-6])
    np.testing.assert_allclose(waves["time"], [0, 1e-12, 2e-12])


@pytest.mark.parametrize("report, data, code", [
    (GOOD_LOG, GOOD_DATA, 1),
    ("Circuit: * nominal\n", GOOD_DATA, 0),
    (GOOD_LOG + "Error: timestep too small\n", GOOD_DATA, 0),
    ("Error: no such vector @n.xpump.nsp1[ids]\n" + GOOD_LOG, GOOD_DATA, 0),
    (GOOD_LOG.replace("pump_bench_run_end", "tran simulation(s) aborted"), GOOD_DATA, 0),
    (GOOD_LOG, GOOD_DATA.replace("0.3251", "0.40").replace("0 0.325 0", "0 0.40 0"), 0),
])
def test_simulate_bad_run_fails(monkeypatch, tmp_path, report, data, code):
    FakeNgspice(monkeypatch, tmp_path, [(report, data, code)])
    with pytest.raises(pump.BenchError):
        pump.simulate_once("nominal", "* nominal\n.end\n")


@pytest.mark.parametrize("data", [None, "", "time v(vctrl) i(vout)\n0 0.325\n1e-12 abc 1\n"])
def test_simulate_missing_or_garbled_data_fails(monkeypatch, tmp_path, data):
    (tmp_path / "nominal.dat").write_text(GOOD_DATA)  # stale file of an earlier run
    FakeNgspice(monkeypatch, tmp_path, [(GOOD_LOG, data, 0)])
    with pytest.raises(MeasureError):
        pump.simulate_once("nominal", "* nominal\n.end\n")


def test_simulate_retries_operating_point(monkeypatch, tmp_path):
    failed = ("Error: operating point could not be simulated\n", None, 1)
    ngspice = FakeNgspice(monkeypatch, tmp_path, [failed, (GOOD_LOG, GOOD_DATA, 0)])
    waves = pump.simulate("nominal", "* nominal\n.options OPERATING_POINT_AIDS\n.end\n")
    assert waves["v(vctrl)"][0] == pytest.approx(0.325)
    assert [deck.splitlines()[1] for deck in ngspice.decks] == [f".options {aids}" for aids in pump.CONVERGENCE_AIDS[:2]]


def test_simulate_without_operating_point_fails(monkeypatch, tmp_path):
    failed = ("Error: operating point could not be simulated\n", None, 1)
    FakeNgspice(monkeypatch, tmp_path, [failed] * len(pump.CONVERGENCE_AIDS))
    with pytest.raises(pump.BenchError):
        pump.simulate("nominal", "* nominal\n.options OPERATING_POINT_AIDS\n.end\n")


# FIGURES

def line_rows(phases, lock, inphase=(1.0, 1.0), dead=0.0):
    # net charge on a line of unit gain through the lock point, flat within dead/2 of it
    rows = []
    for phase in phases:
        offset = phase - lock
        net = 0.0 if abs(offset) <= dead / 2 else offset - math.copysign(dead / 2, offset)
        up, dn = inphase if phase == 0.0 else (1.0 + max(net, 0.0), 1.0 + max(-net, 0.0))
        rows.append({"phase": phase, "up": up, "dn": dn, "net": net, "output": net,
                     "pfd_power": 80e-6 if phase == 0.0 else math.nan})
    return rows


def test_inphase_pulse_takes_the_longer_branch():
    assert pump.inphase_pulse(line_rows([-2.0, 0.0, 2.0], 0.0, (1.3, 1.7))) == pytest.approx(1.7)
    assert pump.inphase_pulse(line_rows([-2.0, 0.0, 2.0], 0.0, (1.7, 1.3))) == pytest.approx(1.7)


def test_inphase_pulse_without_zero_point_fails():
    with pytest.raises(MeasureError):
        pump.inphase_pulse(line_rows([-2.0, 2.0], 0.0))


class FakeRuns:
    """Stands in for phase_run() with a line through a lock point that depends on the run and vctrl."""

    def __init__(self, monkeypatch, locks, inphase=None, dead=None):
        self.locks, self.inphase, self.dead = locks, inphase or {}, dead or {}
        self.calls = []
        monkeypatch.setattr(pump, "phase_run", self.phase_run)

    def phase_run(self, name, netlist, phases, vctrl=pump.VMID):
        run = name.split("_")[0]
        self.calls.append((name, list(phases), vctrl))
        lock = self.locks[run] if vctrl == pump.VMID else self.locks.get((run, vctrl), self.locks[run])
        return line_rows(phases, lock, self.inphase.get(run, (1.0, 1.0)), self.dead.get(run, 0.0))


def test_window_lock_three_points_around_centre(monkeypatch):
    runs = FakeRuns(monkeypatch, {"seed2": 0.0, ("seed2", 0.45): 2.6})
    assert pump.window_lock("seed2_450mv", Path("n.sp"), 1.4, 0.45) == pytest.approx(2.6, abs=1e-9)
    assert runs.calls == [("seed2_450mv", [-3.0, 1.0, 5.0], 0.45)]


def test_window_lock_widens_once(monkeypatch):
    runs = FakeRuns(monkeypatch, {"seed2": 0.0, ("seed2", 0.2): -9.5})
    assert pump.window_lock("seed2_200mv", Path("n.sp"), 0.2, 0.2) == pytest.approx(-9.5, abs=1e-9)
    assert [call[1] for call in runs.calls] == [[-4.0, 0.0, 4.0], [-20.0, 20.0]]


def test_window_lock_beyond_the_wide_points_fails(monkeypatch):
    FakeRuns(monkeypatch, {"seed2": 0.0, ("seed2", 0.2): -35.0})
    with pytest.raises(MeasureError):
        pump.window_lock("seed2_200mv", Path("n.sp"), 0.0, 0.2)


def no_guard_run():
    raise AssertionError("the guard run is not part of the detector bench")


def run_main(monkeypatch, capsys, locks, inphase=None, dead=None, arguments=()):
    monkeypatch.setattr(pump, "setup", lambda: None)
    monkeypatch.setattr(pump, "NETLIST", Path("cells.sp"), raising=False)
    monkeypatch.setattr(pump, "mismatched_netlist", lambda seed: Path(f"netlist_seed{seed}.sp"))
    runs = FakeRuns(monkeypatch, locks, inphase, dead)
    monkeypatch.setattr(pump, "guard_run", no_guard_run if "--detector" in arguments else lambda: 538.0)
    pump.main(arguments)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures, runs


SEED_NAMES = [f"seed{seed}" for seed in pump.SEEDS]


def test_figures_of_main(monkeypatch, capsys):
    locks = {"nominal": 0.0, **{name: 0.0 for name in SEED_NAMES}}
    figures, runs = run_main(monkeypatch, capsys, locks, {"nominal": (1.3, 1.7)})

    assert set(figures) == {"inphase_pulse_ps", "dead_zone_ps", "linearity_error_pct", "pfd_power_uw",
                            "phase_error_ps", "guard_cut_ps"}
    assert figures["inphase_pulse_ps"] == pytest.approx(1.7, rel=1e-3)
    assert figures["dead_zone_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["phase_error_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["linearity_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pfd_power_uw"] == pytest.approx(80.0, rel=1e-3)
    assert figures["guard_cut_ps"] == pytest.approx(538.0, rel=1e-3)

    # every run at the middle of the window and at both ends
    for run in ["nominal"] + SEED_NAMES:
        assert [call[2] for call in runs.calls if call[0].split("_")[0] == run] == [pump.VMID, *pump.WINDOW]


@pytest.mark.parametrize("order", [1, -1])
def test_main_takes_the_worst_run(monkeypatch, capsys, order):
    names = ["nominal"] + SEED_NAMES
    pulses = dict(zip(names[::order], [(0.2, 0.1), (0.4, 1.9), (0.3, 0.0), (0.5, 0.6), (0.0, 0.7), (1.1, 0.2)]))
    dead = dict(zip(names[::order], [0.0, 0.5, 3.0, 1.0, 0.0, 0.25]))
    locks = dict(zip(names[::order], [0.5, -3.0, 0.0, 4.0, -1.0, 2.0]))
    figures, _ = run_main(monkeypatch, capsys, locks, pulses, dead)
    worst = names[::order][2]
    points = pump.NEAR_ZERO + pump.WIDE if worst == "nominal" else pump.SEED_POINTS
    rows = line_rows(points, 0.0, dead=3.0)
    assert figures["inphase_pulse_ps"] == pytest.approx(1.9, rel=1e-3)
    assert figures["dead_zone_ps"] == pytest.approx(pump.dead_zone(rows, 0.0, pump.slope(rows, pump.GAIN_RANGE)), abs=0.02)
    assert 4.0 < figures["dead_zone_ps"] < 7.0  # flat for 3 ps, so under half the line for about 6 ps
    assert figures["phase_error_ps"] == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("lock", [12.5, -12.5])
def test_lock_point_far_from_zero_gets_more_points(monkeypatch, capsys, lock):
    locks = {"nominal": 0.0, **{name: 0.0 for name in SEED_NAMES}, "seed3": lock}
    figures, runs = run_main(monkeypatch, capsys, locks)
    far = [call for call in runs.calls if call[0] == "seed3_far"]
    side = math.copysign(1.0, lock)
    assert far == [("seed3_far", [12.0 * side + 10.0 * side, 12.0 * side + 20.0 * side], pump.VMID)]
    assert figures["phase_error_ps"] == pytest.approx(12.5, rel=1e-3)
    assert figures["dead_zone_ps"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("vctrl", pump.WINDOW)
@pytest.mark.parametrize("lock", [-7.5, 7.5])
def test_phase_error_at_a_window_end(monkeypatch, capsys, vctrl, lock):
    locks = {"nominal": 0.5, **{name: -1.0 for name in SEED_NAMES}, ("seed4", vctrl): lock}
    figures, _ = run_main(monkeypatch, capsys, locks)
    assert figures["phase_error_ps"] == pytest.approx(7.5, rel=1e-3)


def test_main_without_a_crossing_fails(monkeypatch, capsys):
    locks = {"nominal": 0.0, **{name: 0.0 for name in SEED_NAMES}, "seed3": 300.0}
    with pytest.raises(MeasureError):
        run_main(monkeypatch, capsys, locks)
    assert "=" not in capsys.readouterr().out


# DETECTOR BENCH

def test_detector_figures_only(monkeypatch, capsys):
    locks = {"nominal": 0.0, **{name: 0.0 for name in SEED_NAMES}}
    figures, runs = run_main(monkeypatch, capsys, locks, {"nominal": (1.3, 1.7)}, arguments=["--detector"])
    assert set(figures) == {"inphase_pulse_ps", "dead_zone_ps"}
    assert figures["inphase_pulse_ps"] == pytest.approx(1.7, rel=1e-3)
    assert figures["dead_zone_ps"] == pytest.approx(0.0, abs=1e-9)

    # no window ends, and the nominal devices without the wide points
    assert {call[2] for call in runs.calls} == {pump.VMID}
    assert [call[1] for call in runs.calls if call[0] == "nominal"] == [pump.NEAR_ZERO]
    assert sorted(call[0] for call in runs.calls) == sorted(["nominal"] + SEED_NAMES)


@pytest.mark.parametrize("order", [1, -1])
def test_detector_takes_the_worst_run(monkeypatch, capsys, order):
    names = ["nominal"] + SEED_NAMES
    pulses = dict(zip(names[::order], [(0.2, 0.1), (0.4, 1.9), (0.3, 0.0), (0.5, 0.6), (0.0, 0.7), (1.1, 0.2)]))
    dead = dict(zip(names[::order], [0.0, 0.5, 3.0, 1.0, 0.0, 0.25]))
    locks = dict(zip(names[::order], [0.5, -3.0, 0.0, 4.0, -1.0, 2.0]))
    figures, _ = run_main(monkeypatch, capsys, locks, pulses, dead, arguments=["--detector"])
    assert figures["inphase_pulse_ps"] == pytest.approx(1.9, rel=1e-3)
    assert 4.0 < figures["dead_zone_ps"] < 7.0


@pytest.mark.parametrize("lock", [12.5, -12.5])
def test_detector_far_lock_point_gets_more_points(monkeypatch, capsys, lock):
    locks = {"nominal": 0.0, **{name: 0.0 for name in SEED_NAMES}, "seed3": lock}
    figures, runs = run_main(monkeypatch, capsys, locks, arguments=["--detector"])
    side = math.copysign(1.0, lock)
    assert [call for call in runs.calls if call[0] == "seed3_far"] == [
        ("seed3_far", [12.0 * side + 10.0 * side, 12.0 * side + 20.0 * side], pump.VMID)]
    assert figures["dead_zone_ps"] == pytest.approx(0.0, abs=0.02)


def test_detector_without_a_crossing_fails(monkeypatch, capsys):
    locks = {"nominal": 0.0, **{name: 0.0 for name in SEED_NAMES}, "seed3": 300.0}
    with pytest.raises(MeasureError):
        run_main(monkeypatch, capsys, locks, arguments=["--detector"])
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("arguments", [["--detect"], ["--detector", "tt"]])
def test_unknown_argument_fails(monkeypatch, capsys, arguments):
    locks = {"nominal": 0.0, **{name: 0.0 for name in SEED_NAMES}}
    with pytest.raises(pump.BenchError):
        run_main(monkeypatch, capsys, locks, arguments=arguments)
    assert "=" not in capsys.readouterr().out


def test_script_without_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_script_with_missing_files_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(tmp_path / "header.sp"), SIGNOFF_NETLIST=str(tmp_path / "cells.sp"),
                       SIGNOFF_DIR=str(tmp_path / "work"), SIGNOFF_VDD="0.7")
    run = subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert "missing file" in run.stderr
