import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import loop
import measure
from loop import BenchError
from measure import MeasureError

PS = 1e-12
NS = 1e-9
VDD = 0.7
BENCH = Path(loop.__file__).resolve()


# WAVEFORM BUILDERS

def clock(edges, last_period=loop.T_REF):
    # rising 50% points exactly at edges, falling half way to the next edge
    edges = np.asarray(edges, dtype=float)
    follow = np.append(edges[1:], edges[-1] + last_period)
    times, values = [0.0], [0.0]
    for edge, after in zip(edges, follow):
        fall = edge + (after - edge) / 2
        times += [edge - loop.EDGE / 2, edge + loop.EDGE / 2, fall - loop.EDGE / 2, fall + loop.EDGE / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(values)


def sample(stop, clocks, grid_step=None, analog=None):
    # clocks: vector -> edge list, analog: vector -> function of time
    pieces = [[0.0, stop]]
    shapes = {}
    for vector, edges in clocks.items():
        edges = np.asarray(edges, dtype=float)
        edges = edges[edges < stop - loop.EDGE]
        shapes[vector] = clock(edges)
        pieces.append(shapes[vector][0])
    if grid_step:
        pieces.append(np.arange(0.0, stop, grid_step))
    time = np.unique(np.concatenate(pieces))
    time = time[(time >= 0) & (time <= stop)]
    data = {"time": time}
    for vector, (corner_times, corner_values) in shapes.items():
        data[vector] = np.interp(time, corner_times, corner_values)
    for vector, function in (analog or {}).items():
        data[vector] = function(time)
    return data


def write_wrdata(path, vectors, data):
    columns = [data["time"]] + [data.get(vector, np.zeros_like(data["time"])) for vector in vectors]
    np.savetxt(path, np.column_stack(columns), fmt="%.15e", header=" ".join(["time"] + vectors), comments="")


class FakeLoop:
    """Stands in for simulate(), writing the data file (or for an operating point the log) a scenario gives."""

    def __init__(self, monkeypatch, tmp_path, scenarios, cpu=10.0):
        self.scenarios = scenarios
        self.cpu = cpu
        self.ref_edges = None
        self.runs = []
        self.decks = {}
        monkeypatch.setattr(loop, "WORK", tmp_path, raising=False)
        monkeypatch.setattr(loop, "VDD", VDD, raising=False)
        monkeypatch.setattr(loop, "HEADER", tmp_path / "header.sp", raising=False)
        monkeypatch.setattr(loop, "NETLIST", tmp_path / "cells.sp", raising=False)
        monkeypatch.setattr(loop, "NOTES", [])
        monkeypatch.setattr(loop, "simulate", self.simulate)
        original = loop.reference_pwl

        def reference_pwl(edges, delay):
            self.ref_edges = np.array(edges)
            return original(edges, delay)
        monkeypatch.setattr(loop, "reference_pwl", reference_pwl)

    def simulate(self, name, lines):
        self.runs.append(name)
        self.decks[name] = lines
        if not any(line.startswith("tran ") for line in lines):
            (loop.WORK / f"{name}.log").write_text(self.scenarios[name](self, None))
            return self.cpu
        tran = next(line for line in lines if line.startswith("tran "))
        stop = float(tran.split()[2])
        vectors = next(line for line in lines if line.startswith("save ")).split()[1:]
        data = self.scenarios[name](self, stop)
        if data is not None:
            write_wrdata(loop.WORK / f"{name}.txt", vectors, data)
        return self.cpu


# LOCK ERROR AND SPUR OF THE SETTLING RUN

VLOCK = 0.331
GAIN = 6.0e9
MODEL = {"table": [(0.2, 3.2e9), (0.45, 4.7e9)], "vlock": VLOCK, "gain": GAIN, "cin": 0.6e-15,
         "pclk_delay": 20 * PS, "fb_delay": 30 * PS}
REF_DELAY = 15 * PS
DRY_FB = 1.3 * NS + loop.T_REF * np.arange(3)


def settle_dry(fake, stop):
    ref = loop.DRY_FIRST + REF_DELAY + loop.T_REF * np.arange(4)
    return sample(stop, {"v(ref)": ref, "v(fb)": DRY_FB},
                  analog={"v(vctrl)": lambda time: np.full_like(time, VLOCK)})


def kept_reference(fake):
    return fake.ref_edges[fake.ref_edges < loop.SETTLE_TIME - loop.T_REF / 2]


def settle_errors(count, last):
    # a decaying step, then the last cycles as given (ps), keyed from the end
    errors = 100 * PS * np.exp(-np.arange(count) / 8.0)
    errors[-loop.LAST_CYCLES - 5:] = 0.5 * PS
    for index, value in last.items():
        errors[index] = value * PS
    return errors


def settle_scenario(last, ripple=0.0, ripple_before=0.0):
    def settle(fake, stop):
        ref = fake.ref_edges[fake.ref_edges < stop]
        kept = kept_reference(fake)
        errors = settle_errors(kept.size, last)
        fb = np.concatenate((kept + errors, ref[kept.size:] + 0.5 * PS))
        window = kept[-loop.LAST_CYCLES] - loop.T_REF / 2

        def vctrl(time):
            amplitude = np.where(time < window, ripple_before, ripple)
            return VLOCK + amplitude * np.sin(2 * math.pi * loop.F_REF * (time - window))
        return sample(stop, {"v(ref)": ref, "v(fb)": fb}, grid_step=10 * PS if ripple else None,
                      analog={"v(vctrl)": vctrl, "v(vc1)": lambda time: np.full_like(time, VLOCK)})
    return settle


def run_settle(monkeypatch, tmp_path, settle):
    fake = FakeLoop(monkeypatch, tmp_path, {"settle_dry": settle_dry, "settle": settle})
    result = loop.settle_run(MODEL, {"xpll.vctrl": VLOCK})
    return fake, result


@pytest.mark.parametrize("last, worst", [
    ({-21: 9.0, -20: 4.5, -8: -3.5}, 4.5),
    ({-21: -9.0, -20: -3.5, -1: 4.5}, 4.5),
    ({-12: -4.5, -3: 3.5}, 4.5),
    ({-12: 3.5, -3: -4.5}, 4.5),
    ({-12: 4.5, -3: -3.5}, 4.5),
])
def test_settle_lock_error_over_last_cycles(monkeypatch, tmp_path, last, worst):
    fake, (error, _) = run_settle(monkeypatch, tmp_path, settle_scenario(last, ripple=1e-4))
    assert fake.runs == ["settle_dry", "settle"]
    assert error == pytest.approx(worst, abs=0.01)


def test_settle_reference_steps_100ps_ahead(monkeypatch, tmp_path):
    fake, _ = run_settle(monkeypatch, tmp_path, settle_scenario({}, ripple=1e-4))
    assert fake.ref_edges[0] == pytest.approx(DRY_FB[0] - 100 * PS, abs=1e-15)
    np.testing.assert_allclose(np.diff(fake.ref_edges), loop.T_REF, rtol=0, atol=1e-15)
    assert fake.ref_edges[-1] > loop.SETTLE_TIME - 1.5 * loop.T_REF


def test_settle_spur_from_ripple_over_last_cycles(monkeypatch, tmp_path):
    # 0.1 mV at 250 MHz through 6 GHz/V gives beta = 2.4e-3, so -58.4 dBc
    ripple = 1e-4
    _, (_, spur) = run_settle(monkeypatch, tmp_path, settle_scenario({}, ripple=ripple, ripple_before=10 * ripple))
    expected = 20 * math.log10(GAIN * ripple / loop.F_REF / 2)
    assert expected == pytest.approx(-58.42, abs=0.01)
    assert spur == pytest.approx(expected, abs=0.05)


def test_settle_missing_feedback_edge_fails(monkeypatch, tmp_path):
    scenario = settle_scenario({}, ripple=1e-4)

    def settle(fake, stop):
        data = scenario(fake, stop)
        gap = kept_reference(fake)[-5]
        data["v(fb)"][(data["time"] > gap - 1.9 * NS) & (data["time"] < gap + 2.5 * NS)] = 0.0
        return data
    with pytest.raises(MeasureError):
        run_settle(monkeypatch, tmp_path, settle)


def test_settle_truncated_run_fails(monkeypatch, tmp_path):
    scenario = settle_scenario({}, ripple=1e-4)

    def settle(fake, stop):
        return scenario(fake, stop - 3 * NS)
    with pytest.raises(BenchError):
        run_settle(monkeypatch, tmp_path, settle)


@pytest.mark.parametrize("text", [None, "", "time v(ref) v(fb)\n0 0 0\n1e-12 0.7 abc\n"])
def test_settle_missing_or_garbled_data_fails(monkeypatch, tmp_path, text):
    def settle(fake, stop):
        if text is not None:
            (tmp_path / "settle.txt").write_text(text)
        return None
    with pytest.raises(MeasureError):
        run_settle(monkeypatch, tmp_path, settle)


def test_settle_start_away_from_preset_fails(monkeypatch, tmp_path):
    scenario = settle_scenario({}, ripple=1e-4)

    def settle(fake, stop):
        data = scenario(fake, stop)
        data["v(vctrl)"] = data["v(vctrl)"] + 0.02
        return data
    with pytest.raises(BenchError):
        run_settle(monkeypatch, tmp_path, settle)


# LOCK ERROR AND SPUR OF THE FULL TRANSISTOR RUN

FULL_DRY = {"fb": DRY_FB, "delay": REF_DELAY, "ready": 0.0, "frequency": loop.F_OUT}


def full_scenario(last, wobble, final=1.0):
    # clkp at 16 times the feedback with a time error of wobble (s peak) at 250 MHz, final times that in the last cycle
    def full(fake, stop):
        ref = fake.ref_edges[fake.ref_edges < stop]
        kept = kept_reference(fake)
        errors = settle_errors(kept.size, last)
        fb = np.concatenate((kept + errors, ref[kept.size:] + 0.5 * PS))
        count = int((stop - fb[0]) / (loop.T_REF / loop.DIVIDE)) - 2
        ideal = fb[0] - 40 * PS + np.arange(count) * loop.T_REF / loop.DIVIDE
        amplitude = np.where(ideal >= kept[-2], final * wobble, wobble)
        fake.clk = ideal + amplitude * np.sin(2 * math.pi * loop.F_REF * ideal + 0.3)
        return sample(stop, {"v(ref)": ref, "v(fb)": fb, "v(xpll.clkp)": fake.clk})
    return full


@pytest.mark.parametrize("last, worst", [
    ({-21: 9.0, -20: 4.5, -8: -3.5}, 4.5),
    ({-12: 3.5, -1: -4.5}, 4.5),
    ({-12: -3.5, -1: 4.5}, 4.5),
])
def test_full_lock_error_and_spur(monkeypatch, tmp_path, last, worst):
    # 0.2 ps at a 250 ps period is beta = 5.03e-3, so -52.0 dBc
    wobble = 0.2 * PS
    fake = FakeLoop(monkeypatch, tmp_path, {"full": full_scenario(last, wobble)})
    error, spur = loop.full_run(3, {}, FULL_DRY)
    expected = 20 * math.log10(2 * math.pi * wobble / (loop.T_REF / loop.DIVIDE) / 2)
    assert fake.ref_edges[0] == pytest.approx(DRY_FB[0] - 100 * PS, abs=1e-15)
    assert error == pytest.approx(worst, abs=0.01)
    assert spur == pytest.approx(expected, abs=0.1)


def test_full_spur_window_is_last_19_cycles(monkeypatch, tmp_path):
    fake = FakeLoop(monkeypatch, tmp_path, {"full": full_scenario({}, 0.2 * PS, final=4.0)})
    _, spur = loop.full_run(3, {}, FULL_DRY)
    kept = kept_reference(fake)
    expected = measure.reference_spur_from_edges(fake.clk, loop.F_REF, kept[-20], 19)
    shorter = measure.reference_spur_from_edges(fake.clk, loop.F_REF, kept[-20], 18)
    assert abs(expected - shorter) > 0.5
    assert spur == pytest.approx(expected, abs=0.05)


def test_full_clock_at_wrong_multiple_fails(monkeypatch, tmp_path):
    scenario = full_scenario({}, 0.2 * PS)

    def full(fake, stop):
        data = scenario(fake, stop)
        data["v(xpll.clkp)"] = np.zeros_like(data["time"])
        return data
    FakeLoop(monkeypatch, tmp_path, {"full": full})
    with pytest.raises(MeasureError):
        loop.full_run(3, {}, FULL_DRY)


# TEN TRANSISTOR CYCLES

STEP_DRY = {"fb": 1.3 * NS + loop.T_REF * np.arange(6), "delay": REF_DELAY, "ready": 6 * NS,
            "frequency": loop.F_OUT}


def step_scenario(first, last, vc1_slope, counts=None, drop=None):
    # phase error from first to last (ps) over the ten cycles, vc1 slope in V/s
    def step(fake, stop):
        ref = fake.ref_edges
        early = ref.size - (loop.TRANSISTOR_CYCLES + 1)
        errors = np.linspace(first, last, loop.TRANSISTOR_CYCLES + 1) * PS
        fb = np.concatenate((ref[:early], ref[early:] + errors))
        periods = list(counts or [loop.DIVIDE] * loop.TRANSISTOR_CYCLES)
        periods = [loop.DIVIDE] * early + periods
        clk = []
        for index, size in enumerate(periods):
            spacing = (fb[index + 1] - fb[index]) / size
            clk += list(fb[index] + (np.arange(size) + 0.3) * spacing)
        clk = [edge for edge in clk if edge > 10 * PS]
        if drop is not None:
            fb = np.delete(fb, early + drop)
        return sample(stop, {"v(ref)": ref, "v(fb)": fb, "v(xpll.clkp)": clk},
                      analog={"v(xpll.vc1)": lambda time: 0.33 + vc1_slope * time})
    return step


def run_step(monkeypatch, tmp_path, scenario):
    fake = FakeLoop(monkeypatch, tmp_path, {"step": scenario})
    return fake, loop.step_run(3, {}, STEP_DRY)


def test_step_reference_placed_40ps_ahead(monkeypatch, tmp_path):
    fake, _ = run_step(monkeypatch, tmp_path, step_scenario(40.0, 28.0, 1e5))
    # feedback before the ready time gets reference edges of its own at zero offset
    np.testing.assert_allclose(fake.ref_edges[:2], STEP_DRY["fb"][:2], rtol=0, atol=1e-15)
    assert fake.ref_edges[2] == pytest.approx(STEP_DRY["fb"][2] - 40 * PS, abs=1e-15)
    assert fake.ref_edges.size == 2 + loop.TRANSISTOR_CYCLES + 1


@pytest.mark.parametrize("first, last, slope, right", [
    (40.0, 28.0, 1e5, True),
    (40.0, 28.0, 0.0, False),
    (40.0, 28.0, -1e5, False),
    (40.0, 52.0, -1e5, False),
    (40.0, 52.0, 0.0, False),
    (-40.0, -28.0, -1e5, True),
    (-40.0, -28.0, 0.0, False),
    (-40.0, -28.0, 1e5, False),
    (-40.0, -52.0, 1e5, False),
    (-40.0, -52.0, 0.0, False),
])
def test_step_correction_sign(monkeypatch, tmp_path, first, last, slope, right):
    _, (counted, correction, right_sign) = run_step(monkeypatch, tmp_path, step_scenario(first, last, slope))
    assert counted
    assert correction == pytest.approx(last - first, abs=0.05)
    assert right_sign == right


@pytest.mark.parametrize("first, last, slope", [(40.0, 52.0, 1e5), (-40.0, -52.0, -1e5)])
def test_step_growing_error_fails_whatever_vc1_does(monkeypatch, tmp_path, first, last, slope):
    _, (_, _, right_sign) = run_step(monkeypatch, tmp_path, step_scenario(first, last, slope))
    assert not right_sign


@pytest.mark.parametrize("counts, expected", [
    ([16] * 10, True),
    ([15] + [16] * 9, False),
    ([16] * 9 + [17], False),
    ([16] * 4 + [15, 17] + [16] * 4, False),
])
def test_step_count(monkeypatch, tmp_path, counts, expected):
    _, (counted, _, _) = run_step(monkeypatch, tmp_path, step_scenario(40.0, 28.0, 1e5, counts=counts))
    assert counted == expected


def test_step_missing_feedback_edge_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasureError):
        run_step(monkeypatch, tmp_path, step_scenario(40.0, 28.0, 1e5, drop=5))


def test_step_truncated_run_fails(monkeypatch, tmp_path):
    scenario = step_scenario(40.0, 28.0, 1e5)
    with pytest.raises(BenchError):
        run_step(monkeypatch, tmp_path, lambda fake, stop: scenario(fake, stop - 2 * NS))


# COUNT CHECK

def feedback_and_clock(counts):
    fb = 1 * NS + loop.T_REF * np.arange(len(counts) + 1)
    clk = np.concatenate([fb[index] + (np.arange(size) + 0.5) * loop.T_REF / size for index, size in enumerate(counts)])
    return clk, fb


@pytest.mark.parametrize("counts, expected", [
    ([16] * 10, True),
    ([16], True),
    ([16] * 5 + [15] + [16] * 4, False),
    ([17] + [16] * 9, False),
    ([16] * 9 + [15], False),
    ([8] * 10, False),
    ([32] * 10, False),
])
def test_count_ok(counts, expected):
    assert loop.count_ok(*feedback_and_clock(counts)) == expected


def test_count_edge_on_feedback_edge_counts_once():
    fb = 1 * NS + loop.T_REF * np.arange(3)
    clk = fb[0] + np.arange(32) * loop.T_REF / 16
    assert loop.count_ok(clk, fb)


@pytest.mark.parametrize("fb", [np.array([1 * NS]), np.array([])])
def test_count_without_whole_period_fails(fb):
    with pytest.raises(BenchError):
        loop.count_ok(np.arange(20) * 250 * PS, fb)


def test_count_without_clock_fails():
    assert not loop.count_ok(np.array([]), 1 * NS + loop.T_REF * np.arange(4))


# DIVIDER DELAYS AND REFERENCE SCHEDULE

def test_divider_delays():
    clk = 1 * NS + np.arange(200) * 250 * PS
    pclk = clk[::2] + 30 * PS
    fb = pclk[::8] + 45 * PS
    pclk_delay, fb_delay = loop.divider_delays(clk, pclk, fb)
    assert pclk_delay == pytest.approx(30 * PS, abs=1e-16)
    assert fb_delay == pytest.approx(45 * PS, abs=1e-16)


def test_schedule_without_regular_feedback_fails():
    fb = 1 * NS + np.cumsum([4, 3, 5, 4.5, 3.5]) * NS
    with pytest.raises(BenchError):
        loop.reference_schedule(fb, 40 * PS, 11, REF_DELAY)


def test_schedule_with_feedback_too_early_fails():
    fb = 20 * PS + loop.T_REF * np.arange(6)
    with pytest.raises(BenchError):
        loop.reference_schedule(fb, 40 * PS, 11, REF_DELAY, ready=2 * NS)


# RING FIT AND PRESET

def linear_rings(crossing_of_band6, gain=GAIN):
    # band b reaches 4.0 GHz at crossing_of_band6 + 30 mV per band step
    def frequency(band, point):
        crossing = crossing_of_band6 + 0.03 * (band - 6)
        return loop.F_OUT + gain * (point - crossing)
    return frequency


def fit_with(monkeypatch, frequency):
    calls = []

    def fit_point(band, point):
        calls.append((band, point))
        return frequency(band, point)
    monkeypatch.setattr(loop, "FITTED", {})
    monkeypatch.setattr(loop, "fit_point", fit_point)
    monkeypatch.setattr(loop, "log", lambda text: None)
    return calls


OP_LOG = "vctrl = 3.250000e-01\nibias_pump = 3.1e-01\nclkp = 3.5e-01\nxring.s1p = 3.5e-01\nloop_bench_run_end\n"


def ring_scenario(early, late):
    # clkp at early (Hz) up to the settling time of the fit, late after it
    def ring(fake, stop):
        before = np.arange(0.2 * NS, loop.FIT_SETTLE, 1 / early)
        after = before[-1] + np.arange(1, int((stop - before[-1]) * late)) / late
        return sample(stop, {"v(clkp)": np.concatenate((before, after))})
    return ring


def test_fit_point_measures_after_settling(monkeypatch, tmp_path):
    fake = FakeLoop(monkeypatch, tmp_path, {"fit_band6_3250_op": lambda fake, stop: OP_LOG,
                                            "fit_band6_3250": ring_scenario(3.0e9, 4.0e9)})
    assert loop.fit_point(6, 0.325) == pytest.approx(4.0e9, rel=1e-6)
    assert fake.runs == ["fit_band6_3250_op", "fit_band6_3250"]

    # swinging nodes start from zero except the kick on the first stage
    starts = [line for line in fake.decks["fit_band6_3250"] if line.startswith(".ic")]
    assert ".ic v(vctrl)=3.250000e-01" in starts
    assert ".ic v(xring.s1p)=1.000000e-01" in starts
    assert not any("v(clkp)" in line for line in starts)


def test_fit_point_without_oscillation_fails(monkeypatch, tmp_path):
    FakeLoop(monkeypatch, tmp_path, {"fit_band6_3250_op": lambda fake, stop: OP_LOG,
                                     "fit_band6_3250": lambda fake, stop: sample(stop, {})})
    with pytest.raises(MeasureError):
        loop.fit_point(6, 0.325)


@pytest.mark.parametrize("crossing", [0.331, 0.319])
def test_fit_known_crossing(monkeypatch, crossing):
    fit_with(monkeypatch, linear_rings(crossing))
    band, table, vlock, gain = loop.fit_ring()
    assert band == 6
    assert vlock == pytest.approx(crossing, abs=1e-6)
    assert gain == pytest.approx(GAIN, rel=1e-6)
    points = [point for point, _ in table]
    assert points == sorted(points) and len(points) == len(loop.FIT_POINTS) + 1
    for point, frequency in table:
        assert frequency == pytest.approx(linear_rings(crossing)(6, point), rel=1e-9)


def test_fit_secant_step_on_curved_ring(monkeypatch):
    # frequency curved in vctrl, 4.0 GHz exactly at 0.34 V in band 6
    def frequency(band, point):
        shifted = point - 0.04 * (band - 6)
        return 5.6e7 + 1.5e10 * shifted - 1.0e10 * shifted ** 2
    assert frequency(6, 0.34) == pytest.approx(4.0e9, rel=1e-12)
    fit_with(monkeypatch, frequency)
    band, _, vlock, _ = loop.fit_ring()
    assert band == 6
    assert vlock == pytest.approx(0.34, abs=0.2e-3)


def test_fit_every_band_too_slow_takes_band_0(monkeypatch):
    fit_with(monkeypatch, linear_rings(0.60))
    band, _, vlock, _ = loop.fit_ring()
    assert band == 0
    assert vlock == pytest.approx(0.42, abs=1e-6)


def test_fit_falling_ring_fails(monkeypatch):
    fit_with(monkeypatch, lambda band, point: 4.0e9 - GAIN * (point - 0.331) - 1e8 * (band - 6))
    with pytest.raises(BenchError):
        loop.fit_ring()


@pytest.mark.parametrize("target, expected", [(4.0e9, 0.3), (3.0e9, 0.1), (5.25e9, 0.425)])
def test_crossing_voltage(target, expected):
    points = [0.2, 0.3, 0.4]
    frequencies = [3.5e9, 4.0e9, 5.0e9]
    assert loop.crossing_voltage(points, frequencies, target) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("frequencies", [[3.5e9, 3.5e9, 5.0e9], [5.0e9, 4.0e9, 3.5e9]])
def test_crossing_voltage_not_rising_fails(frequencies):
    with pytest.raises(BenchError):
        loop.crossing_voltage([0.2, 0.3, 0.4], frequencies, 4.0e9)


def test_crossing_voltage_nan_fails():
    with pytest.raises((BenchError, MeasureError)):
        loop.crossing_voltage([0.2, 0.3, 0.4], [3.5e9, math.nan, 5.0e9], 4.0e9)


# NGSPICE RUNS

GOOD_LOG = "Circuit: loop bench dry\nTransient analysis time = 40.5\nTransient analysis time = 86.4\nloop_bench_run_end\n"


class FakeNgspice:
    """Writes a canned log in place of an ngspice run, one (log, code) a call."""

    def __init__(self, monkeypatch, tmp_path, runs):
        self.runs = list(runs)
        self.decks = []
        monkeypatch.setattr(loop, "WORK", tmp_path, raising=False)
        monkeypatch.setattr(loop, "TIMES", {})
        monkeypatch.setattr(loop, "AIDS_USED", {})
        monkeypatch.setattr(loop, "log", lambda text: None)
        monkeypatch.setattr(loop.subprocess, "run", self.run)

    def run(self, command, cwd, stdout, stderr):
        assert command[:2] == ["ngspice", "-b"]
        self.decks.append((Path(cwd) / command[2]).read_text())
        report, code = self.runs.pop(0)
        stdout.write(report)
        return subprocess.CompletedProcess(command, code)


def test_simulate_reads_last_cpu_time(monkeypatch, tmp_path):
    FakeNgspice(monkeypatch, tmp_path, [(GOOD_LOG, 0)])
    assert loop.simulate("dry", ["* loop bench dry", ".end"]) == pytest.approx(86.4)


@pytest.mark.parametrize("report, code", [
    (GOOD_LOG, 1),
    (GOOD_LOG.replace("loop_bench_run_end\n", ""), 0),
    (GOOD_LOG + "doAnalyses: TRAN:  Timestep too small\n", 0),
    (GOOD_LOG.replace("loop_bench_run_end", "tran simulation(s) aborted"), 0),
    ("Error: no such vector v(xpll.clkp)\n" + GOOD_LOG, 0),
    ("Warning: IC on non-existent node xpll.xring.s1p\n" + GOOD_LOG, 0),
])
def test_simulate_bad_run_fails(monkeypatch, tmp_path, report, code):
    FakeNgspice(monkeypatch, tmp_path, [(report, code)])
    with pytest.raises(BenchError):
        loop.simulate("dry", ["* loop bench dry", ".end"])


def test_simulate_retries_operating_point(monkeypatch, tmp_path):
    failed = ("Error: operating point could not be simulated\n", 1)
    ngspice = FakeNgspice(monkeypatch, tmp_path, [failed, failed, (GOOD_LOG, 0)])
    lines = ["* loop bench dry", ".options method=trap", ".end"]
    assert loop.simulate_converged("dry", lines) == pytest.approx(86.4)
    assert [deck.splitlines()[1] for deck in ngspice.decks] == [
        ".options method=trap", f".options method=trap {loop.CONVERGENCE_AIDS[1]}",
        f".options method=trap {loop.CONVERGENCE_AIDS[2]}"]
    assert loop.AIDS_USED == {"dry": loop.CONVERGENCE_AIDS[2]}


def test_simulate_without_operating_point_fails(monkeypatch, tmp_path):
    failed = ("Error: operating point could not be simulated\n", 1)
    FakeNgspice(monkeypatch, tmp_path, [failed] * len(loop.CONVERGENCE_AIDS))
    with pytest.raises(BenchError):
        loop.simulate_converged("dry", ["* loop bench dry", ".options method=trap", ".end"])


def test_solve_reads_node_voltages(monkeypatch, tmp_path):
    report = "vctrl = 3.310000e-01\nxpll.xbias.nbias = 2.5e-01\nloop_bench_run_end\n"
    FakeNgspice(monkeypatch, tmp_path, [(report, 0)])
    assert loop.solve("start", ["* loop bench start"]) == {"vctrl": 0.331, "xpll.xbias.nbias": 0.25}


def test_solve_without_node_voltages_fails(monkeypatch, tmp_path):
    FakeNgspice(monkeypatch, tmp_path, [("loop_bench_run_end\n", 0)])
    with pytest.raises(BenchError):
        loop.solve("start", ["* loop bench start"])


def test_dry_run_without_cpu_time_fails(monkeypatch, tmp_path):
    FakeNgspice(monkeypatch, tmp_path, [("loop_bench_run_end\n", 0)])
    monkeypatch.setattr(loop, "VDD", VDD, raising=False)
    monkeypatch.setattr(loop, "HEADER", tmp_path / "header.sp", raising=False)
    monkeypatch.setattr(loop, "NETLIST", tmp_path / "cells.sp", raising=False)
    with pytest.raises(BenchError):
        loop.dry_run("dry", 6, {"xpll.vctrl": VLOCK})


# FIGURES AND DECISIONS OF MAIN

def run_main(monkeypatch, tmp_path, capsys, cpu, step=(True, -12.0, True), argv=()):
    calls = []
    monkeypatch.setattr(loop, "setup", lambda: None)
    monkeypatch.setattr(loop, "DRY_TIME", 24e-9)  # the CPU figures below are per 24 ns
    monkeypatch.setattr(loop, "WORK", tmp_path, raising=False)
    monkeypatch.setattr(loop, "CORNER", "tt", raising=False)
    monkeypatch.setattr(loop, "NOTES", [])
    monkeypatch.setattr(loop, "TIMES", {})
    monkeypatch.setattr(loop, "log", lambda text: None)
    monkeypatch.setattr(sys, "argv", ["loop.py", *argv])
    monkeypatch.setattr(loop, "fit_ring", lambda: (6, [(0.3, 3.85e9), (0.35, 4.15e9)], VLOCK, GAIN))
    monkeypatch.setattr(loop, "operating_point", lambda band, vlock: {"xpll.vctrl": vlock, "xpll.vc1": vlock})
    clk = 1 * NS + np.arange(64) * 250 * PS

    def dry_run(name, band, start):
        calls.append((name, start["xpll.vctrl"]))
        return cpu, {"fb": clk[::16], "clk": clk, "pclk": clk[::2], "delay": REF_DELAY, "ready": 0.0,
                     "frequency": 4.003e9}

    def full_run(band, start, dry):
        calls.append(("full", None))
        return 2.5, -61.0

    def settle_run(model, start):
        calls.append(("settle", model["vlock"]))
        return 1.5, -55.0

    def step_run(band, start, dry):
        calls.append(("step", start["xpll.vctrl"]))
        return step

    monkeypatch.setattr(loop, "dry_run", dry_run)
    monkeypatch.setattr(loop, "full_run", full_run)
    monkeypatch.setattr(loop, "settle_run", settle_run)
    monkeypatch.setattr(loop, "step_run", step_run)
    error = None
    try:
        loop.main()
    except BenchError as raised:
        error = raised
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures, calls, error


def test_cheap_run_goes_full(monkeypatch, tmp_path, capsys):
    # 28.8 s over 24 ns is 1.2 s/ns, so 10 minutes for 500 ns
    figures, calls, error = run_main(monkeypatch, tmp_path, capsys, 28.8)
    assert error is None
    assert figures["cpu_s_per_ns"] == pytest.approx(1.2, rel=1e-5)
    assert figures["full_run_min"] == pytest.approx(10.0, rel=1e-5)
    assert figures["lock_error_ps"] == pytest.approx(2.5)
    assert figures["spur_dbc"] == pytest.approx(-61.0)
    assert [name for name, _ in calls] == ["dry", "full"]
    assert "split into settling and transistor runs: no" in (tmp_path / "loop_report.txt").read_text()


@pytest.mark.parametrize("cpu, split", [(86.0, False), (86.8, True), (96.0, True)])
def test_split_at_30_minutes(monkeypatch, tmp_path, capsys, cpu, split):
    figures, calls, _ = run_main(monkeypatch, tmp_path, capsys, cpu)
    assert figures["full_run_min"] == pytest.approx(cpu / 24 * 500 / 60, rel=1e-5)
    assert ("full" not in [name for name, _ in calls]) == split


def test_full_option_overrides_split(monkeypatch, tmp_path, capsys):
    figures, calls, _ = run_main(monkeypatch, tmp_path, capsys, 96.0, argv=["--full"])
    assert [name for name, _ in calls] == ["dry", "full"]
    assert figures["lock_error_ps"] == pytest.approx(2.5)


def test_split_run_figures_and_trim(monkeypatch, tmp_path, capsys):
    figures, calls, error = run_main(monkeypatch, tmp_path, capsys, 96.0)
    assert error is None
    assert figures["full_run_min"] == pytest.approx(33.3333, rel=1e-5)
    assert figures["settle_lock_error_ps"] == pytest.approx(1.5)
    assert figures["lock_error_ps"] == pytest.approx(1.5)
    assert figures["tr_count_ok"] == 1
    assert figures["tr_correction_ps"] == pytest.approx(-12.0)
    assert figures["spur_dbc"] == pytest.approx(-55.0)
    # 3 MHz fast at 6 GHz/V trims vctrl down by 0.5 mV, the settling run keeps the fitted preset
    trims = dict(calls)
    assert trims["dry_trim"] == pytest.approx(VLOCK - 0.5e-3, abs=1e-9)
    assert trims["step"] == pytest.approx(VLOCK - 0.5e-3, abs=1e-9)
    assert trims["settle"] == pytest.approx(VLOCK)


@pytest.mark.parametrize("step", [(False, -12.0, True), (True, 12.0, False), (False, 12.0, False)])
def test_no_lock_error_when_step_fails(monkeypatch, tmp_path, capsys, step):
    figures, _, error = run_main(monkeypatch, tmp_path, capsys, 96.0, step=step)
    assert isinstance(error, BenchError)
    assert "lock_error_ps" not in figures
    assert figures["tr_count_ok"] == (1 if step[0] else 0)


def test_script_without_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "=" not in run.stdout
