import importlib.util
import math
import os
import shutil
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
SMALL_PARAMS = loop.ROOT / "tests/cases/model_params_small.txt"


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


# the nodes a fake loop deck lists, in ngspice's display format
DECK_NODES = ("vdd", "refsrc", "ref", "fb", "xpll.vctrl", "xpll.vc1", "xpll.xpump.ps", "xpll.xring.s1p",
              "xpll.xcounters.a_long_node_name_past_the_column")


def node_listing(nodes):
    lines = [f"    {node:<20}: voltage, real, 24 long" for node in nodes]
    lines += ["    n.xpll.xpump.nsp2#di: voltage, real, 24 long", "    vdd#branch          : current, real, 24 long",
              "    time                : time, real, 24 long [default scale]", "loop_bench_run_end"]
    return "\n".join(lines) + "\n"


class FakeLoop:
    """Stands in for simulate(), writing the data file (or for an operating point the log) a scenario gives."""

    def __init__(self, monkeypatch, tmp_path, scenarios, cpu=10.0):
        self.scenarios = scenarios
        self.cpu = cpu
        self.ref_edges = None
        self.runs = []
        self.decks = {}
        self.nodes = DECK_NODES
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
        if name.endswith("_nodes"):
            (loop.WORK / f"{name}.log").write_text(node_listing(self.nodes))
            return self.cpu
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
MODEL = {"table": [(0.2, 3.2e9), (0.2625, 3.575e9), (0.325, 3.95e9), (0.3875, 4.325e9), (0.45, 4.7e9)],
         "vlock": VLOCK, "gain": GAIN, "cin": 0.6e-15,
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


def output_edges(fb, wobble=0.0, frequency=55e6):
    # 16 ring edges a feedback period, time-modulated by wobble (s peak) at frequency
    spacing = np.diff(fb) / loop.DIVIDE
    clk = (fb[:-1, None] + (np.arange(loop.DIVIDE) + 0.3) * spacing[:, None]).ravel()
    return clk + wobble * np.sin(2 * math.pi * frequency * clk)


def settle_scenario(last, ripple=0.0, ripple_before=0.0, wobble=0.0):
    def settle(fake, stop):
        ref = fake.ref_edges[fake.ref_edges < stop]
        kept = kept_reference(fake)
        errors = settle_errors(kept.size, last)
        fb = np.concatenate((kept + errors, ref[kept.size:] + 0.5 * PS))
        fake.clk = output_edges(fb, wobble)
        fake.pclk = fake.clk[::2]
        window = kept[-loop.LAST_CYCLES] - loop.T_REF / 2

        def vctrl(time):
            amplitude = np.where(time < window, ripple_before, ripple)
            return VLOCK + amplitude * np.sin(2 * math.pi * loop.F_REF * (time - window))
        return sample(stop, {"v(ref)": ref, "v(fb)": fb, "v(pclk)": fake.pclk}, grid_step=10 * PS if ripple else None,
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
    fake, result = run_settle(monkeypatch, tmp_path, settle_scenario(last, ripple=1e-4))
    assert fake.runs == ["settle_dry", "settle"]
    assert result["lock_error"] == pytest.approx(worst * PS, abs=0.01 * PS)


def test_settle_reference_steps_100ps_ahead(monkeypatch, tmp_path):
    fake, _ = run_settle(monkeypatch, tmp_path, settle_scenario({}, ripple=1e-4))
    assert fake.ref_edges[0] == pytest.approx(DRY_FB[0] - 100 * PS, abs=1e-15)
    np.testing.assert_allclose(np.diff(fake.ref_edges), loop.T_REF, rtol=0, atol=1e-15)
    assert fake.ref_edges[-1] > loop.SETTLE_TIME - 1.5 * loop.T_REF


def test_settle_spur_from_ripple_over_last_cycles(monkeypatch, tmp_path):
    # 0.1 mV at 250 MHz through 6 GHz/V gives beta = 2.4e-3, so -58.4 dBc
    ripple = 1e-4
    _, result = run_settle(monkeypatch, tmp_path, settle_scenario({}, ripple=ripple, ripple_before=10 * ripple))
    expected = 20 * math.log10(GAIN * ripple / loop.F_REF / 2)
    assert expected == pytest.approx(-58.42, abs=0.01)
    assert result["spur"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("last, spread", [
    ({-20: 4.0, -8: -3.0}, 7.0),
    ({-20: -3.0, -8: 4.0}, 7.0),
    ({-21: 20.0, -1: 2.5}, 2.0),
])
def test_settle_peak_to_peak_over_last_cycles(monkeypatch, tmp_path, last, spread):
    # the cycles not given sit at 0.5 ps
    _, result = run_settle(monkeypatch, tmp_path, settle_scenario(last))
    assert result["pp"] == pytest.approx(spread * PS, abs=0.01 * PS)


@pytest.mark.parametrize("wobble, level", [(0.5 * PS, -44.04), (1.0 * PS, -38.02)])
def test_settle_sideband_from_output_edges(monkeypatch, tmp_path, wobble, level):
    # the decay of the 100 ps step leaves a few tenths of a ps in the window
    _, result = run_settle(monkeypatch, tmp_path, settle_scenario({}, wobble=wobble))
    assert result["sideband"].level_dbc == pytest.approx(level, abs=0.3)
    assert result["sideband"].frequency == pytest.approx(55e6, abs=0.5e6)


def test_settle_without_output_edges_fails(monkeypatch, tmp_path):
    scenario = settle_scenario({})

    def settle(fake, stop):
        data = scenario(fake, stop)
        data["v(pclk)"] = np.zeros_like(data["time"])
        return data
    with pytest.raises(MeasureError):
        run_settle(monkeypatch, tmp_path, settle)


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

FULL_DRY = {"fb": 1.3 * NS + loop.T_REF * np.arange(6), "delay": REF_DELAY, "ready": 0.0, "frequency": loop.F_OUT}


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
    result = loop.full_run(3, {}, FULL_DRY)
    expected = 20 * math.log10(2 * math.pi * wobble / (loop.T_REF / loop.DIVIDE) / 2)
    # a start settled at once still leaves the pump half a period ahead of the first paired edge
    assert fake.ref_edges[0] == pytest.approx(FULL_DRY["fb"][0], abs=1e-15)
    assert fake.ref_edges[1] == pytest.approx(FULL_DRY["fb"][1] - 100 * PS, abs=1e-15)
    assert result["enable_lead"] == pytest.approx(loop.T_REF / 2, abs=1 * PS)
    assert result["lock_error"] == pytest.approx(worst * PS, abs=0.01 * PS)
    assert result["spur"] == pytest.approx(expected, abs=0.1)
    # the 250 MHz wobble is also the largest sideband up to 250 MHz
    assert result["sideband"].level_dbc == pytest.approx(expected, abs=0.1)
    assert result["sideband"].frequency == pytest.approx(loop.F_REF, abs=0.5e6)


def test_full_spur_window_is_last_19_cycles(monkeypatch, tmp_path):
    fake = FakeLoop(monkeypatch, tmp_path, {"full": full_scenario({}, 0.2 * PS, final=4.0)})
    spur = loop.full_run(3, {}, FULL_DRY)["spur"]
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


def pump_enable_moment(lines):
    source = next(line for line in lines if line.startswith("Vpump_en "))
    return float(source.split("pwl(")[1].split()[2])


def test_step_start_settled_at_once(monkeypatch, tmp_path):
    # With ready at 0 the edge at 0.3 ns is too early for an enable half a period ahead,
    # so it is paired at zero offset and the step starts on the next one.
    dry = dict(STEP_DRY, fb=0.3 * NS + loop.T_REF * np.arange(14), ready=0.0)
    fake = FakeLoop(monkeypatch, tmp_path, {"step": step_scenario(40.0, 28.0, 1e5)})
    step = loop.step_run(3, {}, dry)
    assert fake.ref_edges[0] == pytest.approx(0.3 * NS, abs=1e-15)
    assert fake.ref_edges[1] == pytest.approx(4.26 * NS, abs=1e-15)
    assert fake.ref_edges.size == 1 + loop.TRANSISTOR_CYCLES + 1
    assert pump_enable_moment(fake.decks["step"]) == pytest.approx(2.26 * NS, abs=1e-15)
    assert step["enable_lead"] == pytest.approx(2.0 * NS, abs=1 * PS)
    assert step["right_sign"]


def test_step_ready_after_the_floor_keeps_its_own_edge(monkeypatch, tmp_path):
    fake = FakeLoop(monkeypatch, tmp_path, {"step": step_scenario(40.0, 28.0, 1e5)})
    step = loop.step_run(3, {}, STEP_DRY)
    assert fake.ref_edges[2] == pytest.approx(9.26 * NS, abs=1e-15)
    assert pump_enable_moment(fake.decks["step"]) == pytest.approx(7.26 * NS, abs=1e-15)
    assert step["enable_lead"] == pytest.approx(2.0 * NS, abs=1 * PS)


@pytest.mark.parametrize("first, expected", [(6.0, 4.0), (2.5, 0.5), (2.49, None), (0.26, None)])
def test_pump_start(first, expected):
    periodic = first * NS + loop.T_REF * np.arange(3)
    if expected is None:
        with pytest.raises(BenchError):
            loop.pump_start(periodic)
    else:
        assert loop.pump_start(periodic) == pytest.approx(expected * NS, abs=1e-18)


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
    _, step = run_step(monkeypatch, tmp_path, step_scenario(first, last, slope))
    assert step["counted"]
    assert step["correction"] == pytest.approx(last - first, abs=0.05)
    assert step["right_sign"] == right


@pytest.mark.parametrize("first, last, slope", [(40.0, 52.0, 1e5), (-40.0, -52.0, -1e5)])
def test_step_growing_error_fails_whatever_vc1_does(monkeypatch, tmp_path, first, last, slope):
    _, step = run_step(monkeypatch, tmp_path, step_scenario(first, last, slope))
    assert not step["right_sign"]


@pytest.mark.parametrize("counts, expected", [
    ([16] * 10, True),
    ([15] + [16] * 9, False),
    ([16] * 9 + [17], False),
    ([16] * 4 + [15, 17] + [16] * 4, False),
])
def test_step_count(monkeypatch, tmp_path, counts, expected):
    _, step = run_step(monkeypatch, tmp_path, step_scenario(40.0, 28.0, 1e5, counts=counts))
    assert step["counted"] == expected


def test_step_missing_feedback_edge_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasureError):
        run_step(monkeypatch, tmp_path, step_scenario(40.0, 28.0, 1e5, drop=5))


def test_step_truncated_run_fails(monkeypatch, tmp_path):
    scenario = step_scenario(40.0, 28.0, 1e5)
    with pytest.raises(BenchError):
        run_step(monkeypatch, tmp_path, lambda fake, stop: scenario(fake, stop - 2 * NS))


def drifting_dry(drift):
    # open-loop drift (ps) over the ten cycles from the dry run's frequency
    frequency = loop.F_OUT / (1 + drift * PS / (loop.TRANSISTOR_CYCLES * loop.T_REF))
    return dict(STEP_DRY, frequency=frequency)


@pytest.mark.parametrize("drift, first, last, right", [
    (-12.0, 40.0, 28.0, False),  # the drift alone, no correction
    (-12.0, 40.0, 5.0, True),
    (12.0, -40.0, -28.0, False),
    (12.0, -40.0, -5.0, True),
    (20.0, 40.0, 30.0, True),  # corrects against a drift of 20 ps
    (-25.0, 40.0, 5.0, False),  # 10 ps of its own share is not beyond 25 ps of drift
    (0.0, 40.0, 33.0, False),  # 7 ps is under the floor
])
def test_step_correction_beyond_drift(monkeypatch, tmp_path, drift, first, last, right):
    fake = FakeLoop(monkeypatch, tmp_path, {"step": step_scenario(first, last, 1e5 if first > 0 else -1e5)})
    step = loop.step_run(3, {}, drifting_dry(drift))
    assert step["correction"] == pytest.approx(last - first, abs=0.05)
    assert step["drift"] == pytest.approx(drift * PS, abs=1e-15)
    assert step["right_sign"] == right
    assert any(f"projected from the dry run {drift:.1f} ps" in note for note in loop.NOTES)


@pytest.mark.parametrize("first, last, drift, moved, right", [
    (40.0, 10.0, 5.0, 1e-4, True),
    (40.0, 10.0, -5.0, 1e-4, True),
    (-40.0, -10.0, 5.0, -1e-4, True),
    (-40.0, -10.0, -5.0, -1e-4, True),
    (40.0, 10.0, -25.0, 1e-4, False),
    (-40.0, -10.0, 25.0, -1e-4, False),
    (40.0, 10.0, 5.0, -1e-4, False),
    (-40.0, -10.0, 5.0, 1e-4, False),
    (40.0, 45.0, 20.0, 1e-4, False),
])
def test_correction_shown(first, last, drift, moved, right):
    assert loop.correction_shown(first * PS, last * PS, drift * PS, moved) == right


# DRY RUN START

def dry_waveform(across, bias=None, stop=loop.DRY_TIME):
    time = np.arange(0.0, stop + 1 * PS, 10 * PS)
    vc1 = np.full_like(time, 0.3)
    return {"time": time, "v(xpll.vc1)": vc1, "v(xpll.vctrl)": vc1 + across(time),
            "v(xpll.ibias_pump)": np.full_like(time, 0.5) if bias is None else bias(time)}


DRY_EDGES = 0.32 * NS + loop.T_REF * np.arange(8)


def ripple(time, amplitude=0.4e-3):
    return amplitude * np.sin(2 * math.pi * loop.F_REF * time + 1.0)


def test_start_ripple_on_a_steady_offset_is_settled():
    # 0.8 mV peak to peak at 250 MHz never comes within 0.5 mV of its last sample
    data = dry_waveform(lambda time: -0.4e-3 + ripple(time))
    assert loop.start_settled(data, DRY_EDGES) <= DRY_EDGES[0]


def test_start_waits_for_the_kick_to_decay():
    # period means of a 5 mV kick decaying with 5 ns, against the last whole period
    tau = 5 * NS
    data = dry_waveform(lambda time: -5e-3 * np.exp(-time / tau) - 0.4e-3 + ripple(time))
    bounds = np.concatenate(([0.0], DRY_EDGES))
    means = -5e-3 * tau * (np.exp(-bounds[:-1] / tau) - np.exp(-bounds[1:] / tau)) / np.diff(bounds)
    last_away = np.flatnonzero(np.abs(means - means[-1]) > loop.START_SETTLED)[-1]
    assert bounds[last_away + 1] == pytest.approx(12.32 * NS, abs=1e-15)
    assert loop.start_settled(data, DRY_EDGES) == pytest.approx(bounds[last_away + 1], abs=1e-15)


def test_start_still_moving_fails():
    data = dry_waveform(lambda time: -5e-3 * np.exp(-time / (12 * NS)) + ripple(time))
    with pytest.raises(BenchError):
        loop.start_settled(data, DRY_EDGES)


@pytest.mark.parametrize("settles, ready", [(6 * NS, 6 * NS), (24 * NS, None)])
def test_start_waits_for_the_pump_bias(settles, ready):
    data = dry_waveform(lambda time: -0.4e-3 + ripple(time),
                        bias=lambda time: np.where(time < settles, 0.45, 0.5))
    if ready is None:
        with pytest.raises(BenchError):
            loop.start_settled(data, DRY_EDGES)
    else:
        assert loop.start_settled(data, DRY_EDGES) == pytest.approx(ready, abs=20 * PS)


def test_start_without_two_feedback_periods_fails():
    data = dry_waveform(lambda time: -0.4e-3 + ripple(time))
    with pytest.raises(BenchError):
        loop.start_settled(data, DRY_EDGES[:1])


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


# REFERENCE SCHEDULE

def test_schedule_without_regular_feedback_fails():
    fb = 1 * NS + np.cumsum([4, 3, 5, 4.5, 3.5]) * NS
    with pytest.raises(BenchError):
        loop.reference_schedule(fb, 40 * PS, 11, REF_DELAY)


def test_schedule_with_feedback_too_early_fails():
    fb = 20 * PS + loop.T_REF * np.arange(6)
    with pytest.raises(BenchError):
        loop.reference_schedule(fb, 40 * PS, 11, REF_DELAY, ready=2 * NS)


# PRESET FROM THE MODEL'S RING TABLE

def small_params():
    return loop.real_model.read_params(SMALL_PARAMS)


def test_preset_takes_the_model_band_and_its_crossing():
    # the small file's band 6 reaches 4.0 GHz at 0.3402 V, the crossing nearest vmid (0.325 V)
    params = small_params()
    band, vlock, gain, table = loop.ring_preset(params)
    assert band == 6
    assert vlock == pytest.approx(0.3402062, abs=1e-6)
    assert gain == pytest.approx(7.76388e9, rel=1e-5)
    assert table == [(0.2, params["ring_f_6_0"]), (0.325, params["ring_f_6_1"]), (0.45, params["ring_f_6_2"])]


def test_preset_follows_the_table():
    # every band 10% faster moves the crossing of band 6 down, or the choice to a slower band
    params = small_params()
    for key in [key for key in params if key.startswith("ring_f_")]:
        params[key] *= 1.1
    band, vlock, _, _ = loop.ring_preset(params)
    assert loop.real_model.crossing(params, band, loop.F_OUT)[0] == pytest.approx(vlock)
    assert (band, vlock) != (6, pytest.approx(0.3402062, abs=1e-6))


def test_preset_without_a_crossing_fails():
    params = small_params()
    for key in [key for key in params if key.startswith("ring_f_")]:
        params[key] *= 3
    with pytest.raises(BenchError):
        loop.ring_preset(params)


@pytest.mark.parametrize("points, expected", [
    ([(0.33, 3.95e9), (0.34, 4.00e9), (0.36, 4.10e9)], 0.34),  # 4.0 GHz at 0.34 V on a line
    ([(0.36, 4.10e9), (0.33, 3.95e9), (0.35, 4.05e9)], 0.34),  # any order
    ([(0.30, 3.70e9), (0.31, 3.80e9), (0.32, 3.90e9)], 0.33),  # beyond the points, from the two nearest
    ([(0.31, 3.80e9), (0.35, 4.05e9), (0.20, 3.00e9)], 0.342),  # the bracket, not the far point
])
def test_trim_voltage(points, expected):
    assert loop.trim_voltage(points, 4.0e9) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("points", [[(0.33, 4.1e9), (0.34, 4.0e9), (0.35, 3.9e9)],
                                    [(0.33, 3.9e9), (0.34, 3.9e9), (0.35, 4.1e9)]])
def test_trim_voltage_without_a_rising_ring_fails(points):
    with pytest.raises(BenchError):
        loop.trim_voltage(points, 4.0e9)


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
        f".options method=trap {loop.CONVERGENCE_AIDS[0]}", f".options method=trap {loop.CONVERGENCE_AIDS[1]}",
        ".options method=trap"]
    assert loop.CONVERGENCE_AIDS[2] == ""
    assert loop.AIDS_USED == {"dry": "no aid"}


def test_first_aid_is_not_reported(monkeypatch, tmp_path):
    ngspice = FakeNgspice(monkeypatch, tmp_path, [(GOOD_LOG, 0)])
    loop.simulate_converged("dry", ["* loop bench dry", ".options method=trap", ".end"])
    assert ngspice.decks[0].splitlines()[1] == ".options method=trap rshunt=1e9"
    assert loop.AIDS_USED == {}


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


def test_dry_run_without_its_waveform_fails(monkeypatch, tmp_path):
    FakeNgspice(monkeypatch, tmp_path, [(node_listing(DECK_NODES), 0), ("loop_bench_run_end\n", 0)])
    monkeypatch.setattr(loop, "VDD", VDD, raising=False)
    monkeypatch.setattr(loop, "HEADER", tmp_path / "header.sp", raising=False)
    monkeypatch.setattr(loop, "NETLIST", tmp_path / "cells.sp", raising=False)
    with pytest.raises((BenchError, MeasureError)):
        loop.dry_run("dry", 6, {"xpll.vctrl": VLOCK})


# FIGURES AND DECISIONS OF MAIN

def model_decay(step, cycles):
    # the fake model's answer to a step (s), one value a reference cycle
    return step * 0.5 ** np.arange(cycles)


def bumped(step, cycles, bump):
    # a transistor response that strays from the fake model by bump (ps) at the third cycle
    errors = model_decay(step, cycles)
    errors[2] += bump * PS
    return errors


PUMP_KEYS = ("pump_", "guard_delay")


def split_params(params):
    blocks = {key: value for key, value in params.items() if not key.startswith(PUMP_KEYS)}
    pump = {key: value for key, value in params.items() if key.startswith(PUMP_KEYS)}
    pump["pump_vctrl"] = SMALL_VLOCK
    return blocks, pump


SMALL_VLOCK = 0.3402062
SMALL_GAIN = 7.76388e9


def run_main(monkeypatch, tmp_path, capsys, step=(True, -12.0, True), argv=(), bumps=(6.0, 5.0, 5.0),
             pump=None, steps=None, dry_curve=lambda vctrl: 0.0, calls=None, logged=None):
    calls = [] if calls is None else calls
    steps = [] if steps is None else steps
    blocks, measured_pump = split_params(small_params())

    def characterise_blocks(work, header, netlist, vdd):
        calls.append(("blocks", Path(work).name))
        return dict(blocks)

    def characterise_pump(work, header, netlist, vdd, vctrl):
        calls.append(("pump", vctrl))
        if pump is not None:
            return pump(measured_pump)
        return dict(measured_pump)

    def phase_step(params, work, step_ps, cycles, start="lock", enable_lead=None, band=None):
        steps.append((Path(work).name, step_ps, cycles, enable_lead, band))
        return list(model_decay(step_ps, cycles))

    monkeypatch.setattr(loop.real_model, "characterise_blocks", characterise_blocks)
    monkeypatch.setattr(loop.real_model, "characterise_pump", characterise_pump)
    monkeypatch.setattr(loop.real_model, "phase_step", phase_step)
    step_bump, settle_bump, full_bump = bumps
    monkeypatch.setattr(loop, "setup", lambda: None)
    monkeypatch.setattr(loop, "WORK", tmp_path, raising=False)
    monkeypatch.setattr(loop, "CORNER", "tt", raising=False)
    monkeypatch.setattr(loop, "NOTES", [])
    monkeypatch.setattr(loop, "PARAMETERS", [])
    monkeypatch.setattr(loop, "TIMES", {})
    monkeypatch.setattr(loop, "log", (lambda text: None) if logged is None else logged.append)
    monkeypatch.setattr(sys, "argv", ["loop.py", *argv])
    for name in ("HEADER", "NETLIST"):
        monkeypatch.setattr(loop, name, tmp_path / f"{name.lower()}.spice", raising=False)
    monkeypatch.setattr(loop, "VDD", VDD, raising=False)
    monkeypatch.setattr(loop, "operating_point", lambda band, vlock: {"xpll.vctrl": vlock, "xpll.vc1": vlock})
    clk = 1 * NS + np.arange(64) * 250 * PS

    def dry_run(name, band, start):
        calls.append((name, start["xpll.vctrl"]))
        # the whole loop runs 0.075% above the table, with the table's gain
        return {"fb": clk[::16], "clk": clk, "pclk": clk[::2], "delay": REF_DELAY, "ready": 0.0,
                "frequency": 4.003e9 + SMALL_GAIN * (start["xpll.vctrl"] - SMALL_VLOCK)
                + dry_curve(start["xpll.vctrl"])}

    def full_run(band, start, dry):
        calls.append(("full", start["xpll.vctrl"]))
        return {"lock_error": 2.5 * PS, "spur": -61.0, "pp": 3.0 * PS,
                "sideband": measure.Sideband(-41.0, 55e6, 0.018, 6.7e6), "errors": bumped(100 * PS, 125, full_bump),
                "enable_lead": 2.5 * NS}

    def settle_run(model, start):
        calls.append(("settle", model))
        return {"lock_error": 1.5 * PS, "spur": -55.0, "pp": 4.0 * PS,
                "sideband": measure.Sideband(-38.0, 60e6, 0.025, 6.7e6), "errors": bumped(100 * PS, 125, settle_bump),
                "enable_lead": 1.5 * NS}

    def step_run(band, start, dry):
        calls.append(("step", start["xpll.vctrl"]))
        counted, correction, right_sign = step
        return {"counted": counted, "correction": correction, "right_sign": right_sign, "drift": -2.0 * PS,
                "errors": bumped(40 * PS, 11, step_bump), "enable_lead": 2.0 * NS}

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


def test_split_run_figures_and_trim(monkeypatch, tmp_path, capsys):
    figures, calls, error = run_main(monkeypatch, tmp_path, capsys)
    assert error is None
    assert figures["settle_lock_error_ps"] == pytest.approx(1.5)
    assert figures["lock_error_ps"] == pytest.approx(1.5)
    assert figures["tr_count_ok"] == 1
    assert figures["tr_correction_ps"] == pytest.approx(-12.0)
    assert figures["spur_dbc"] == pytest.approx(-55.0)
    assert "cpu_s_per_ns" not in figures and "full_run_min" not in figures
    names = [name for name, _ in calls]
    assert "full" not in names
    assert names[0] == "blocks" and dict(calls)["blocks"] == "model"
    # 3 MHz fast at the table's gain trims vctrl down by 0.39 mV; the settling run keeps the table's preset
    runs = dict(calls)
    span = loop.TRIM_SPAN * loop.F_OUT / SMALL_GAIN
    assert runs["dry_low"] == pytest.approx(SMALL_VLOCK - span, abs=1e-6)
    assert runs["dry"] == pytest.approx(SMALL_VLOCK, abs=1e-6)
    assert runs["dry_high"] == pytest.approx(SMALL_VLOCK + span, abs=1e-6)
    assert runs["step"] == pytest.approx(SMALL_VLOCK - 3e6 / SMALL_GAIN, abs=1e-8)
    assert runs["dry_trim1"] == pytest.approx(runs["step"])
    assert runs["pump"] == pytest.approx(SMALL_VLOCK, abs=1e-6)
    model = runs["settle"]
    assert model["vlock"] == pytest.approx(SMALL_VLOCK, abs=1e-6)
    # the behavioural divider takes the characterised delays, less half the output edge
    assert model["pclk_delay"] == pytest.approx(20 * PS - loop.EDGE / 2)
    assert model["fb_delay"] == pytest.approx(30 * PS)
    assert len(model["table"]) == 3


def test_split_does_not_depend_on_run_time(monkeypatch, tmp_path, capsys):
    # the same runs and figures whether the clock creeps or every reading is an hour later
    (tmp_path / "fast").mkdir()
    figures, calls, _ = run_main(monkeypatch, tmp_path / "fast", capsys)
    clock = iter(range(0, 10 ** 9, 3600))
    monkeypatch.setattr(loop.time, "time", lambda: float(next(clock)))
    (tmp_path / "slow").mkdir()
    slow_figures, slow_calls, _ = run_main(monkeypatch, tmp_path / "slow", capsys)
    assert [name for name, _ in slow_calls] == [name for name, _ in calls]
    assert slow_figures == figures
    assert "step" in dict(calls) and "settle" in dict(calls)
    assert not any(name.startswith(("cpu", "full_run")) for name in figures)


def test_full_option_runs_the_whole_loop_alone(monkeypatch, tmp_path, capsys):
    figures, calls, error = run_main(monkeypatch, tmp_path, capsys, argv=["--full"], bumps=(0.0, 0.0, 7.0))
    assert error is None
    assert [name for name, _ in calls if name not in ("blocks", "pump")] == ["dry", "full"]
    assert dict(calls)["full"] == pytest.approx(SMALL_VLOCK, abs=1e-6)
    assert figures["lock_error_ps"] == pytest.approx(2.5)
    assert figures["model_error_pct"] == pytest.approx(7.0)
    report = (tmp_path / "loop_report.txt").read_text()
    assert "lock_error_ps            2.5           whole run on transistors" in report
    assert "sideband_dbc             -41           whole run on transistors" in report


def test_every_figure_names_its_run(monkeypatch, tmp_path, capsys):
    figures, _, _ = run_main(monkeypatch, tmp_path, capsys)
    report = (tmp_path / "loop_report.txt").read_text()
    rows = report.split("figure                   value         run\n")[1].split("\n\n")[0].splitlines()
    assert len(rows) == len(figures)
    named = {row.split()[0]: row.split(None, 2)[2] for row in rows}
    assert named["lock_error_ps"] == "settling run"
    assert named["lock_pp_ps"] == "settling run"
    assert named["sideband_dbc"] == "settling run"
    assert named["tr_correction_ps"] == "ten transistor cycles"
    assert named["model_error_step_pct"] == "ten transistor cycles"
    assert named["model_error_pct"] == "ten transistor cycles"


def test_output_names_the_run_of_every_figure(monkeypatch, tmp_path, capsys):
    logged = []
    figures, _, _ = run_main(monkeypatch, tmp_path, capsys, logged=logged)
    for name in figures:
        assert sum(line.startswith(f"{name} from the ") for line in logged) == 1
    assert "lock_error_ps from the settling run" in logged
    assert "tr_count_ok from the ten transistor cycles" in logged
    assert "model_error_settle_pct from the settling run" in logged


@pytest.mark.parametrize("step", [(False, -12.0, True), (True, 12.0, False), (False, 12.0, False)])
def test_no_lock_error_when_step_fails(monkeypatch, tmp_path, capsys, step):
    figures, _, error = run_main(monkeypatch, tmp_path, capsys, step=step)
    assert isinstance(error, BenchError)
    assert "lock_error_ps" not in figures
    assert figures["tr_count_ok"] == (1 if step[0] else 0)


def test_trim_takes_secant_steps_until_within_tolerance(monkeypatch, tmp_path, capsys):
    # a bend of 1.5e12 Hz/V^2 leaves the first trim 0.7 MHz off, beyond 1e-4 of 4.0 GHz
    def bend(vctrl):
        return 1.5e12 * (vctrl - SMALL_VLOCK + 3e6 / SMALL_GAIN) ** 2

    calls = []
    run_main(monkeypatch, tmp_path, capsys, dry_curve=bend, calls=calls)
    names = [name for name, _ in calls if str(name).startswith("dry")]
    assert sorted(names[:3]) == ["dry", "dry_high", "dry_low"]
    assert names[3:] == ["dry_trim1", "dry_trim2"]
    runs = dict(calls)
    frequency = 4.003e9 + SMALL_GAIN * (runs["step"] - SMALL_VLOCK) + bend(runs["step"])
    assert abs(frequency / 4.0e9 - 1) <= loop.TRIM_TOLERANCE
    assert runs["step"] == runs[names[-1]]


def test_trim_already_within_tolerance_takes_that_run(monkeypatch, tmp_path, capsys):
    # the table's preset is right, so the dry run at it serves the ten cycles
    calls = []
    run_main(monkeypatch, tmp_path, capsys, dry_curve=lambda vctrl: -3e6, calls=calls)
    names = [name for name, _ in calls if str(name).startswith("dry")]
    assert sorted(names) == ["dry", "dry_high", "dry_low"]
    assert dict(calls)["step"] == pytest.approx(SMALL_VLOCK, abs=1e-6)


# MODEL AGREEMENT IN MAIN

@pytest.mark.parametrize("bumps, worst, run", [
    ((6.0, 5.0, 0.0), 15.0, "ten transistor cycles"),  # 6 ps of 40 against 5 ps of 100
    ((2.0, 20.0, 0.0), 20.0, "settling run"),  # 2 ps of 40 against 20 ps of 100
])
def test_split_run_model_agreement(monkeypatch, tmp_path, capsys, bumps, worst, run):
    steps = []
    figures, _, error = run_main(monkeypatch, tmp_path, capsys, bumps=bumps, steps=steps)
    assert error is None
    assert figures["model_error_pct"] == pytest.approx(worst)
    assert figures["model_error_step_pct"] == pytest.approx(100 * bumps[0] / 40)
    assert figures["model_error_settle_pct"] == pytest.approx(100 * bumps[1] / 100)
    # the model takes the step and the pump enable each transistor run saw, over ten cycles and over
    # 100 ns, in the band of the transistor runs
    assert sorted(steps) == [("model_settle", pytest.approx(100.0), 26, pytest.approx(1.5 * NS), 6),
                             ("model_step", pytest.approx(40.0), 11, pytest.approx(2.0 * NS), 6)]
    report = (tmp_path / "loop_report.txt").read_text()
    assert f"model_error_pct          {worst:<12.5g}  {run}" in report
    assert "model: model bench characterisation" in report
    table = (tmp_path / "model_agreement.txt").read_text()
    assert "ten transistor cycles (step): step 40.00 ps, 11 reference cycles" in table
    assert "settling run (settle): step 100.00 ps, 26 reference cycles" in table
    assert "model parameters measured in this run (model_params.txt), model band 6" in table


def test_model_parameters_of_this_run(monkeypatch, tmp_path, capsys):
    # the compared file holds what this run measured, blocks and pump, and the report lists them
    run_main(monkeypatch, tmp_path, capsys, pump=lambda pump: dict(pump, pump_up_current=3.3e-5))
    written = loop.real_model.read_params(tmp_path / "model_params.txt")
    assert written["pump_up_current"] == pytest.approx(3.3e-5)
    assert written["filter_c1"] == pytest.approx(small_params()["filter_c1"])
    report = (tmp_path / "loop_report.txt").read_text()
    assert "pump up 33 uA" in report
    assert "filter R 5 kOhm, C1 20 pF, C2 0.8 pF" in report


@pytest.mark.parametrize("pump", ["fails", "garbled", "missing"])
def test_model_agreement_without_usable_params_fails(monkeypatch, tmp_path, capsys, pump):
    def measured(values):
        if pump == "fails":
            raise loop.real_model.BenchError("pump_near: no complete run")
        if pump == "garbled":
            return dict(values, pump_up_current=math.nan)
        return {key: value for key, value in values.items() if key != "pump_tail_up"}

    figures, _, error = run_main(monkeypatch, tmp_path, capsys, pump=measured)
    assert isinstance(error, BenchError)
    assert "model_error_pct" in str(error)
    assert not any(name.startswith("model_error") for name in figures)
    assert figures["lock_error_ps"] > 0
    assert "model agreement not measured" in (tmp_path / "loop_report.txt").read_text()


def test_failed_block_characterisation_stops_the_bench(monkeypatch, tmp_path, capsys):
    def fails(work, header, netlist, vdd):
        raise loop.real_model.BenchError("ring band 3 does not oscillate at every control voltage")

    monkeypatch.setattr(loop, "setup", lambda: None)
    monkeypatch.setattr(loop, "WORK", tmp_path, raising=False)
    for name in ("HEADER", "NETLIST"):
        monkeypatch.setattr(loop, name, tmp_path / f"{name.lower()}.spice", raising=False)
    monkeypatch.setattr(loop, "VDD", VDD, raising=False)
    monkeypatch.setattr(loop, "log", lambda text: None)
    monkeypatch.setattr(loop.real_model, "characterise_blocks", fails)
    with pytest.raises(BenchError, match="ring band 3"):
        loop.main()
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("damage", ["short", "nan", "flat"])
def test_model_agreement_garbled_response_fails(monkeypatch, tmp_path, damage):
    monkeypatch.setattr(loop, "WORK", tmp_path, raising=False)
    monkeypatch.setattr(loop, "CORNER", "tt", raising=False)
    monkeypatch.setattr(loop, "NOTES", [])
    monkeypatch.setattr(loop.real_model, "phase_step",
                        lambda params, work, step_ps, cycles, enable_lead=None, band=None:
                        list(model_decay(step_ps, cycles)))
    measured = model_decay(40 * PS, 11)
    if damage == "short":
        measured = measured[:5]
    elif damage == "nan":
        measured[4] = math.nan
    else:
        measured = measured.reshape(1, -1)
    with pytest.raises((BenchError, MeasureError)):
        loop.agreement(SMALL_PARAMS, 6, {"step": (measured, 11, None)})


def test_model_agreement_against_the_model_itself(monkeypatch, tmp_path):
    # Icarus runs the real-number model: its own response with 4 ps added at one cycle must read 10%.
    monkeypatch.setattr(loop, "WORK", tmp_path, raising=False)
    monkeypatch.setattr(loop, "CORNER", "tt", raising=False)
    monkeypatch.setattr(loop, "NOTES", [])
    own = np.array(loop.real_model.phase_step(SMALL_PARAMS, tmp_path / "own", 40.0, 11)) * PS
    assert own[0] == pytest.approx(40 * PS, abs=2 * PS)
    measured = own.copy()
    measured[3] += 4 * PS
    worst, errors = loop.agreement(SMALL_PARAMS, 6, {"step": (measured, 11, None)})
    assert worst.key == "step"
    assert worst.value == pytest.approx(100 * 4 / (own[0] / PS), abs=0.3)
    measured[3] -= 8 * PS
    assert loop.agreement(SMALL_PARAMS, 6, {"step": (measured, 11, None)})[0].value == pytest.approx(
        100 * 4 / (own[0] / PS), abs=0.3)


def test_model_agreement_in_a_band_without_4ghz_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "WORK", tmp_path, raising=False)
    monkeypatch.setattr(loop, "NOTES", [])
    with pytest.raises(BenchError, match="band 0"):
        loop.agreement(SMALL_PARAMS, 0, {"step": (model_decay(40 * PS, 11), 11, None)})


# A CHANGED FILTER CHANGES THE COMPARED MODEL
# ngspice evaluates the filter of the netlist the bench is given, as in a bench run, and the
# real-number model then answers the same step with that filter. The other blocks stand in
# from the small parameter file.

FILTER_NETLIST = """* filter alone
.subckt filter vctrl vc1 vss
R1 vctrl vc1 {{5.2k*res_scale}}
C1 vc1 vss {{{c1}*cap_scale}}
C2 vctrl vss {{0.779p*cap_scale}}
.ends filter
"""


def compared_model(monkeypatch, tmp_path, c1):
    folder = tmp_path / c1
    folder.mkdir()
    netlist = folder / "cells.spice"
    netlist.write_text(FILTER_NETLIST.format(c1=c1))
    blocks, pump = split_params(small_params())
    for name in ("pump_dc", "bias_start", "divider_delays", "ring_table"):
        monkeypatch.setattr(loop.real_model, name, lambda *args, **kwargs: {})
    monkeypatch.setattr(loop.real_model, "filter_values", ORIGINAL_FILTER_VALUES)
    monkeypatch.setattr(loop, "WORK", folder, raising=False)
    monkeypatch.setattr(loop, "HEADER", loop.ROOT / "tests/cases/filter_header.spice", raising=False)
    monkeypatch.setattr(loop, "NETLIST", netlist, raising=False)
    monkeypatch.setattr(loop, "VDD", VDD, raising=False)
    monkeypatch.setattr(loop, "CORNER", "tt", raising=False)
    monkeypatch.setattr(loop, "NOTES", [])
    monkeypatch.setattr(loop, "PARAMETERS", [])
    monkeypatch.setattr(loop, "log", lambda text: None)
    measured = loop.characterise_blocks()
    params = dict(blocks, **{key: measured[key] for key in ("filter_r", "filter_c1", "filter_c2")}, **pump)
    path = loop.save_model(params, 6)
    return measured, np.array(loop.real_model.phase_step(path, folder / "step", 40.0, 11, band=6))


ORIGINAL_FILTER_VALUES = loop.real_model.filter_values


@pytest.mark.skipif(not shutil.which("ngspice") or not shutil.which("iverilog"), reason="needs ngspice and Icarus")
def test_changed_filter_changes_the_compared_model(monkeypatch, tmp_path):
    nominal, nominal_errors = compared_model(monkeypatch, tmp_path, "21.3p")
    changed, changed_errors = compared_model(monkeypatch, tmp_path, "10p")
    assert nominal["filter_c1"] == pytest.approx(21.3e-12, rel=1e-6)
    assert changed["filter_c1"] == pytest.approx(10e-12, rel=1e-6)
    assert nominal["filter_r"] == pytest.approx(5.2e3) and changed["filter_c2"] == pytest.approx(0.779e-12)
    # the step is the same, and the smaller C1 moves the response by several ps within ten cycles
    assert nominal_errors[0] == pytest.approx(changed_errors[0], abs=0.5)
    assert np.max(np.abs(nominal_errors - changed_errors)) > 2.0


def test_script_without_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "=" not in run.stdout


# PHASE ERROR SPREAD AND SIDEBANDS

OUTPUT_PERIOD = loop.T_REF / loop.DIVIDE


def modulated_edges(tones, count=1200, start=1 * NS, ramp=0.0):
    # output edges with time modulation (amplitude s, frequency Hz) and a small frequency error
    ideal = start + OUTPUT_PERIOD * np.arange(count)
    edges = ideal + ramp * np.arange(count)
    for index, (amplitude, frequency) in enumerate(tones):
        edges = edges + amplitude * np.sin(2 * math.pi * frequency * ideal + 0.4 + index)
    return edges


def sideband_of(amplitude):
    return 20 * math.log10(2 * math.pi * amplitude / OUTPUT_PERIOD / 2)


def test_sideband_known_level():
    # 0.5 ps on a 250 ps period is beta = 12.57 mrad, so -44.04 dBc
    result = measure.phase_sideband(modulated_edges([(0.5 * PS, 55e6)], ramp=3e-15), 0, 1, 10e6, 250e6)
    assert sideband_of(0.5 * PS) == pytest.approx(-44.04, abs=0.01)
    assert result.level_dbc == pytest.approx(-44.04, abs=0.05)
    assert result.frequency == pytest.approx(55e6, abs=0.5e6)
    assert result.deviation == pytest.approx(2 * math.pi * 0.5 * PS / OUTPUT_PERIOD, rel=0.01)


def test_sideband_twice_the_amplitude_reads_6db_higher():
    single = measure.phase_sideband(modulated_edges([(0.5 * PS, 37e6)]), 0, 1, 10e6, 250e6)
    double = measure.phase_sideband(modulated_edges([(1.0 * PS, 37e6)]), 0, 1, 10e6, 250e6)
    assert double.level_dbc - single.level_dbc == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("frequency", [10e6, 123.4e6, 250e6])
def test_sideband_across_the_band(frequency):
    result = measure.phase_sideband(modulated_edges([(0.5 * PS, frequency)]), 0, 1, 10e6, 250e6)
    assert result.level_dbc == pytest.approx(sideband_of(0.5 * PS), abs=0.1)


@pytest.mark.parametrize("tones, larger", [
    ([(0.8 * PS, 55e6), (0.2 * PS, 180e6)], 55e6),
    ([(0.2 * PS, 55e6), (0.8 * PS, 180e6)], 180e6),
])
def test_sideband_picks_the_larger_tone(tones, larger):
    result = measure.phase_sideband(modulated_edges(tones), 0, 1, 10e6, 250e6)
    assert result.frequency == pytest.approx(larger, abs=0.5e6)
    assert result.level_dbc == pytest.approx(sideband_of(0.8 * PS), abs=0.1)


def test_sideband_outside_the_band_is_left_out():
    edges = modulated_edges([(2.0 * PS, 400e6), (0.2 * PS, 55e6)])
    result = measure.phase_sideband(edges, 0, 1, 10e6, 250e6)
    assert result.level_dbc == pytest.approx(sideband_of(0.2 * PS), abs=0.3)


def test_sideband_window_from_start_to_stop():
    quiet = modulated_edges([(0.05 * PS, 55e6)], count=2400)
    loud = modulated_edges([(1.0 * PS, 55e6)], count=2400)
    edges = np.where(np.arange(2400) < 1200, loud, quiet)
    result = measure.phase_sideband(edges, quiet[1300], quiet[-1], 10e6, 250e6)
    assert result.level_dbc == pytest.approx(sideband_of(0.05 * PS), abs=0.1)


def test_sideband_searches_from_what_the_window_resolves():
    edges = modulated_edges([(0.5 * PS, 8e6)])
    result = measure.phase_sideband(edges, 0, 1, None, 250e6)
    assert result.low == pytest.approx(2 / (edges[-1] - edges[0]))
    assert result.frequency == pytest.approx(8e6, abs=0.5e6)
    assert result.level_dbc == pytest.approx(sideband_of(0.5 * PS), abs=0.3)


def test_sideband_low_limit_beyond_the_window_fails():
    # 300 ns resolves from 6.7 MHz
    with pytest.raises(MeasureError):
        measure.phase_sideband(modulated_edges([(0.5 * PS, 55e6)]), 0, 1, 1e6, 250e6)


def test_sideband_of_a_divided_clock():
    # pclk edges at half the rate carry half the phase in their own radians
    edges = modulated_edges([(0.5 * PS, 55e6)], count=2400)
    direct = measure.phase_sideband(edges, 0, 1, 10e6, 250e6)
    divided = measure.phase_sideband(edges[::2], 0, 1, 10e6, 250e6, multiple=2)
    halved = measure.phase_sideband(edges[::2], 0, 1, 10e6, 250e6)
    assert divided.level_dbc == pytest.approx(direct.level_dbc, abs=0.05)
    assert divided.level_dbc - halved.level_dbc == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("multiple", [0, 1.5, True])
def test_sideband_bad_multiple_fails(multiple):
    with pytest.raises(MeasureError):
        measure.phase_sideband(modulated_edges([(0.5 * PS, 55e6)]), 0, 1, 10e6, 250e6, multiple)


@pytest.mark.parametrize("damage", ["missing", "extra", "falling", "nan", "order", "short", "empty"])
def test_sideband_garbled_edges_fail(damage):
    edges = modulated_edges([(0.5 * PS, 55e6)])
    if damage == "missing":
        edges = np.delete(edges, 600)
    elif damage == "extra":
        edges = np.sort(np.append(edges, edges[600] + OUTPUT_PERIOD / 2))
    elif damage == "falling":
        edges = np.sort(np.concatenate((edges, edges[600:] + 0.45 * OUTPUT_PERIOD)))
    elif damage == "nan":
        edges[300] = math.nan
    elif damage == "order":
        edges[[300, 301]] = edges[[301, 300]]
    elif damage == "short":
        edges = edges[:10]
    else:
        edges = np.array([])
    with pytest.raises(MeasureError):
        measure.phase_sideband(edges, 0, 1, 10e6, 250e6)


@pytest.mark.parametrize("low, high", [(250e6, 10e6), (10e6, 3e9), (0.0, 250e6), (math.nan, 250e6)])
def test_sideband_bad_band_fails(low, high):
    with pytest.raises(MeasureError):
        measure.phase_sideband(modulated_edges([(0.5 * PS, 55e6)]), 0, 1, low, high)


@pytest.mark.parametrize("errors, spread", [
    ([3.0, -4.0, 1.0, 2.0], 7.0),
    ([-4.0, 3.0, 1.0, 2.0], 7.0),
    ([1.0, 2.0, 2.5, 1.5], 1.5),
])
def test_phase_error_pp_over_last_cycles(errors, spread):
    reference = 1 * NS + loop.T_REF * np.arange(8)
    offsets = np.array([40.0, -30.0, 20.0, 10.0] + errors) * PS
    assert measure.phase_error_pp(reference, reference + offsets, 4) == pytest.approx(spread * PS, abs=1e-15)


def test_phase_error_pp_missing_feedback_fails():
    reference = 1 * NS + loop.T_REF * np.arange(8)
    with pytest.raises(MeasureError):
        measure.phase_error_pp(reference, np.delete(reference + 2 * PS, 6), 4)


@pytest.mark.parametrize("cycles", [1, 9, 2.0])
def test_phase_error_pp_bad_cycles_fails(cycles):
    reference = 1 * NS + loop.T_REF * np.arange(8)
    with pytest.raises(MeasureError):
        measure.phase_error_pp(reference, reference, cycles)


# MODEL AGAINST TRANSISTORS

@pytest.mark.parametrize("measured, model, error", [
    ([40.0, 20.0, 5.0], [40.0, 24.0, 4.0], 10.0),
    ([40.0, 24.0, 4.0], [40.0, 20.0, 5.0], 10.0),
    ([40.0, 20.0, -5.0], [40.0, 20.0, 3.0], 20.0),
])
def test_response_error_pct(measured, model, error):
    result = measure.response_error_pct(np.array(measured) * PS, np.array(model) * PS, 40 * PS)
    assert result == pytest.approx(error, abs=1e-9)
    assert measure.response_error_pct(np.array(measured) * PS, np.array(model) * PS, -40 * PS) == pytest.approx(error)


@pytest.mark.parametrize("measured, model, step", [
    ([40.0, 20.0], [40.0, 20.0, 5.0], 40.0),
    ([40.0], [40.0], 40.0),
    ([40.0, math.nan], [40.0, 20.0], 40.0),
    ([40.0, 20.0], [40.0, 20.0], 0.0),
    ([40.0, 20.0], [40.0, 20.0], math.inf),
    ([[40.0, 20.0]], [[40.0, 20.0]], 40.0),
])
def test_response_error_garbled_fails(measured, model, step):
    with pytest.raises(MeasureError):
        measure.response_error_pct(np.array(measured) * PS, np.array(model) * PS, step * PS)


@pytest.mark.parametrize("step_model, settle_model, worst, run", [
    ([40.0, 24.0, 4.0], [100.0, 60.0, 20.0], 10.0, "step"),  # 4 ps of 40 against 5 ps of 100
    ([40.0, 21.0, 5.0], [100.0, 60.0, 35.0], 10.0, "settle"),
])
def test_model_error_takes_the_larger_run(step_model, settle_model, worst, run):
    responses = {"step": (np.array([40.0, 20.0, 5.0]) * PS, np.array(step_model) * PS, 40 * PS),
                 "settle": (np.array([100.0, 60.0, 25.0]) * PS, np.array(settle_model) * PS, 100 * PS)}
    larger, errors = loop.model_error(responses)
    assert larger.key == run
    assert larger.value == pytest.approx(worst)
    assert set(errors) == {"step", "settle"}


@pytest.mark.parametrize("responses", [
    {},
    {"step": (np.array([40.0, 20.0]) * PS, np.array([40.0]) * PS, 40 * PS)},
    {"step": (np.array([40.0, math.nan]) * PS, np.array([40.0, 20.0]) * PS, 40 * PS)},
    {"step": (np.array([40.0, 20.0]) * PS, np.array([40.0, 20.0]) * PS, 0.0)},
])
def test_model_error_garbled_fails(responses):
    with pytest.raises((BenchError, MeasureError)):
        loop.model_error(responses)


# LOCK PLOT AND ITS ROW GATE

PLOT = Path(loop.ROOT / "tools/plot_lock.py")
VERDICTS = """loop tt: lock_error_ps = 9.1
row lock_typical, met on the schematic: 9.1 ps (at most 80) at tt
row reference_spur, met on the schematic: -58 dBc (at most -35) at tt
row model_agreement, not measured: 1 of 1 runs gave no value: at tt, no model_error_pct
row lock_wander, missed on the schematic: 16 ps (at most 5) at tt
Not a sign-off.
"""
PENDING = """pll:spec:model_agreement        the model is not built
pll:spec:lock_wa*               limit cycle
logic                           not built
"""


def plot_module():
    spec = importlib.util.spec_from_file_location("plot_lock", PLOT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("pending, unmet", [
    (PENDING, []),
    ("pll:spec:model_agreement  the model is not built\n", ["lock_wander"]),
    ("", ["model_agreement", "lock_wander"]),
    ("pll:spec:lock_typical  wrong row\n", ["model_agreement", "lock_wander"]),
])
def test_plot_gate_rows(pending, unmet):
    assert plot_module().unmet_rows(VERDICTS, pending) == unmet


def test_plot_gate_catches_a_failed_loop():
    verdicts = VERDICTS.replace("row lock_typical, met on the schematic: 9.1 ps",
                                "row lock_typical, not measured: 1 of 1 runs gave no value")
    assert plot_module().unmet_rows(verdicts, PENDING) == ["lock_typical"]


@pytest.mark.parametrize("verdicts", ["", "SIGNOFF ERROR: cannot read signoff/pll.toml\n", "row lock_typical met\n"])
def test_plot_gate_without_verdicts_fails(verdicts):
    with pytest.raises(MeasureError):
        plot_module().unmet_rows(verdicts, PENDING)


def settle_file(path):
    kept = 10 * NS + loop.T_REF * np.arange(30)
    fb = kept + 20 * PS * np.exp(-np.arange(30) / 5.0)
    data = sample(140 * NS, {"v(ref)": kept, "v(fb)": fb},
                  analog={"v(vctrl)": lambda time: np.full_like(time, 0.33),
                          "v(vc1)": lambda time: np.full_like(time, 0.33)})
    write_wrdata(path, ["v(ref)", "v(fb)", "v(vctrl)", "v(vc1)"], data)


@pytest.mark.parametrize("pending, code", [(PENDING, 0), ("logic  not built\n", 1)])
def test_plot_draws_then_judges(tmp_path, pending, code):
    settle_file(tmp_path / "settle.txt")
    (tmp_path / "verdicts.log").write_text(VERDICTS)
    (tmp_path / "pending").write_text(pending)
    run = subprocess.run([sys.executable, str(PLOT), str(tmp_path / "settle.txt"), str(tmp_path / "lock.png"),
                          "--rows", str(tmp_path / "verdicts.log"), "--pending", str(tmp_path / "pending")],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == code, run.stderr
    assert (tmp_path / "lock.png").stat().st_size > 1000


def test_plot_without_verdict_file_fails(tmp_path):
    settle_file(tmp_path / "settle.txt")
    run = subprocess.run([sys.executable, str(PLOT), str(tmp_path / "settle.txt"), str(tmp_path / "lock.png"),
                          "--rows", str(tmp_path / "missing.log")], capture_output=True, text=True, timeout=120)
    assert run.returncode != 0


def test_secant_step_known_answer():
    # f = 4e9 + 5e9 (v - 0.34): 4.0 GHz at 0.34 V, from either order of the points
    first, second = (0.33, 3.95e9), (0.36, 4.10e9)
    assert loop.secant_step(first, second, 4.0e9) == pytest.approx(0.34)
    assert loop.secant_step(second, first, 4.0e9) == pytest.approx(0.34)


@pytest.mark.parametrize("points", [((0.33, 4.0e9), (0.36, 4.0e9)), ((0.33, float("nan")), (0.36, 4.1e9))])
def test_secant_step_without_slope_fails(points):
    with pytest.raises(loop.BenchError):
        loop.secant_step(*points, 4.0e9)


# HELD START

def test_held_start_holds_every_node_and_skips_sources(monkeypatch, tmp_path):
    fake = FakeLoop(monkeypatch, tmp_path, {})
    lines = ["Vdd vdd 0 {vdd}", "Vrefsrc refsrc 0 pulse(0 {vdd} 1n 10p 10p 2n 4n)", "Rrefsrc refsrc refin 200"]
    holds = loop.held_start("dry", lines, {"xpll.vctrl": 0.331, "xpll.xpump.ps": 0.339, "ref": 0.0})
    assert fake.runs == ["dry_nodes"]
    assert ".ic v(xpll.vctrl)=3.310000e-01" in holds
    assert ".ic v(xpll.xpump.ps)=3.390000e-01" in holds
    assert ".ic v(xpll.xring.s1p)=0.000000e+00" in holds
    assert ".ic v(xpll.xcounters.a_long_node_name_past_the_column)=0.000000e+00" in holds
    assert not any("vdd" in line or "refsrc" in line or "#" in line for line in holds)
    assert len(holds) == len(DECK_NODES) - 2


def test_held_start_with_a_node_the_deck_lacks_fails(monkeypatch, tmp_path):
    FakeLoop(monkeypatch, tmp_path, {})
    with pytest.raises(BenchError, match="xpll.xpump.sp9"):
        loop.held_start("dry", ["Vdd vdd 0 {vdd}"], {"xpll.vctrl": 0.331, "xpll.xpump.sp9": 0.3})


def test_deck_nodes_from_a_garbled_listing_fails(monkeypatch, tmp_path):
    FakeNgspice(monkeypatch, tmp_path, [("    vctrl = 3.3e-01\nloop_bench_run_end\n", 0)])
    with pytest.raises(BenchError, match="no node list"):
        loop.deck_nodes("dry", ["* loop bench dry"])


def test_loop_decks_start_from_a_held_operating_point(monkeypatch, tmp_path):
    fake = FakeLoop(monkeypatch, tmp_path, {})
    lines = loop.loop_deck("step", 3, {"xpll.vctrl": 0.331, "xpll.xpump.ps": 0.339}, 1e-9,
                           loop.reference_pulse(loop.DRY_FIRST), 10e-9, loop.STEP_TRANSISTOR)
    tran = next(line for line in lines if line.startswith("tran "))
    assert "uic" not in tran
    assert ".ic v(xpll.xpump.ps)=3.390000e-01" in lines
    assert ".ic v(vdd)=0.7" not in lines


def test_loop_decks_start_the_ring_latched_without_a_kick(monkeypatch, tmp_path):
    fake = FakeLoop(monkeypatch, tmp_path, {})
    lines = loop.loop_deck("step", 3, {"xpll.vctrl": 0.331, "xpll.xring.s1p": 0.461}, 1e-9,
                           loop.reference_pulse(loop.DRY_FIRST), 10e-9, loop.STEP_TRANSISTOR)
    assert ".ic v(xpll.xring.s1p)=4.610000e-01" in lines
    assert ".ic v(xpll.xring.s1p)=0.000000e+00" not in lines
    assert not any(line.startswith("Ikick") for line in lines)


def test_settling_deck_holds_the_start_without_uic(monkeypatch, tmp_path):
    FakeLoop(monkeypatch, tmp_path, {})
    lines = loop.settle_deck("settle", MODEL, {"xpll.vctrl": 0.3, "xpll.xpump.ps": 0.339, "xpll.xring.vbot": 0.1},
                             1, loop.reference_pulse(loop.DRY_FIRST), 10e-9, loop.STEP_SETTLE)
    tran = next(line for line in lines if line.startswith("tran "))
    assert "uic" not in tran
    assert ".ic v(xpump.ps)=3.390000e-01" in lines
    assert f".ic v(vctrl)={VLOCK:.6e}" in lines
    assert not any("xring" in line for line in lines if line.startswith(".ic"))


def test_behavioural_ring_takes_the_model_ring_table(monkeypatch, tmp_path):
    # ring_model.sp holds one table point for each point of the model bench's ring table
    text = (loop.ROOT / "benches/models/ring_model.sp").read_text()
    header = text.split(".subckt ring_model", 1)[1].split("\n\n", 1)[0]
    assert sorted(word.split("=")[0] for word in header.split() if word.startswith("v") and "=" in word) == \
        [f"v{index + 1}" for index in range(loop.RING_MODEL_POINTS)]
    assert len(loop.real_model.RING_POINTS) == loop.RING_MODEL_POINTS
    FakeLoop(monkeypatch, tmp_path, {})
    lines = loop.settle_deck("settle", MODEL, {"xpll.vctrl": 0.3}, 1, loop.reference_pulse(loop.DRY_FIRST), 10e-9,
                             loop.STEP_SETTLE)
    ring = next(line for line in lines if line.startswith("Xring"))
    assert "v5=0.450000 f5=4.700000e+09" in ring and "v6" not in ring


@pytest.mark.parametrize("points", [3, 6])
def test_behavioural_ring_with_another_table_fails(monkeypatch, tmp_path, points):
    FakeLoop(monkeypatch, tmp_path, {})
    model = dict(MODEL, table=[(0.2 + 0.05 * index, 3.2e9 + 3e8 * index) for index in range(points)])
    with pytest.raises(BenchError, match="table points"):
        loop.settle_deck("settle", model, {"xpll.vctrl": 0.3}, 1, loop.reference_pulse(loop.DRY_FIRST), 10e-9,
                         loop.STEP_SETTLE)


def test_feedback_runt_from_the_held_start_is_dropped(monkeypatch):
    monkeypatch.setattr(loop, "VDD", VDD, raising=False)
    time = np.array([0, 9, 19, 28, 40, 222, 232, 900, 910, 4426, 4436]) * PS
    fb = np.array([0, 0.35, 0.45, 0.2, 0, 0, VDD, VDD, 0, 0, VDD])
    edges = loop.feedback_edges({"time": time, "v(fb)": fb})
    assert edges * 1e12 == pytest.approx([227, 4431], abs=0.5)


def test_feedback_pulse_just_wider_than_a_runt_is_kept(monkeypatch):
    monkeypatch.setattr(loop, "VDD", VDD, raising=False)
    time = np.array([0, 10, 20, 130, 140, 200]) * PS
    fb = np.array([0, 0, VDD, VDD, 0, 0])
    assert loop.feedback_edges({"time": time, "v(fb)": fb}) * 1e12 == pytest.approx([15], abs=0.5)


# OPERATING POINT WITH THE DETECTOR HELD

RAW = """Title: loop bench operating point
Date: Wed Dec 23 01:30:14  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vctrl)\tvoltage
\t2\tv(xpump.ps)\tvoltage
\t3\tv(n.xpump.nsp2#di)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t0.000000000000000e+00
\t3.408000000000000e-01
\t1.447314042196689e-01
\t1.447000000000000e-01
\t-1.4e-02
 1\t1.000000000000000e-13
\t3.500000000000000e-01
\t2.000000000000000e-01
\t2.000000000000000e-01
\t-1.4e-02
"""


def test_first_point_reads_node_voltages_at_time_zero(tmp_path):
    path = tmp_path / "start.raw"
    path.write_text(RAW)
    assert loop.first_point(path) == {"vctrl": pytest.approx(0.3408), "xpump.ps": pytest.approx(0.1447314)}


@pytest.mark.parametrize("text", [RAW.replace("No. Variables: 5", "No. Variables: five"),
                                  RAW.split("Values:")[0], RAW.replace("\t3.408000000000000e-01", "\tnan-ish"),
                                  RAW.replace("v(vctrl)", "i(x)").replace("v(xpump.ps)", "i(y)")])
def test_first_point_of_a_garbled_raw_file_fails(tmp_path, text):
    path = tmp_path / "start.raw"
    path.write_text(text)
    with pytest.raises(BenchError):
        loop.first_point(path)


def test_first_point_without_a_raw_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no raw file"):
        loop.first_point(tmp_path / "start.raw")


def test_operating_point_holds_the_detector_in_reset(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "VDD", VDD, raising=False)
    monkeypatch.setattr(loop, "HEADER", tmp_path / "header.sp", raising=False)
    monkeypatch.setattr(loop, "NETLIST", tmp_path / "cells.sp", raising=False)
    seen = {}

    def solve(name, lines):
        return {"vctrl": 0.3408, "xpfd.reset": 0.38, "up": 0.7}
    monkeypatch.setattr(loop, "solve", solve)

    def solve_held(name, lines, holds):
        seen["holds"] = holds
        seen["lines"] = lines
        return {"vctrl": 0.3408, "xbias.nbias": 0.25, "ibias_pump": 0.3, "ref": 0.0, "xpfd.reset": 0.0,
                "xring.s1p": 0.35, "xpump.ps": 0.0004}
    monkeypatch.setattr(loop, "solve_held", solve_held)
    monkeypatch.setattr(loop, "WORK", tmp_path, raising=False)
    monkeypatch.setattr(loop, "NOTES", [])

    def rest_state(work, header, netlist, vdd, vctrl, enabled, lock):
        seen["rest"] = (vctrl, enabled, lock)
        return {"xpump.ps": 0.3400}
    monkeypatch.setattr(loop.real_model, "rest_state", rest_state)

    def ring_start(band, vlock):
        seen["ring"] = (band, vlock)
        return {"xring.s1p": 0.0}
    monkeypatch.setattr(loop, "ring_start", ring_start)
    start = loop.operating_point(3, 0.3408)
    assert start["xpll.xpump.ps"] == 0.3400 and seen["rest"] == (0.3408, False, False)
    held = " ".join(seen["holds"])
    for node, value in (("xpfd.pre_up", VDD), ("xpfd.pre_dn", VDD), ("xpfd.core_upb", VDD),
                        ("xpfd.core_dnb", VDD), ("xpfd.reset", 0)):
        assert f"v({node})={value * 1:g}" in held
    assert start["xpll.xpfd.reset"] == 0.0 and start["xpll.vc1"] == 0.3408
    nodesets = " ".join(line for line in seen["lines"] if line.startswith(".nodeset"))
    assert "v(vctrl)=0.340800" in nodesets
    assert "v(up)=" not in nodesets and "xpfd." not in nodesets
    # the ring's own nodes come from its latched start without a shunt
    assert start["xpll.xring.s1p"] == 0.0 and seen["ring"] == (3, 0.3408)


def test_operating_point_refuses_a_ring_start_with_unknown_nodes(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "VDD", VDD, raising=False)
    monkeypatch.setattr(loop, "HEADER", tmp_path / "header.sp", raising=False)
    monkeypatch.setattr(loop, "NETLIST", tmp_path / "cells.sp", raising=False)
    monkeypatch.setattr(loop, "WORK", tmp_path, raising=False)
    monkeypatch.setattr(loop, "NOTES", [])
    monkeypatch.setattr(loop, "solve", lambda name, lines: {"vctrl": 0.3408})
    monkeypatch.setattr(loop, "solve_held", lambda name, lines, holds: {
        "vctrl": 0.3408, "xbias.nbias": 0.25, "ibias_pump": 0.3, "ref": 0.0, "xpump.ps": 0.0004,
        "xring.s1p": 0.35})
    monkeypatch.setattr(loop.real_model, "rest_state", lambda *args, **kwargs: {"xpump.ps": 0.34})
    monkeypatch.setattr(loop, "ring_start", lambda band, vlock: {"xring.s1p": 0.0, "xring.other": 0.3})
    with pytest.raises(loop.BenchError, match="xpll.xring.other"):
        loop.operating_point(3, 0.3408)


def test_ring_start_takes_the_model_bench_start_without_a_shunt(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "VDD", VDD, raising=False)
    monkeypatch.setattr(loop, "HEADER", tmp_path / "header.sp", raising=False)
    monkeypatch.setattr(loop, "NETLIST", tmp_path / "cells.sp", raising=False)
    monkeypatch.setattr(loop, "WORK", tmp_path, raising=False)
    monkeypatch.setattr(loop, "ring_structure", lambda netlist: {"stage_nodes": ["s1n", "s1p"]})
    calls = []

    def ring_operating_point(work, name, header, netlist, vdd, structure, band, vctrl, shunt):
        calls.append((name, band, vctrl, shunt))
        return {"xring.s1n": 0.7, "xring.nbf": 0.438, "xbias.nbias": 0.25, "ibias_ring": 0.3}
    monkeypatch.setattr(loop.real_model.jitter, "ring_operating_point", ring_operating_point)
    assert loop.ring_start(3, 0.3408) == {"xring.s1n": 0.7, "xring.nbf": 0.438}
    assert calls == [("start_ring", 3, 0.3408, "")]


def test_operating_point_refuses_a_rest_state_with_unknown_nodes(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "VDD", VDD, raising=False)
    monkeypatch.setattr(loop, "HEADER", tmp_path / "header.sp", raising=False)
    monkeypatch.setattr(loop, "NETLIST", tmp_path / "cells.sp", raising=False)
    monkeypatch.setattr(loop, "WORK", tmp_path, raising=False)
    monkeypatch.setattr(loop, "solve", lambda name, lines: {"vctrl": 0.3408})
    monkeypatch.setattr(loop, "solve_held", lambda name, lines, holds: {
        "vctrl": 0.3408, "xbias.nbias": 0.25, "ibias_pump": 0.3, "ref": 0.0, "xpump.ps": 0.0004})
    monkeypatch.setattr(loop.real_model, "rest_state", lambda *args, **kwargs: {"xpump.other": 0.3})
    with pytest.raises(loop.BenchError, match="xpll.xpump.other"):
        loop.operating_point(3, 0.3408)
