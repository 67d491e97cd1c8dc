import json
import math
from pathlib import Path

import numpy as np
import pytest

import jitter
import jitter_noise_cases
from jitter import JitterError

CARRIER = 4.0e9


def approx(expected, rel=1e-6, abs=0.0):
    # pytest's approx also passes anything within 1e-12, which is every density in A^2/Hz
    # and every time in seconds here
    return pytest.approx(expected, rel=rel, abs=abs)
PLAN = {"icp": 40e-6, "kvco": 4e9, "r": 5.2e3, "c1": 19.4e-12, "c2": 0.78e-12, "n": 16, "f_ref": 250e6,
        "delay": 2e-9}


# INTEGRATION

def test_flat_spectrum():
    offsets = np.logspace(3, 9, 25)
    level = -100.0
    expected = math.sqrt(2 * 1e-10 * (125e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert jitter.jitter_from_dbc(offsets, np.full(offsets.shape, level), CARRIER) == approx(expected, rel=1e-9)


def test_inverse_square_spectrum():
    # L = -100 dBc/Hz at 1 MHz falling 20 dB a decade
    offsets = np.logspace(3, 9, 13)
    constant = 1e-10 * 1e12
    density = 2 * constant / offsets ** 2
    expected = 2 * constant * (1 / 10e3 - 1 / 125e6)
    assert jitter.integrate(offsets, density) == approx(expected, rel=1e-9)
    rms = jitter.jitter_from_dbc(offsets, 10 * np.log10(density / 2), CARRIER)
    assert rms == approx(math.sqrt(expected) / (2 * math.pi * CARRIER), rel=1e-9)
    # about 5.6 ps, so a lost factor of two in S_phi = 2 L shows
    assert 5.5e-12 < rms < 5.75e-12


def test_inverse_spectrum():
    offsets = np.logspace(3, 9, 7)
    assert jitter.integrate(offsets, 1e-8 / offsets) == approx(1e-8 * math.log(125e6 / 10e3), rel=1e-9)


def test_integration_band_outside_offsets_fails():
    offsets = np.logspace(5, 9, 5)
    with pytest.raises(JitterError):
        jitter.integrate(offsets, np.ones(5))
    with pytest.raises(JitterError):
        jitter.integrate(np.logspace(3, 9, 5), np.array([1, 1, -1, 1, 1.0]))


# LOOP SHAPING

def test_crossover_of_the_plan():
    assert 7e6 < jitter.crossover(PLAN) < 9.5e6


def test_shaping_well_inside_the_bandwidth():
    low = np.array([10e3])
    transfer = jitter.shaping(low, PLAN)
    gain = abs(jitter.loop_gain(low, PLAN)[0][0])
    assert gain > 1e3
    assert transfer["input"][0] == approx(PLAN["n"] ** 2, rel=1e-3)
    assert transfer["ring"][0] == approx(1 / gain ** 2, rel=2e-3)
    # in band a pump current reads as a phase of 2 pi / Icp at the detector
    assert transfer["current"][0] == approx((2 * math.pi * PLAN["n"] / PLAN["icp"]) ** 2, rel=1e-3)


def test_shaping_well_outside_the_bandwidth():
    high = np.array([2e9])
    transfer = jitter.shaping(high, PLAN)
    omega = 2 * math.pi * high[0]
    # C2 alone carries the pump current up there
    gain = PLAN["icp"] * PLAN["kvco"] / (PLAN["n"] * PLAN["c2"] * omega ** 2)
    assert transfer["ring"][0] == approx(1.0, rel=1e-2)
    assert transfer["input"][0] == approx(PLAN["n"] ** 2 * gain ** 2, rel=2e-2)
    # resistor noise reaches vctrl through the C2 pole, then the oscillator
    divider = PLAN["c1"] / (PLAN["c1"] + PLAN["c2"]) / (omega * PLAN["r"] * PLAN["c1"] * PLAN["c2"]
                                                        / (PLAN["c1"] + PLAN["c2"]))
    expected = (divider * 2 * math.pi * PLAN["kvco"] / omega) ** 2
    assert transfer["resistor"][0] == approx(expected, rel=2e-2)


# IMPULSE SENSITIVITY

def synthetic_kicks(sensitivity, charge, period=250e-12, count=24, spacing=8, lag=60e-12):
    # output edges of a drifting clock that steps by -sensitivity*charge/(2 pi) periods
    # at each kick, with the first periods after each kick disturbed
    kicks = 1e-9 + np.arange(count) * (spacing + 1 / count) * period + 0.3 * period
    edges, shift = [], 0.0
    index = 0
    moment = 0.0
    drift = 2e-5
    for cycle in range(int((kicks[-1] + (spacing + 1) * period) / period) + 2):
        moment = cycle * period * (1 + drift * cycle / 100)
        while index < count and kicks[index] < moment + shift - lag:
            phase = 2 * math.pi * (((kicks[index] - (moment + shift - period - lag)) / period) % 1)
            shift -= sensitivity(phase) * charge / (2 * math.pi) * period
            index += 1
        disturbance = 0.0
        if index and moment + shift - kicks[index - 1] < 2.5 * period:
            disturbance = 3e-12
        edges.append(moment + shift + disturbance)
    edges = np.array(edges)
    return edges, edges - lag, kicks


def test_isf_from_a_synthetic_record():
    def sensitivity(phase):
        # about 0.01 rad for the charge, as in the ring runs
        return 2e14 * math.sin(phase) + 5e13

    charge = 50e-18
    edges, reference, kicks = synthetic_kicks(sensitivity, charge)
    phases, found, gap = jitter.isf_from_edges(edges, reference, kicks, charge)
    expected = np.array([sensitivity(phase) for phase in phases])
    assert np.allclose(found, expected, rtol=0, atol=0.01 * 2e14)
    assert gap < math.pi / 2
    # the cycle mean carries the flicker, so its sign and size must hold too
    assert np.mean(jitter.periodic_interp(np.linspace(0, 2 * math.pi, 200, endpoint=False), phases, found)) \
        == approx(5e13, rel=0.05)


def test_isf_sign_of_a_delay():
    edges, reference, kicks = synthetic_kicks(lambda phase: -1e14, 50e-18)
    _, found, _ = jitter.isf_from_edges(edges, reference, kicks, 50e-18)
    assert np.allclose(found, -1e14, rtol=0.01)


def test_rising_edges_of_a_clock():
    time = np.arange(0, 4e-9, 1e-12)
    clock = 0.35 - 0.35 * np.cos(2 * math.pi * 4e9 * time)
    edges = jitter.rising_edges({"time": time, "v(clkp)": clock}, "v(clkp)", 0.35)
    # the clock starts at its minimum and crosses mid-swing a quarter period later
    assert edges[0] == approx(62.5e-12, abs=0.2e-12)
    assert np.median(np.diff(edges)) == approx(250e-12, abs=0.1e-12)
    with pytest.raises(JitterError):
        jitter.rising_edges({"time": time, "v(clkp)": 0.35 + 1e-3 * clock}, "v(clkp)", 0.35)


def cycle_record(stop=5e-9):
    time = np.arange(0, stop, 0.1e-12)
    angle = 2 * math.pi * 4e9 * time
    return {"time": time, "v(xring.s1n)": 0.35 - 0.35 * np.cos(angle), "v(xring.other)": 0.35 + 0.35 * np.sin(angle),
            "v(xbias.flat)": np.full(time.shape, 0.42), "v(clkp)": 0.35 - 0.35 * np.cos(angle)}


def test_cycle_states_at_known_phases():
    states = jitter.cycle_states(cycle_record(), "s1n", [0.0, math.pi / 2, math.pi], ["s1n"])
    # phase zero is the rising mid-swing crossing of s1n, where the other node peaks
    assert [sorted(state) for state in states] == [["clkp", "xbias.flat", "xring.other"]] * 3
    assert [state["xring.other"] for state in states] == approx([0.70, 0.35, 0.0], abs=2e-3)
    assert all(state["xbias.flat"] == approx(0.42) for state in states)


def test_cycle_states_need_a_swing_and_free_nodes():
    record = cycle_record()
    with pytest.raises(JitterError):
        jitter.cycle_states(dict(record, **{"v(xring.s1n)": np.full(record["time"].shape, 0.3)}), "s1n", [0.0],
                            ["s1n"])
    with pytest.raises(JitterError):
        jitter.cycle_states({key: record[key] for key in ("time", "v(xring.s1n)", "v(clkp)")}, "s1n", [0.0],
                            ["s1n"])
    with pytest.raises(JitterError):
        # one cycle after the warm-up is not a whole cycle between two rising crossings
        jitter.cycle_states(cycle_record(3.1e-9), "s1n", [0.0], ["s1n"])


def test_nodeset_lines():
    start = {f"xring.n{index:02d}": index / 100 for index in range(10)}
    lines = jitter.nodeset_lines(start)
    assert len(lines) == 2
    assert lines[0].startswith(".nodeset v(xring.n00)=0.000000 v(xring.n01)=0.010000")
    assert lines[1] == ".nodeset v(xring.n08)=0.080000 v(xring.n09)=0.090000"
    assert jitter.nodeset_lines({}) == []


def test_kick_plan_covers_the_cycle():
    period, settled = 250e-12, 3e-9
    runs = jitter.kick_plan(settled, period)
    assert len(runs) == jitter.KICK_RUNS
    assert sum(run.size for run in runs) == jitter.KICKS
    fractions = np.concatenate([((run - settled) / period) % 1.0 for run in runs])
    assert jitter.widest_gap(2 * math.pi * fractions) < jitter.LARGEST_GAP / 2
    for run in runs:
        # every kick lands its own number of spacings after the first period, in order
        assert np.all(np.diff(run) > (jitter.KICK_SPACING - 1) * period)
        assert run[0] >= settled


@pytest.mark.parametrize("shift", [0.0, 4.0])
def test_widest_gap_across_the_wrap(shift):
    phases = (np.array([0.3, 1.0, 2.5, 4.0, 5.0]) + shift) % (2 * math.pi)
    assert jitter.widest_gap(phases) == approx(2 * math.pi - 5.0 + 0.3, rel=1e-9)


def test_secant_trim_of_vctrl():
    # 4.0 GHz at 0.30 V and 5 GHz/V, seen through points in either order
    ring = lambda vctrl: {"vctrl": vctrl, "hz": 4.0e9 + 5e9 * (vctrl - 0.30)}
    assert jitter.secant([ring(0.33), ring(0.36)], 4.0e9) == approx(0.30, rel=1e-9)
    assert jitter.secant([ring(0.36), ring(0.33)], 4.0e9) == approx(0.30, rel=1e-9)
    # the two points nearest the target are used, a far one is not
    bent = [ring(0.31), ring(0.29), {"vctrl": 0.45, "hz": 9e9}]
    assert jitter.secant(bent, 4.0e9) == approx(0.30, rel=1e-9)
    with pytest.raises(JitterError):
        jitter.secant([ring(0.31), dict(ring(0.33), hz=ring(0.31)["hz"])], 4.0e9)


def test_held_stage_is_the_first_pair():
    assert jitter.held_stage({"stage_nodes": ["s1n", "s1p", "s2n", "s2p"]}) == ("s1n", "s1p")
    with pytest.raises(JitterError):
        jitter.held_stage({"stage_nodes": ["s1n", "s2n", "s2p", "s3p"]})


def test_isf_needs_increasing_kicks():
    edges = np.arange(80) * 250e-12
    with pytest.raises(JitterError):
        jitter.isf_from_edges(edges, edges, [4e-9, 2e-9], 50e-18)


def test_isf_needs_edges():
    with pytest.raises(JitterError):
        jitter.isf_from_edges(np.arange(5) * 250e-12, np.arange(5) * 250e-12, [0.5e-9], 50e-18)


# RING PHASE NOISE FROM SENSITIVITY AND NOISE

def test_white_and_flicker_weighting():
    frequency = np.logspace(3, 11, 17)
    offsets = np.array([1e5, 1e6])
    phase = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    white = 1e-24
    corner = 1e6
    total = white * (1 + corner / frequency)
    flicker = white * corner / frequency
    spectra = {"xring.n1": [(total, flicker)] * phase.size}

    flat = jitter.ring_stage_noise(offsets, CARRIER, phase, np.full(phase.size, 1e16), phase, frequency, spectra, 8)
    expected = 8 * 1e32 * (white + white * corner / offsets) / (2 * math.pi * offsets) ** 2
    assert np.allclose(flat, expected, rtol=1e-3)

    # a sensitivity with no cycle mean keeps the white part (its rms) and loses the flicker
    odd = jitter.ring_stage_noise(offsets, CARRIER, phase, 1e16 * math.sqrt(2) * np.sin(phase), phase, frequency,
                                  spectra, 8)
    assert np.allclose(odd, 8 * 1e32 * white / (2 * math.pi * offsets) ** 2, rtol=1e-3)


# NOISE FILES

@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return jitter_noise_cases.write_cases(tmp_path_factory.mktemp("noise"))


def test_noise_file_reads(cases):
    frequency, spectra = jitter.noise_spectra(jitter.read_raw(cases / "jitter_noise_good.raw"))
    assert list(frequency) == [1e3, 1e6, 1e9]
    total, flicker = spectra["xring.nn1a"]
    assert total[0] == approx(9e-22)
    assert flicker[0] == approx(4e-22)
    assert spectra["xring.np1a"][0][2] == approx(2.5e-25)
    # parts such as _id and _thermal are not devices of their own
    assert set(spectra) == {"xring.nn1a", "xring.np1a", "xring.rleak", "nnload"}


@pytest.mark.parametrize("name", ["jitter_noise_truncated.raw", "jitter_noise_garbled.raw", "no_such_file.raw"])
def test_bad_noise_file_fails(cases, name):
    with pytest.raises(JitterError):
        jitter.noise_spectra(jitter.read_raw(cases / name))


def test_noise_that_does_not_add_up_fails(cases):
    with pytest.raises(JitterError):
        jitter.noise_spectra(jitter.read_raw(cases / "jitter_noise_unbalanced.raw"))


def test_noise_file_without_total_fails(cases, tmp_path):
    text = (cases / "jitter_noise_good.raw").read_text()
    names = text.replace("onoise_spectrum", "onoise_other")
    (tmp_path / "no_total.raw").write_text(names)
    with pytest.raises(JitterError):
        jitter.noise_spectra(jitter.read_raw(tmp_path / "no_total.raw"))


@pytest.mark.parametrize("voltage, good", [(0.35, True), (0.79, True), (0.81, False), (-0.11, False),
                                            (-3e4, False)])
def test_operating_point_inside_the_rails(voltage, good):
    point = {"v(vdd)": np.array([0.7]), "v(xring.held2)": np.array([voltage]), "i(vsense)": np.array([1e3])}
    if good:
        jitter.check_operating_point(point, 0.7)
    else:
        with pytest.raises(JitterError):
            jitter.check_operating_point(point, 0.7)
    with pytest.raises(JitterError):
        jitter.check_operating_point({"i(vsense)": np.array([1e-6])}, 0.7)


def test_complex_raw_reads(tmp_path):
    (tmp_path / "ac.raw").write_text("\n".join([
        "Title: ac", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 2", "No. Points: 2", "Variables:",
        "\t0\tfrequency\tfrequency", "\t1\tv(out)\tvoltage", "Values:",
        " 0\t1.0e+06,0.0e+00", "\t2.5e-01,-1.0e+00", " 1\t2.0e+06,0.0e+00", "\t5.0e-01,3.0e+00", ""]))
    raw = jitter.read_raw(tmp_path / "ac.raw")
    assert raw["v(out)"][0] == approx(0.25 - 1j)
    assert raw["v(out)"][1] == approx(0.5 + 3j)
    assert np.real(raw["frequency"][1]) == approx(2e6)


def test_raw_without_values_fails(tmp_path):
    (tmp_path / "empty.raw").write_text("Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n"
                                       "\t0\ttime\ttime\nBinary:\n")
    with pytest.raises(JitterError):
        jitter.read_raw(tmp_path / "empty.raw")


# NETLIST

def test_ring_structure(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt ring vdd vss vctrl ibias band0 band1 band2 band3 clkp clkn",
        "Nfix vbot ibias vss vss nmos_rvt l=42n nfin=2",
        "Np1 s1n s2p vdd vdd pmos_slvt l=42n nfin=2",
        "Nn1 s1n s2p vbot vss nmos_slvt l=42n nfin=2",
        "Np2 s1p s2n vdd vdd pmos_slvt l=42n nfin=2",
        "Nn2 s1p s2n vbot vss nmos_slvt l=42n nfin=2",
        "Np3 s2n s1n vdd vdd pmos_slvt l=42n nfin=2",
        "Nn3 s2n s1n vbot vss nmos_slvt l=42n nfin=2",
        "Np4 s2p s1p vdd vdd pmos_slvt l=42n nfin=2",
        "Nn4 s2p s1p vbot vss nmos_slvt l=42n nfin=2",
        ".ends ring"]) + "\n")
    structure = jitter.ring_structure(netlist)
    assert structure["stage_nodes"] == ["s1n", "s1p", "s2n", "s2p"]
    assert structure["starving"] == "vbot"
    assert "nfix" not in structure["stage_devices"] and "nn1" in structure["stage_devices"]
    with pytest.raises(JitterError):
        jitter.subcircuit(netlist, "pump")


def test_starving_node_is_the_most_shared_source(tmp_path):
    # vbot feeds four stage NMOS and vaux two, then the other way round
    for many, few in (("vbot", "vaux"), ("vaux", "vbot")):
        netlist = tmp_path / f"{many}.spice"
        lines = [".subckt ring vdd vss vctrl ibias band0 band1 band2 band3 clkp clkn"]
        for index, node in enumerate(("s1n", "s1p", "s2n", "s2p", "s3n", "s3p")):
            source = many if index < 4 else few
            lines.append(f"Nn{index} {node} in{index} {source} vss nmos_slvt l=42n nfin=2")
        lines.append(".ends ring")
        netlist.write_text("\n".join(lines) + "\n")
        assert jitter.ring_structure(netlist)["starving"] == many


def test_ring_without_stage_nodes_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring vdd vss a b\nNn1 a b vbot vss nmos_rvt l=21n nfin=2\n.ends ring\n")
    with pytest.raises(JitterError):
        jitter.ring_structure(netlist)


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 25\n.param vdd=0.665\n.TEMP -40\n")
    assert jitter.header_temperature(header) == -40.0
    header.write_text("* ss\n.param vdd=0.665\n")
    with pytest.raises(JitterError):
        jitter.header_temperature(header)


# SMALL HELPERS

def test_periodic_interp_wraps():
    known = np.array([0.5, 3.0, 5.5])
    values = np.array([1.0, 2.0, 4.0])
    # halfway from 5.5 to 0.5 + 2 pi
    middle = (5.5 + 0.5 + 2 * math.pi) / 2
    assert jitter.periodic_interp(middle, known, values) == approx(2.5)
    assert jitter.periodic_interp(middle - 2 * math.pi, known, values) == approx(2.5)


def test_log_interp_is_exact_for_a_power_law():
    frequency = np.array([1e3, 1e5, 1e7])
    assert jitter.log_interp(frequency, 1e-20 * 1e3 / frequency, 3e4) == approx(1e-20 / 30, rel=1e-12)


def test_isf_normalisation():
    phase = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    charge_swing = 10e-15 * 0.45
    rms, mean = jitter.normalised_isf(phase, 2e14 * np.sin(phase) - 5e13, charge_swing)
    assert rms == approx(math.sqrt((2e14) ** 2 / 2 + (5e13) ** 2) * charge_swing, rel=1e-3)
    assert mean == approx(-5e13 * charge_swing, rel=1e-6)


@pytest.mark.parametrize("shift", [0.0, 4.5])
def test_isf_widest_gap_either_side(shift):
    # kicks at 0.2, 1.0, 1.4 and 2.0 rad leave the widest gap across the wrap, and a shift
    # of 4.5 rad puts it inside the sorted phases
    period = 250e-12
    wanted = (np.array([0.2, 1.0, 1.4, 2.0]) + shift) % (2 * math.pi)
    edges = np.arange(60) * period
    kicks = np.array([(8 * (index + 1) + phase / (2 * math.pi)) * period for index, phase in enumerate(wanted)])
    phases, _, gap = jitter.isf_from_edges(edges, edges, kicks, 50e-18, spacing=8, settle=2)
    assert np.allclose(phases, np.sort(wanted), atol=1e-6)
    assert gap == approx(2 * math.pi - 1.8, abs=1e-6)


def test_loop_figures_checked():
    loop = dict(PLAN, band=3, vctrl=0.32, dead_zone=0.0)
    jitter.check_loop(loop)
    with pytest.raises(JitterError):
        jitter.check_loop({key: value for key, value in loop.items() if key != "icp"})
    with pytest.raises(JitterError):
        jitter.check_loop(dict(loop, r=-5.2e3))
    with pytest.raises(JitterError):
        jitter.check_loop(dict(loop, kvco=float("nan")))


def test_crossover_is_unity_gain():
    found = jitter.crossover(PLAN)
    assert abs(jitter.loop_gain(np.array([found]), PLAN)[0][0]) == approx(1.0, rel=1e-3)
    with pytest.raises(JitterError):
        jitter.crossover(dict(PLAN, icp=1e-12))


# BUDGET

def synthetic_sources(isf=1e14, white=1e-23, tail=1e-22, nodes=8):
    frequency = np.logspace(3, 11, 17)
    phase = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    quiet = np.full(frequency.shape, 1e-60)
    return {"carrier_hz": CARRIER, "ring_hz": CARRIER, "ring_loop_hz": CARRIER, "ring_slope_hz_per_v": 4e9,
            "vctrl": 0.32, "temperature_c": 25.0, "notes": [],
            "isf": {"phase": phase, "rad_per_coulomb": np.full(8, isf), "node": "s1n", "gap": math.pi / 4,
                    "capacitance_f": 10e-15, "swing_v": 0.45},
            "stage": {"phase": phase, "frequency": frequency, "nodes": nodes,
                      "spectra": {"xring.n1": [(np.full(frequency.shape, white), quiet)] * 8}},
            "tail": {"frequency": frequency, "current": {"ring_tail": np.full(frequency.shape, tail), "bias": quiet},
                     "hz_per_a": 1e12, "pinned_gain_a_per_v": 1e-3},
            "pump": {"offsets": jitter.OFFSETS.copy(), "current": np.full(jitter.OFFSETS.shape, 1e-60),
                     "bias": np.full(jitter.OFFSETS.shape, 1e-60), "duty": 5e-4, "on_time_s": 2e-12},
            "gate_sigma_s": 1e-18}


def test_budget_free_running_levels():
    loop = dict(PLAN, band=3, vctrl=0.32, dead_zone=3e-12)
    result = jitter.budget(synthetic_sources(), loop)
    # 8 nodes of 1e14 rad/C and 1e-23 A^2/Hz: S_phi = 8e5 / (2 pi 1 MHz)^2, L half of that
    stages = 10 * math.log10(8 * 1e28 * 1e-23 / (2 * math.pi * 1e6) ** 2 / 2)
    at = np.flatnonzero(np.isclose(result["offsets"], 1e6, rtol=0.2))[0]
    offset = result["offsets"][at]
    assert result["free_running_dbc"]["ring_stages"][at] == approx(stages - 20 * math.log10(offset / 1e6),
                                                                          abs=0.01)
    # 1 MHz/uA and 1e-22 A^2/Hz give 100 Hz^2/Hz of frequency noise, so S_phi = 1e-10 at 1 MHz
    assert result["free_running_dbc"]["ring_tail"][at] == approx(
        10 * math.log10(1e-10 / 2) - 20 * math.log10(offset / 1e6), abs=0.01)
    total = 10 * math.log10(10 ** (stages / 10) + 1e-10 / 2)
    assert result["free_running_1mhz_dbc"] == approx(total, abs=0.01)
    assert result["sources_ps"]["dead_zone"] == approx(3 / math.sqrt(12), rel=1e-9)


def test_budget_sums_its_sources():
    loop = dict(PLAN, band=3, vctrl=0.32, dead_zone=3e-12)
    result = jitter.budget(synthetic_sources(), loop)
    sources = result["sources_ps"]
    assert result["rj_ps"] == approx(math.sqrt(sum(value ** 2 for value in sources.values())), rel=1e-3)
    assert sum(result["shares"].values()) == approx(1.0, rel=2e-3)
    # each drawn curve integrates to its own figure
    for key in ("ring_stages", "ring_tail", "resistor"):
        drawn = jitter.jitter_from_dbc(result["offsets"], result["phase_noise"][key], CARRIER) * 1e12
        assert drawn == approx(sources[key], rel=1e-9)


def test_budget_ring_noise_scales_with_its_density():
    loop = dict(PLAN, band=3, vctrl=0.32, dead_zone=0.0)
    low = jitter.budget(synthetic_sources(white=1e-23), loop)["sources_ps"]["ring_stages"]
    high = jitter.budget(synthetic_sources(white=4e-23), loop)["sources_ps"]["ring_stages"]
    assert high / low == approx(2.0, rel=1e-6)


def test_budget_resistor_against_the_plan():
    # 4kTR of 5.2 kOhm at 25 C through the loop of the plan is a fraction of a picosecond
    loop = dict(PLAN, band=3, vctrl=0.32, dead_zone=0.0)
    resistor = jitter.budget(synthetic_sources(), loop)["sources_ps"]["resistor"]
    offsets = jitter.OFFSETS
    density = 4 * jitter.BOLTZMANN * 298.15 * PLAN["r"] * jitter.shaping(offsets, loop)["resistor"]
    assert resistor == approx(math.sqrt(jitter.integrate(offsets, density)) * 1e12 / (2 * math.pi * CARRIER))
    assert 0.05 < resistor < 1.0


# KNOWN ANSWERS OF THE BUDGET LINES

def flat_shaping(offsets, loop):
    # every source but the detector input cut, which passes N^2 at every offset
    offsets = np.asarray(offsets, dtype=float)
    quiet = np.zeros(offsets.shape)
    return {"ring": quiet, "input": np.full(offsets.shape, float(loop["n"]) ** 2), "current": quiet,
            "resistor": quiet}


def test_edge_noise_over_the_whole_nyquist_band(monkeypatch):
    # White edge noise sampled once a reference cycle and passed flat over 10 kHz to f_ref / 2
    # (125 MHz) comes back as its own rms, sigma times the square root of the gate count.
    monkeypatch.setattr(jitter, "shaping", flat_shaping)
    loop = dict(PLAN, band=3, vctrl=0.32, dead_zone=0.0)
    sigma = 100e-15
    result = jitter.budget(dict(synthetic_sources(), gate_sigma_s=sigma), loop)
    band = (jitter.F_HIGH - jitter.F_LOW) / (PLAN["f_ref"] / 2)
    for key, gates in (("detector", jitter.DETECTOR_GATES), ("divider", jitter.DIVIDER_GATES)):
        assert result["sources_ps"][key] == approx(sigma * 1e12 * math.sqrt(gates * band), rel=1e-6)


def test_edge_phase_density_of_a_sampled_white_sequence():
    # periodogram of a white sequence of edge times, one a reference cycle
    rng = np.random.default_rng(11)
    sigma, f_ref, count, records = 0.2e-12, 250e6, 256, 400
    phase = 2 * math.pi * f_ref * rng.normal(0.0, sigma, size=(records, count))
    spectrum = np.abs(np.fft.rfft(phase, axis=1)[:, 1:-1]) ** 2
    one_sided = 2 * np.mean(spectrum) / (count * f_ref)
    assert jitter.edge_phase_density(sigma, 1, f_ref) == approx(one_sided, rel=0.03)
    assert jitter.edge_phase_density(sigma, 6, f_ref) == approx(6 * one_sided, rel=0.03)


def test_edge_variance_of_a_white_current():
    # the charge of a white current of one-sided density S over the delay, drawn many times
    rng = np.random.default_rng(7)
    density, delay, current, steps = 4e-23, 12e-12, 25e-6, 48
    step = delay / steps
    samples = rng.normal(0.0, math.sqrt(density / 2 / step), size=(20000, steps))
    shifts = samples.sum(axis=1) * step / current
    assert jitter.edge_variance(density, delay, current) == approx(np.var(shifts), rel=0.04)


def fake_gate_runs(vdd, rising, falling, pull_up, pull_down):
    # delays of the second inverter, and (density, current) of the PMOS and the NMOS
    def simulate(work, name, lines):
        work = Path(work)
        if name == "gate_delay":
            time = np.arange(0, 250e-12, 0.1e-12)
            first = np.interp(time, [0, 23e-12, 27e-12, 123e-12, 127e-12, 250e-12], [vdd, vdd, 0, 0, vdd, vdd])
            second = np.interp(time, [0, 23e-12 + rising, 27e-12 + rising, 123e-12 + falling, 127e-12 + falling,
                                      250e-12], [0, 0, vdd, vdd, 0, 0])
            rows = ["time v(c1) v(c2)"] + [f"{t:.6e} {a:.6e} {b:.6e}" for t, a, b in zip(time, first, second)]
            (work / "gate_delay.txt").write_text("\n".join(rows) + "\n")
            return ""
        level = float(next(line.split()[3] for line in lines if line.startswith("Vin ")))
        density, current = pull_up if level < vdd / 2 else pull_down
        jitter_noise_cases.point_raw(work / f"{name}_op.raw", {"i(vsense)": -current})
        jitter_noise_cases.point_raw(work / f"{name}.raw", {"frequency": 1e9, "onoise_spectrum": math.sqrt(density)})
        return ""
    return simulate


@pytest.mark.parametrize("rising, falling", [(9e-12, 5e-12), (5e-12, 9e-12)])
def test_gate_edge_pairs_each_edge_with_its_device(monkeypatch, tmp_path, rising, falling):
    pull_up, pull_down = (8e-23, 20e-6), (2e-23, 30e-6)
    monkeypatch.setattr(jitter, "simulate", fake_gate_runs(0.7, rising, falling, pull_up, pull_down))
    delays = jitter.gate_delays(tmp_path, "header", 0.7)
    assert delays["rising"] == approx(rising, abs=0.05e-12)
    assert delays["falling"] == approx(falling, abs=0.05e-12)
    noises = {edge: jitter.gate_noise(tmp_path, "header", 0.7, edge) for edge in delays}
    expected = (pull_up[0] / 2 * rising / pull_up[1] ** 2 + pull_down[0] / 2 * falling / pull_down[1] ** 2) / 2
    assert jitter.gate_edge_jitter(delays, noises) == approx(math.sqrt(expected), rel=1e-3)
    with pytest.raises(JitterError):
        jitter.gate_edge_jitter({"rising": rising}, noises)


@pytest.mark.parametrize("off_level, on_level", [(1e-24, 4e-22), (4e-22, 1e-24)])
def test_pump_states_weighted_by_their_time(off_level, on_level):
    frequency = np.logspace(3, 11, 9)
    flat = lambda level: (np.full(frequency.shape, level), np.zeros(frequency.shape))
    states = {False: (frequency, {"xpump.nup": flat(off_level), "xbias.ncore": flat(2 * off_level)}),
              True: (frequency, {"xpump.nup": flat(on_level), "xbias.ncore": flat(2 * on_level)})}
    duty = 0.004
    pump = jitter.pump_weighted(states, duty)
    assert pump["pump"] == approx(np.full(jitter.OFFSETS.shape, (1 - duty) * off_level + duty * on_level),
                                         rel=1e-9)
    assert pump["bias"] == approx(2 * pump["pump"], rel=1e-9)
    with pytest.raises(JitterError):
        jitter.pump_weighted(states, 1.2)
    with pytest.raises(JitterError):
        jitter.pump_weighted({False: states[False]}, duty)


def test_single_sideband_is_half_the_phase_density():
    assert jitter.single_sideband(2e-10) == approx(-100.0, abs=1e-9)
    assert jitter.single_sideband(np.array([2e-8, 2e-12])) == approx([-80.0, -120.0], abs=1e-9)


def test_every_drawn_curve_integrates_to_its_figure():
    loop = dict(PLAN, band=3, vctrl=0.32, dead_zone=0.0)
    result = jitter.budget(dict(synthetic_sources(), gate_sigma_s=1e-13), loop)
    for key, curve in result["phase_noise"].items():
        figure = result["rj_ps"] if key == "total" else result["sources_ps"][key]
        assert jitter.jitter_from_dbc(result["offsets"], curve, CARRIER) * 1e12 == approx(figure, rel=1e-6)


def test_resistor_curve_at_a_known_level():
    # 4kTR of 5.2 kOhm at 25 C well above the crossover, through C2 alone, L = S_phi / 2
    loop = dict(PLAN, band=3, vctrl=0.32, dead_zone=0.0)
    result = jitter.budget(synthetic_sources(), loop)
    at = np.argmin(np.abs(result["offsets"] - 100e6))
    omega = 2 * math.pi * result["offsets"][at]
    series = PLAN["c1"] * PLAN["c2"] / (PLAN["c1"] + PLAN["c2"])
    divider = PLAN["c1"] / (PLAN["c1"] + PLAN["c2"]) / abs(1 + 1j * omega * PLAN["r"] * series)
    density = 4 * jitter.BOLTZMANN * 298.15 * PLAN["r"] * (divider * 2 * math.pi * PLAN["kvco"] / omega) ** 2
    closed = abs(1 / (1 + jitter.loop_gain(result["offsets"][at:at + 1], loop)[0][0])) ** 2
    assert result["phase_noise"]["resistor"][at] == approx(10 * math.log10(density * closed / 2), abs=0.01)


# BAND CHOICE

@pytest.mark.parametrize("target, expected", [(4.0e9, 3), (4.35e9, 2)])
def test_band_nearest_the_target(monkeypatch, tmp_path, target, expected):
    # band k runs at 5 GHz * 0.92^k at the middle of the window, 4 GHz/V around it
    def frequency(work, name, header, netlist, vdd, structure, band, vctrl, stop=4e-9):
        return 5e9 * 0.92 ** band + 4e9 * (vctrl - 0.4643 * vdd)

    monkeypatch.setattr(jitter, "ring_structure", lambda netlist: {})
    monkeypatch.setattr(jitter, "ring_frequency", frequency)
    band, vctrl, gain = jitter.measured_ring(tmp_path, "header", "netlist", 0.7, target)
    assert band == expected
    assert frequency(None, "", "", "", 0.7, {}, band, vctrl) == approx(target, rel=1e-9)
    assert gain == approx(4e9, rel=1e-9)


# PLOT

def test_plot_writes_a_picture(tmp_path):
    loop = dict(PLAN, band=3, vctrl=0.32, dead_zone=3e-12)
    result = jitter.budget(synthetic_sources(), loop)
    jitter.plot(result, tmp_path / "phase_noise.png")
    assert (tmp_path / "phase_noise.png").read_bytes()[:4] == b"\x89PNG"
    del result["phase_noise"]["total"]
    with pytest.raises(JitterError):
        jitter.plot(result, tmp_path / "broken.png")


def test_result_files(tmp_path):
    loop = dict(PLAN, band=3, vctrl=0.32, dead_zone=3e-12)
    result = jitter.budget(synthetic_sources(), loop)
    jitter.write_result(tmp_path, result, loop)
    summary = json.loads((tmp_path / "jitter_result.json").read_text())
    assert summary["rj_ps"] == approx(result["rj_ps"])
    rows = (tmp_path / "phase_noise.csv").read_text().splitlines()
    assert rows[0].split(",")[0] == "offset_hz" and "total" in rows[0].split(",")
    assert len(rows) == jitter.OFFSETS.size + 1


def test_result_files_read_back(tmp_path):
    loop = dict(PLAN, band=3, vctrl=0.32, dead_zone=3e-12)
    result = jitter.budget(synthetic_sources(), loop)
    jitter.write_result(tmp_path, result, loop)
    back = jitter.read_result(tmp_path)
    assert back["rj_ps"] == approx(result["rj_ps"])
    assert back["offsets"] == approx(result["offsets"], rel=1e-6)
    for key, curve in result["phase_noise"].items():
        assert back["phase_noise"][key] == approx(curve, rel=0, abs=1e-3)
    assert back["free_running_dbc"]["total"] == approx(result["free_running_dbc"]["total"], rel=0, abs=1e-3)
    jitter.plot(back, tmp_path / "again.png", run="test")
    assert (tmp_path / "again.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("damage", ["cut", "word", "no_total"])
def test_damaged_result_files_fail(tmp_path, damage):
    loop = dict(PLAN, band=3, vctrl=0.32, dead_zone=3e-12)
    jitter.write_result(tmp_path, jitter.budget(synthetic_sources(), loop), loop)
    table = tmp_path / "phase_noise.csv"
    lines = table.read_text().splitlines()
    if damage == "cut":
        lines[5] = ",".join(lines[5].split(",")[:-2])
    elif damage == "word":
        lines[5] = lines[5].replace(",", ",nan?,", 1)
    else:
        lines[0] = lines[0].replace("total", "sum")
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(JitterError):
        jitter.read_result(tmp_path)


def test_estimate_without_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    with pytest.raises(JitterError):
        jitter.estimate(tmp_path / "run", header, tmp_path / "cells.spice", 0.7,
                        dict(PLAN, band=3, vctrl=0.32, dead_zone=0.0))


def test_a_failed_deck_is_not_retried(monkeypatch, tmp_path):
    # signoff voids a run on any ngspice error, so a second try could only hide the first
    decks = []

    def simulate(work, name, lines):
        decks.append(name)
        raise JitterError("timestep too small")

    monkeypatch.setattr(jitter, "simulate", simulate)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss ibias_pump ibias_ring vmid\n.ends bias\n"
                       ".subckt ring vdd vss vctrl ibias band0 band1 band2 band3 clkp clkn\n.ends ring\n")
    structure = {"ports": ["vdd", "vss", "vctrl", "ibias", "band0", "band1", "band2", "band3", "clkp", "clkn"],
                 "stage_nodes": ["s1n", "s1p", "s2n", "s2p"], "starving": "vbot"}
    with pytest.raises(JitterError):
        jitter.pinned_noise(tmp_path, "noise_00", "header", netlist, 0.7, structure, 3, 0.32, {"s1n": 0.3}, "s1n")
    with pytest.raises(JitterError):
        jitter.ring_operating_point(tmp_path, "ring_op", "header", netlist, 0.7, structure, 3, 0.32)
    assert decks == ["noise_00_near", "ring_op_near"]


def test_deck_starts_from_its_near_point(monkeypatch, tmp_path):
    decks = {}

    def simulate(work, name, lines):
        decks[name] = lines
        if name.endswith("_near"):
            jitter_noise_cases.point_raw(Path(work) / f"{name}.raw", {"v(xring.nbf)": 0.42, "v(n.xring.nsink#di)": 0.3,
                                                                      "v(vdd)": 0.7})
        return ""

    monkeypatch.setattr(jitter, "simulate", simulate)
    jitter.simulate_near(tmp_path, "deck", ["* deck"], [".end"], 0.7)
    assert decks["deck_near"] == ["* deck", f".options {jitter.NEAR_SHUNT}"] + jitter.control(
        ["op", "write deck_near.raw all"])
    # inner device nodes cannot take a nodeset
    assert decks["deck"] == ["* deck", ".nodeset v(vdd)=0.700000 v(xring.nbf)=0.420000", f".options {jitter.SHUNT}",
                             ".end"]
    assert jitter.NEAR_SHUNT == "rshunt=1e9" and jitter.SHUNT == "rshunt=1e10"


def test_deck_without_a_shunt_still_starts_from_its_near_point(monkeypatch, tmp_path):
    decks = {}

    def simulate(work, name, lines):
        decks[name] = lines
        if name.endswith("_near"):
            jitter_noise_cases.point_raw(Path(work) / f"{name}.raw", {"v(xring.nbf)": 0.433, "v(vdd)": 0.7})
        return ""

    monkeypatch.setattr(jitter, "simulate", simulate)
    jitter.simulate_near(tmp_path, "deck", ["* deck"], [".end"], 0.7, shunt="")
    assert f".options {jitter.NEAR_SHUNT}" in decks["deck_near"]
    assert decks["deck"] == ["* deck", ".nodeset v(vdd)=0.700000 v(xring.nbf)=0.433000", ".end"]


def test_deck_with_a_near_point_off_the_rails_fails(monkeypatch, tmp_path):
    def simulate(work, name, lines):
        jitter_noise_cases.point_raw(Path(work) / f"{name}.raw", {"v(xring.held2)": -3e4})
        return ""

    monkeypatch.setattr(jitter, "simulate", simulate)
    with pytest.raises(JitterError):
        jitter.simulate_near(tmp_path, "deck", ["* deck"], [".end"], 0.7)


def keep_pump_setup(monkeypatch, pump):
    # the estimate sets the pump bench's own setup; the test puts it back afterwards
    for name in ("HEADER", "NETLIST", "WORK", "VDD"):
        monkeypatch.setattr(pump, name, getattr(pump, name, None), raising=False)


@pytest.mark.parametrize("up, dn", [(0.2, 0.9), (0.9, 0.2)])
def test_pump_on_time_from_the_inphase_charge(monkeypatch, tmp_path, up, dn):
    import pump
    keep_pump_setup(monkeypatch, pump)

    def phase_run(name, netlist, phases_ps, vctrl=0.325):
        assert list(phases_ps) == [0.0] and vctrl == approx(0.31)
        return [{"phase": 0.0, "up": up, "dn": dn, "net": up - dn}]

    monkeypatch.setattr(pump, "phase_run", phase_run)
    loop = dict(PLAN, icp=36e-6, band=3, vctrl=0.31, dead_zone=0.0)
    on_time, pulse = jitter.inphase_on_time(tmp_path, tmp_path / "header", tmp_path / "cells", 0.7, loop)
    # 0.9 ps at the pump bench's 40 uA is 1.0 ps at the loop's 36 uA
    assert pulse == approx(0.9)
    assert on_time == approx(0.9e-12 * pump.ICP / 36e-6, rel=1e-9)
    assert on_time == approx(1.0e-12, rel=1e-9)


@pytest.mark.parametrize("pulse, expected", [(-0.05, 0.0), (-0.5, None)])
def test_pump_on_time_near_zero(monkeypatch, tmp_path, pulse, expected):
    import pump
    keep_pump_setup(monkeypatch, pump)

    monkeypatch.setattr(pump, "phase_run", lambda *args, **kwargs: [{"phase": 0.0, "up": pulse, "dn": pulse}])
    loop = dict(PLAN, band=3, vctrl=0.31, dead_zone=0.0)
    if expected is None:
        with pytest.raises(JitterError):
            jitter.inphase_on_time(tmp_path, tmp_path / "header", tmp_path / "cells", 0.7, loop)
    else:
        assert jitter.inphase_on_time(tmp_path, tmp_path / "header", tmp_path / "cells", 0.7, loop)[0] == expected
