import math
import os
import shutil
import subprocess

import numpy as np
import pytest

import measure
from measure import MeasureError

PS = 1e-12
NS = 1e-9


# SIGNAL BUILDERS

def square(time, frequency, delay, rise=10 * PS, high=0.7):
    """Trapezoid clock whose rising 50% point is at delay + rise/2 and falling one half a period later."""
    period = 1 / frequency
    phase = np.mod(time - delay, period)
    level = np.minimum(phase, period / 2 + rise - phase) / rise
    return high * np.clip(level, 0, 1)


def grid(stop, step, start=0.0):
    return np.arange(start, stop, step)


def write_pairs(path, time, *vectors, header=None):
    lines = []
    if header:
        lines.append(" ".join(f"{name:<15}" for pair in header for name in pair))
    for row in range(time.size):
        fields = []
        for vector in vectors:
            fields += [f"{time[row]: .8e}", f"{vector[row]: .8e}"]
        lines.append(" ".join(fields) + " ")
    path.write_text("\n".join(lines) + "\n")


# WRDATA READER

def test_read_pairs_with_names(tmp_path):
    time = np.array([0.0, 1e-12, 2.5e-12, 4e-12])
    first = np.array([0.0, 0.1, 0.2, 0.3])
    second = np.array([0.7, 0.6, -0.5, 0.4])
    path = tmp_path / "pairs.txt"
    write_pairs(path, time, first, second)

    data = measure.read_wrdata(path, ["ref", "fb"])
    assert list(data) == ["time", "ref", "fb"]
    np.testing.assert_array_equal(data["time"], time)
    np.testing.assert_array_equal(data["ref"], first)
    np.testing.assert_array_equal(data["fb"], second)


def test_read_header_names(tmp_path):
    time = np.array([0.0, 1e-12, 2e-12])
    path = tmp_path / "named.txt"
    write_pairs(path, time, time * 2, time * 3, header=[("time", "v(ref)"), ("time", "v(fb)")])

    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(ref)", "v(fb)"]
    np.testing.assert_array_equal(data["v(fb)"], time * 3)

    renamed = measure.read_wrdata(path, ["ref", "fb"])
    np.testing.assert_array_equal(renamed["ref"], time * 2)


def test_read_single_scale(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-12 3 4\n")
    data = measure.read_wrdata(path)
    np.testing.assert_array_equal(data["v(b)"], [2, 4])


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize("text", ["", "\n  \n", "time v(a)\n"])
def test_read_empty_file(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a"])


@pytest.mark.parametrize("text", [
    "0 0 0 1\n1e-12 0.1 1e-12 0.9\n2e-12 0.2 2e-12\n",      # truncated last row
    "0 0 0 1\n1e-12 0.1 1e-12\n2e-12 0.2 2e-12 0.8\n",       # truncated middle row
    "0 0 0 1\n1e-12 0.1 1e-12 0.9 7\n",                      # extra field
    "0 0 0 1\n1e-12 abc 1e-12 0.9\n",                        # non-numeric field
    "0 0 0 1\n1e-12 0.1, 1e-12 0.9\n",                       # stray comma
    "0 0 0 1\n1e-12 nan 1e-12 0.9\n",                        # NaN
    "0 0 0 1\n1e-12 0.1 1e-12 inf\n",                        # infinite
    "0 0 0 1\n1e-12 0.1 1e-12 0.9\n1e-12 0.2 1e-12 0.8\n",   # repeated time
    "0 0 0 1\n2e-12 0.1 2e-12 0.9\n1e-12 0.2 1e-12 0.8\n",   # time going back
    "0 0 0 1\n1e-12 0.1 1.5e-12 0.9\n",                      # scale columns disagree
    "0 0 1\n1e-12 0.1 0.9\n",                                # odd width without header
    "0 0\n1e-12 0.1\n",                                      # one vector where two are named
])
def test_read_garbled_rows(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b"])


def test_read_names_required_without_header(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_text("0 0\n1e-12 1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_header_count_mismatch(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text("time v(a) time v(b)\n0 0 0 1\n1e-12 1 1e-12 2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a"])


def test_read_real_ngspice_output(tmp_path):
    # A missing ngspice must fail this test, not skip it.
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    init = ["set num_threads=1", "set ng_nomodcheck"]
    if os.environ.get("PDK_ROOT"):
        init.append(f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi")
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    (tmp_path / "rc.sp").write_text(
        "rc step for the wrdata reader\n"
        "V1 in 0 pulse(0 0.7 1n 10p 10p 2n 4n)\n"
        "R1 in out 1k\n"
        "C1 out 0 1p\n"
        ".tran 1p 6n\n"
        ".control\n"
        "run\n"
        "wrdata plain.txt v(in) v(out) i(v1)\n"
        "set wr_vecnames\n"
        "wrdata named.txt v(in) v(out) i(v1)\n"
        "set wr_singlescale\n"
        "wrdata single.txt v(in) v(out) i(v1)\n"
        "echo rc run complete\n"
        ".endc\n"
        ".end\n")
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert "rc run complete" in run.stdout, run.stdout + run.stderr

    plain = measure.read_wrdata(tmp_path / "plain.txt", ["in", "out", "supply"])
    named = measure.read_wrdata(tmp_path / "named.txt")
    single = measure.read_wrdata(tmp_path / "single.txt")
    assert list(named) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert list(single) == list(named)
    assert plain["time"].size > 1000
    for key, other in zip(plain, named):
        np.testing.assert_array_equal(plain[key], named[other])
        np.testing.assert_array_equal(plain[key], single[other])

    time = plain["time"]
    assert time[-1] == pytest.approx(6 * NS)
    rising = measure.crossings(time, plain["in"], 0.35)
    falling = measure.crossings(time, plain["in"], 0.35, edge="falling")
    assert rising == pytest.approx([1.005 * NS, 5.005 * NS], abs=0.05 * PS)
    assert falling == pytest.approx([3.015 * NS], abs=0.05 * PS)

    # RC charge with tau = 1 ns, input ramp centred on 1.005 ns
    settled = 0.7 * (1 - math.exp(-(3.01 - 1.005)))
    assert np.interp(3.01 * NS, time, plain["out"]) == pytest.approx(settled, rel=0.01)

    # supply current leaves the source's positive pin, so it is negative while charging
    delivered = measure.charge(time, -plain["supply"], 0.0, 3.01 * NS)
    assert delivered == pytest.approx(1e-12 * settled, rel=0.01)


# CROSSINGS

def test_crossings_rising_and_falling():
    time = grid(2 * NS, 0.7 * PS)
    clock = square(time, 4e9, delay=20 * PS, rise=10 * PS)
    rising = measure.crossings(time, clock, 0.35)
    falling = measure.crossings(time, clock, 0.35, edge="falling")

    expected_rising = 25 * PS + 250 * PS * np.arange(8)
    np.testing.assert_allclose(rising, expected_rising, rtol=0, atol=1e-3 * PS)
    np.testing.assert_allclose(falling, expected_rising + 125 * PS, rtol=0, atol=1e-3 * PS)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * PS
    values = np.array([0.0, 0.0, 0.8, 0.8, 0.0])
    assert measure.crossings(time, values, 0.2) == pytest.approx([1.25 * PS], abs=1e-18)
    assert measure.crossings(time, values, 0.2, edge="falling") == pytest.approx([3.75 * PS], abs=1e-18)


def test_crossings_start_high_gives_no_rising_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * PS
    values = np.array([0.7, 0.7, 0.0, 0.0])
    assert measure.crossings(time, values, 0.35).size == 0
    assert measure.crossings(time, values, 0.35, edge="falling").size == 1


def test_crossings_ringing():
    time = np.array([0, 10, 11, 12, 13, 30, 31, 32, 33, 50]) * PS
    values = np.array([0, 0, 0.4, 0.3, 0.45, 0.7, 0.3, 0.4, 0.0, 0.0])

    plain = measure.crossings(time, values, 0.35)
    assert plain == pytest.approx([10.875 * PS, 12 * PS + PS / 3, 31.5 * PS], abs=1e-18)

    # Schmitt levels 0.25 and 0.45 keep the last crossing before the upper level
    schmitt = measure.crossings(time, values, 0.35, hysteresis=0.2)
    assert schmitt == pytest.approx([12 * PS + PS / 3], abs=1e-18)
    schmitt_falling = measure.crossings(time, values, 0.35, edge="falling", hysteresis=0.2)
    assert schmitt_falling == pytest.approx([32.125 * PS], abs=1e-18)

    spaced = measure.crossings(time, values, 0.35, min_spacing=5 * PS)
    assert spaced == pytest.approx([10.875 * PS, 31.5 * PS], abs=1e-18)


@pytest.mark.parametrize("time, values, options", [
    ([0, 1, 2], [0, 1], {}),
    ([0, 1, 1], [0, 1, 0], {}),
    ([0, 2, 1], [0, 1, 0], {}),
    ([0, 1, 2], [0, float("nan"), 0], {}),
    ([0], [0], {}),
    ([0, 1, 2], [0, 1, 0], {"edge": "up"}),
    ([0, 1, 2], [0, 1, 0], {"hysteresis": -0.1}),
    ([0, 1, 2], [0, 1, 0], {"min_spacing": -1}),
])
def test_crossings_reject_garbled_input(time, values, options):
    with pytest.raises(MeasureError):
        measure.crossings(np.array(time, float), np.array(values, float), 0.5, **options)


# PERIODS AND FREQUENCY

def test_frequency_of_4ghz_clock():
    time = grid(5 * NS, 0.5 * PS)
    clock = square(time, 4.0e9, delay=3 * PS)
    edges = measure.crossings(time, clock, 0.35)

    assert measure.mean_frequency(edges) == pytest.approx(4.0e9, rel=1e-6)
    np.testing.assert_allclose(measure.periods(edges), 250 * PS, rtol=1e-6)
    np.testing.assert_allclose(measure.frequencies(edges), 4.0e9, rtol=1e-6)

    sine = np.sin(2 * np.pi * 4.0e9 * time)
    assert measure.mean_frequency(measure.crossings(time, sine, 0.0)) == pytest.approx(4.0e9, rel=1e-6)


def test_mean_frequency_window():
    slow = np.arange(0, 10) * 400 * PS
    fast = slow[-1] + np.arange(1, 21) * 250 * PS
    edges = np.concatenate((slow, fast))
    assert measure.mean_frequency(edges, stop=slow[-1]) == pytest.approx(2.5e9, rel=1e-9)
    assert measure.mean_frequency(edges, start=slow[-1]) == pytest.approx(4.0e9, rel=1e-9)
    frequency = measure.frequencies(edges)
    assert frequency[0] == pytest.approx(2.5e9) and frequency[-1] == pytest.approx(4.0e9)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, 1e-9], [2e-9, 1e-9], [0, float("nan")]])
def test_periods_reject_garbled_edges(edges):
    with pytest.raises(MeasureError):
        measure.periods(edges)
    with pytest.raises(MeasureError):
        measure.mean_frequency(edges)


def test_mean_frequency_needs_two_edges_in_window():
    with pytest.raises(MeasureError):
        measure.mean_frequency([0, 1e-9, 2e-9], start=1.5e-9)
    with pytest.raises(MeasureError):
        measure.mean_frequency([0, 1e-9, 2e-9], start=2e-9, stop=1e-9)


# PHASE ERROR

def test_phase_error_sign_from_waveforms():
    time = grid(40 * NS, 0.7 * PS)
    reference = measure.crossings(time, square(time, 250e6, delay=100 * PS), 0.35)
    lagging = measure.crossings(time, square(time, 250e6, delay=137 * PS), 0.35)
    assert reference.size == 10

    np.testing.assert_allclose(measure.phase_errors(reference, lagging), 37 * PS, rtol=0, atol=1e-3 * PS)
    np.testing.assert_allclose(measure.phase_errors(lagging, reference), -37 * PS, rtol=0, atol=1e-3 * PS)

    worst = measure.worst_phase_error(reference, lagging, 4)
    assert worst.value == pytest.approx(37 * PS, abs=1e-3 * PS)
    assert measure.worst_phase_error(lagging, reference, 4).value == pytest.approx(-37 * PS, abs=1e-3 * PS)


def test_phase_error_uses_nearest_edge_across_the_reference():
    reference = np.arange(10) * 4 * NS + 1 * NS
    leading = reference - 1.5 * NS
    assert measure.phase_errors(reference, leading) == pytest.approx(-1.5 * NS * np.ones(10))
    lagging = reference + 1.5 * NS
    assert measure.phase_errors(reference, lagging) == pytest.approx(1.5 * NS * np.ones(10))


def test_worst_phase_error_over_last_cycles():
    reference = np.arange(12) * 4 * NS
    offsets = np.array([900, -800, 5, 10, -20, 30, -50, 40, 12, -8, 3, 1]) * PS
    feedback = reference + offsets

    worst = measure.worst_phase_error(reference, feedback, 6)
    assert worst.value == pytest.approx(-50 * PS)
    assert worst.magnitude == pytest.approx(50 * PS)
    assert worst.key == pytest.approx(reference[6])

    flipped = measure.worst_phase_error(reference, reference - offsets, 6)
    assert flipped.value == pytest.approx(50 * PS)

    assert measure.worst_phase_error(reference, feedback, 12).value == pytest.approx(900 * PS)
    assert measure.worst_phase_error(reference, feedback, 1).value == pytest.approx(1 * PS)


def test_phase_error_missing_feedback_edge():
    reference = np.arange(10) * 4 * NS
    feedback = np.delete(reference + 20 * PS, 6)
    with pytest.raises(MeasureError, match="no feedback edge"):
        measure.phase_errors(reference, feedback)
    with pytest.raises(MeasureError, match="no feedback edge"):
        measure.worst_phase_error(reference, feedback, 5)

    # a missing edge before the window does not count
    assert measure.worst_phase_error(reference, feedback, 3).value == pytest.approx(20 * PS)


def test_phase_error_feedback_at_double_rate():
    reference = np.arange(10) * 4 * NS
    feedback = np.arange(20) * 2 * NS + 10 * PS
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, feedback)


def test_phase_error_rejects_garbled_input():
    reference = np.arange(10) * 4 * NS
    with pytest.raises(MeasureError):
        measure.phase_errors(reference[::-1], reference)
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, [])
    with pytest.raises(MeasureError):
        measure.worst_phase_error(reference, reference, 11)
    with pytest.raises(MeasureError):
        measure.worst_phase_error(reference, reference, 0)


# WORST CASE

def test_worst_of_in_both_orders():
    assert measure.worst_of({"tt": 3.0, "ss": -5.0}) == ("ss", -5.0)
    assert measure.worst_of({"ss": -5.0, "tt": 3.0}) == ("ss", -5.0)
    assert measure.worst_of({"tt": -3.0, "ff": 5.0}) == ("ff", 5.0)
    assert measure.worst_of({"ff": 5.0, "tt": -3.0}) == ("ff", 5.0)
    assert measure.worst_of([1.0, -2.0, 1.5]) == (1, -2.0)
    assert measure.worst_of([-2.0, 1.0, 1.5]) == (0, -2.0)
    assert measure.worst_of(np.array([0.5, 2.5, -1.0])).magnitude == 2.5
    assert measure.worst_of([4.0, -4.0]) == (0, 4.0)


@pytest.mark.parametrize("values", [{}, [], {"tt": float("nan")}, [1.0, "x"], 3.0, None])
def test_worst_of_rejects_garbled_input(values):
    with pytest.raises(MeasureError):
        measure.worst_of(values)


# CHARGE

def test_charge_of_pump_pulse():
    time = np.array([0, 10, 12, 35, 37, 50]) * PS
    current = np.array([0, 0, 40, 40, 0, 0]) * 1e-6

    total = measure.charge(time, current, 5 * PS, 45 * PS)
    assert total == pytest.approx(1.0e-15, rel=1e-9)
    assert measure.on_time(total, 40e-6) == pytest.approx(25 * PS, rel=1e-9)

    sinking = measure.charge(time, -current, 0, 50 * PS)
    assert sinking == pytest.approx(-1.0e-15, rel=1e-9)
    assert measure.on_time(sinking, 40e-6) == pytest.approx(-25 * PS, rel=1e-9)

    # interval ends fall between samples
    assert measure.charge(time, current, 11 * PS, 20 * PS) == pytest.approx(350e-18, rel=1e-9)


def test_charge_rejects_garbled_input():
    time = np.array([0, 1, 2]) * PS
    current = np.array([0, 1, 0]) * 1e-6
    with pytest.raises(MeasureError):
        measure.charge(time, current, 0, 3 * PS)
    with pytest.raises(MeasureError):
        measure.charge(time, current, 2 * PS, 1 * PS)
    with pytest.raises(MeasureError):
        measure.charge(time, current[:2], 0, 1 * PS)
    with pytest.raises(MeasureError):
        measure.charge(time, [0, float("nan"), 0], 0, 1 * PS)
    with pytest.raises(MeasureError):
        measure.on_time(1e-15, 0)
    with pytest.raises(MeasureError):
        measure.on_time(float("nan"), 40e-6)


# REFERENCE SPUR

def modulated_clock(carrier, reference, beta, stop, step=0.5 * PS):
    time = grid(stop, step)
    return time, np.sin(2 * np.pi * carrier * time + beta * np.sin(2 * np.pi * reference * time + 0.3))


@pytest.mark.parametrize("beta", [0.02, 0.005, 0.1])
def test_spur_from_edges_of_phase_modulated_clock(beta):
    time, clock = modulated_clock(4.0e9, 250e6, beta, 22 * NS)
    edges = measure.crossings(time, clock, 0.0)
    spur = measure.reference_spur_from_edges(edges, 250e6, start=1 * NS, cycles=4)
    assert spur == pytest.approx(20 * math.log10(beta / 2), abs=0.5)


def test_spur_from_edges_odd_ratio():
    carrier = 13 * 250e6
    index = np.arange(200)
    beta = 0.03
    edges = (index - beta / (2 * np.pi) * np.sin(2 * np.pi * index / 13 + 1.1)) / carrier
    spur = measure.reference_spur_from_edges(edges, 250e6, start=0.0, cycles=10)
    assert spur == pytest.approx(20 * math.log10(beta / 2), abs=0.5)


def test_spur_from_edges_rejects_unsettled_clock():
    edges = np.arange(200) / 4.1e9
    with pytest.raises(MeasureError):
        measure.reference_spur_from_edges(edges, 250e6, start=0.0, cycles=4)
    with pytest.raises(MeasureError):
        measure.reference_spur_from_edges(np.arange(50) / 4e9, 250e6, start=0.0, cycles=4)
    with pytest.raises(MeasureError):
        measure.reference_spur_from_edges(np.arange(200) / 4e9, 250e6, start=0.0, cycles=0)


def test_spur_from_ripple():
    generator = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, 30 * NS], generator.uniform(0, 30 * NS, 60000))))
    omega = 2 * np.pi * 250e6
    vctrl = 0.45 + 1e-3 * np.sin(omega * time + 0.7) + 0.6e-3 * np.sin(2 * omega * time) + 2e-3 * time / NS

    spur = measure.reference_spur_from_ripple(time, vctrl, 250e6, 4e9, start=2 * NS, cycles=6)
    assert spur == pytest.approx(20 * math.log10(4e9 * 1e-3 / 250e6 / 2), abs=0.5)
    assert spur == pytest.approx(-41.94, abs=0.05)


def test_spur_from_ripple_matches_edges():
    # oscillator at 4 GHz with 4 GHz/V driven by 0.5 mV of ripple at 250 MHz
    step = 0.25 * PS
    time = grid(24 * NS, step)
    ripple = 0.5e-3 * np.cos(2 * np.pi * 250e6 * time)
    vctrl = 0.4 + ripple
    frequency = 4.0e9 + 4e9 * ripple
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)))
    edges = measure.crossings(time, np.sin(phase), 0.0)

    expected = 20 * math.log10(4e9 * 0.5e-3 / 250e6 / 2)
    from_ripple = measure.reference_spur_from_ripple(time, vctrl, 250e6, 4e9, start=2 * NS, cycles=4)
    from_edges = measure.reference_spur_from_edges(edges, 250e6, start=2 * NS, cycles=4)
    assert from_ripple == pytest.approx(expected, abs=0.5)
    assert from_edges == pytest.approx(expected, abs=0.5)


def test_spur_from_ripple_rejects_garbled_input():
    time = grid(10 * NS, 1 * PS)
    vctrl = 0.4 + 1e-3 * np.sin(2 * np.pi * 250e6 * time)
    with pytest.raises(MeasureError):
        measure.reference_spur_from_ripple(time, vctrl, 250e6, 4e9, start=0.0, cycles=1)
    with pytest.raises(MeasureError):
        measure.reference_spur_from_ripple(time, vctrl, 250e6, 4e9, start=0.0, cycles=3)
    with pytest.raises(MeasureError):
        measure.reference_spur_from_ripple(time, vctrl, 250e6, 0.0, start=0.0, cycles=2)
    with pytest.raises(MeasureError):
        measure.reference_spur_from_ripple(time, vctrl[:-1], 250e6, 4e9, start=0.0, cycles=2)

    # a clean vctrl reads as a negligible spur, not as an error
    assert measure.reference_spur_from_ripple(time, np.full(time.size, 0.4), 250e6, 4e9, start=0.0, cycles=2) < -150
