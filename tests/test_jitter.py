import math
from pathlib import Path

import numpy as np
import pytest

import jitter
from jitter import JitterError

CASES = Path(__file__).resolve().parent / "cases"
CARRIER = 4.0e9
PLAN = {"icp": 40e-6, "kvco": 4e9, "r": 5.2e3, "c1": 19.4e-12, "c2": 0.78e-12, "n": 16, "f_ref": 250e6,
        "delay": 2e-9}


# INTEGRATION

def test_flat_spectrum():
    offsets = np.logspace(3, 9, 25)
    level = -100.0
    expected = math.sqrt(2 * 1e-10 * (125e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert jitter.jitter_from_dbc(offsets, np.full(offsets.shape, level), CARRIER) == pytest.approx(expected, rel=1e-9)


def test_inverse_square_spectrum():
    # L = -100 dBc/Hz at 1 MHz falling 20 dB a decade
    offsets = np.logspace(3, 9, 13)
    constant = 1e-10 * 1e12
    density = 2 * constant / offsets ** 2
    expected = 2 * constant * (1 / 10e3 - 1 / 125e6)
    assert jitter.integrate(offsets, density) == pytest.approx(expected, rel=1e-9)
    rms = jitter.jitter_from_dbc(offsets, 10 * np.log10(density / 2), CARRIER)
    assert rms == pytest.approx(math.sqrt(expected) / (2 * math.pi * CARRIER), rel=1e-9)
    # about 5.6 ps, so a lost factor of two in S_phi = 2 L shows
    assert 5.5e-12 < rms < 5.75e-12


def test_inverse_spectrum():
    offsets = np.logspace(3, 9, 7)
    assert jitter.integrate(offsets, 1e-8 / offsets) == pytest.approx(1e-8 * math.log(125e6 / 10e3), rel=1e-9)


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
    assert transfer["input"][0] == pytest.approx(PLAN["n"] ** 2, rel=1e-3)
    assert transfer["ring"][0] == pytest.approx(1 / gain ** 2, rel=2e-3)
    # in band a pump current reads as a phase of 2 pi / Icp at the detector
    assert transfer["current"][0] == pytest.approx((2 * math.pi * PLAN["n"] / PLAN["icp"]) ** 2, rel=1e-3)


def test_shaping_well_outside_the_bandwidth():
    high = np.array([2e9])
    transfer = jitter.shaping(high, PLAN)
    omega = 2 * math.pi * high[0]
    # C2 alone carries the pump current up there
    gain = PLAN["icp"] * PLAN["kvco"] / (PLAN["n"] * PLAN["c2"] * omega ** 2)
    assert transfer["ring"][0] == pytest.approx(1.0, rel=1e-2)
    assert transfer["input"][0] == pytest.approx(PLAN["n"] ** 2 * gain ** 2, rel=2e-2)
    # resistor noise reaches vctrl through the C2 pole, then the oscillator
    divider = PLAN["c1"] / (PLAN["c1"] + PLAN["c2"]) / (omega * PLAN["r"] * PLAN["c1"] * PLAN["c2"]
                                                        / (PLAN["c1"] + PLAN["c2"]))
    expected = (divider * 2 * math.pi * PLAN["kvco"] / omega) ** 2
    assert transfer["resistor"][0] == pytest.approx(expected, rel=2e-2)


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
        == pytest.approx(5e13, rel=0.05)


def test_isf_sign_of_a_delay():
    edges, reference, kicks = synthetic_kicks(lambda phase: -1e14, 50e-18)
    _, found, _ = jitter.isf_from_edges(edges, reference, kicks, 50e-18)
    assert np.allclose(found, -1e14, rtol=0.01)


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

def test_noise_file_reads():
    frequency, spectra = jitter.noise_spectra(jitter.read_raw(CASES / "jitter_noise_good.raw"))
    assert list(frequency) == [1e3, 1e6, 1e9]
    total, flicker = spectra["xring.nn1a"]
    assert total[0] == pytest.approx(9e-22)
    assert flicker[0] == pytest.approx(4e-22)
    assert spectra["xring.np1a"][0][2] == pytest.approx(2.5e-25)


@pytest.mark.parametrize("name", ["jitter_noise_truncated.raw", "jitter_noise_garbled.raw", "no_such_file.raw"])
def test_bad_noise_file_fails(name):
    with pytest.raises(JitterError):
        jitter.noise_spectra(jitter.read_raw(CASES / name))


def test_noise_that_does_not_add_up_fails():
    with pytest.raises(JitterError):
        jitter.noise_spectra(jitter.read_raw(CASES / "jitter_noise_unbalanced.raw"))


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
