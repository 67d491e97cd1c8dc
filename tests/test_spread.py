import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import spread  # noqa: E402
from measure import MeasureError  # noqa: E402

T_REF = 4e-9
FIRST_EDGE = 2e-9
CASES = ROOT / "tests/cases"


# IDEAL SPREAD CLOCK

def profile(divide, cycles, start=0, depth=1.0):
    """Offset of every reference cycle of the ideal triangle, from profile step start."""
    steps = np.concatenate([np.arange(0, 3814), np.arange(3812, 0, -1)])
    steps = np.resize(np.roll(steps, -start), cycles)
    return np.round(11 * divide * steps * depth)


def ideal_clock(divide, offsets, latency=0, error=None):
    """Reference edges and the output edges of a clock whose period k holds N - offset / 2^23 ring
    periods at a steady frequency, the offset taken latency cycles earlier; error(t) (s) moves
    every output edge."""
    offsets = np.asarray(offsets, dtype=float)
    delayed = np.concatenate((np.full(latency, offsets[0]), offsets[:offsets.size - latency]))
    reference = FIRST_EDGE + np.arange(offsets.size + 1) * T_REF
    phase = np.concatenate(([0.0], np.cumsum(divide - delayed / 2 ** 23)))
    clock = np.interp(np.arange(int(np.floor(phase[-1])) + 1), phase, reference)
    if error is not None:
        clock = clock + error(clock)
    return reference, clock


def analysed(divide, offsets, **options):
    reference, clock = ideal_clock(divide, offsets, **options)
    return spread.analysis_edges(reference, reference[4]), clock


# DEPTH AND TOP

@pytest.mark.parametrize("start", [0, 1000, 3813, 6000])
def test_depth_and_top_of_the_ideal_triangle(start):
    edges, clock = analysed(16, profile(16, 7640, start))
    depth, top = spread.depth_and_top(clock, edges, 16)
    assert depth == pytest.approx(0.4918, abs=1e-4)
    assert top == pytest.approx(-0.0082, abs=1e-4)


def test_depth_of_half_the_triangle():
    edges, clock = analysed(16, profile(16, 7640, 500, depth=0.5))
    depth, top = spread.depth_and_top(clock, edges, 16)
    assert depth == pytest.approx(0.2459, abs=1e-4)
    assert top == pytest.approx(-0.0041, abs=1e-4)


def test_an_up_spread_reads_above_nominal():
    edges, clock = analysed(16, -profile(16, 7640, 200))
    depth, top = spread.depth_and_top(clock, edges, 16)
    assert top == pytest.approx(0.5, abs=0.01)
    assert depth == pytest.approx(-0.0082, abs=1e-4)


def test_depth_is_finer_than_whole_edge_counts():
    # a steady 0.01% below nominal is under half an edge in 1 us at 4 GHz
    edges, clock = analysed(16, np.full(7640, round(1e-4 * 16 * 2 ** 23)))
    depth, top = spread.depth_and_top(clock, edges, 16)
    assert depth == pytest.approx(0.01, abs=1e-5)
    assert top == pytest.approx(-0.01, abs=1e-5)


def test_analysis_needs_a_whole_period():
    reference, _ = ideal_clock(16, profile(16, 7000))
    with pytest.raises(MeasureError):
        spread.analysis_edges(reference, reference[0])


# PEAK REDUCTION

@pytest.mark.parametrize("start", [0, 900, 3813, 5100])
def test_reduction_of_the_ideal_triangle(start):
    edges, clock = analysed(16, profile(16, 7640, start))
    frequencies, powers = spread.spectrum(clock, edges[0], 16)
    assert spread.reduction_db(frequencies, powers) == pytest.approx(12.74, abs=0.01)
    assert np.sum(powers) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("divide, depth, expected", [(16, 0.5, 9.73), (12, 1.0, 11.49), (18, 1.0, 13.24)])
def test_reduction_at_half_depth_and_other_ratios(divide, depth, expected):
    edges, clock = analysed(divide, profile(divide, 7640, 300, depth))
    assert spread.reduction_db(*spread.spectrum(clock, edges[0], divide)) == pytest.approx(expected, abs=0.01)


def test_a_pure_tone_reads_zero_decibels():
    edges, clock = analysed(16, np.zeros(7640))
    frequencies, powers = spread.spectrum(clock, edges[0], 16)
    assert spread.reduction_db(frequencies, powers) == pytest.approx(0.0, abs=1e-9)
    assert frequencies[np.argmax(powers)] == pytest.approx(0.0, abs=1.0)


def test_bandwidth_is_three_decibels_down_at_half_its_width():
    frequencies = np.arange(-300, 301) * 1e6 / 120
    powers = (np.abs(frequencies) < 1e-3).astype(float)
    banded = spread.bandwidth_power(frequencies, powers)
    assert banded[np.argmin(np.abs(frequencies - 0.5e6))] == pytest.approx(0.5, rel=1e-9)
    assert banded.max() == pytest.approx(1.0)


def test_spectrum_file_reads_back(tmp_path):
    edges, clock = analysed(16, profile(16, 7640))
    frequencies, powers = spread.spectrum(clock, edges[0], 16)
    spread.write_spectrum(tmp_path / "spectrum.txt", frequencies, powers, "ideal triangle")
    title, offsets, lines, banded = spread.read_spectrum(tmp_path / "spectrum.txt")
    assert title == "ideal triangle"
    assert -banded.max() == pytest.approx(12.74, abs=0.01)
    assert offsets.min() >= -spread.SPECTRUM_SPAN and offsets.max() <= spread.SPECTRUM_SPAN


def test_spectrum_file_garbled_or_cut_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("# title\n# offset_mhz line_dbc rbw_dbc\n-1.0 -20 -12\n-0.9 x -12\n0.0 -3 -13\n")
    with pytest.raises(MeasureError):
        spread.read_spectrum(path)
    path.write_text("# title\n-1.0 -20 -12\n")
    with pytest.raises(MeasureError):
        spread.read_spectrum(path)


# JITTER

def logged(reference, offsets, skew=20e-12):
    """Feedback edges skew after each reference edge, with the offset logged at each."""
    feedback = reference[:-1] + skew
    return feedback, list(zip(feedback, offsets))


def test_jitter_of_a_pure_tone_is_zero():
    offsets = np.zeros(7640)
    edges, clock = analysed(16, offsets)
    reference, _ = ideal_clock(16, offsets)
    feedback, log = logged(reference, offsets)
    assert spread.jitter_ps(clock, edges, feedback, log, 16) == pytest.approx(0.0, abs=1e-6)


def test_jitter_follows_the_spread():
    offsets = profile(16, 7640, 77)
    edges, clock = analysed(16, offsets)
    reference, _ = ideal_clock(16, offsets)
    feedback, log = logged(reference, offsets)
    assert spread.jitter_ps(clock, edges, feedback, log, 16) == pytest.approx(0.0, abs=1e-3)


def test_jitter_of_a_sinusoidal_error():
    offsets = np.zeros(7640)
    period = 7626 * T_REF
    edges, clock = analysed(16, offsets, error=lambda t: 10e-12 * np.sin(2 * np.pi * 37 * t / period))
    reference, _ = ideal_clock(16, offsets)
    feedback, log = logged(reference, offsets)
    assert spread.jitter_ps(clock, edges, feedback, log, 16) == pytest.approx(10 / np.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("kind", ["profile", "random"])
def test_jitter_with_a_known_latency(kind):
    # Random offsets change every cycle, as the modulator's residue does. They stay under 1/16 of a
    # ring period, since the output phase between two edges is interpolated, and a larger step
    # within one output period would show in it.
    if kind == "profile":
        offsets = profile(16, 7640, 2000)
    else:
        offsets = np.random.default_rng(7).integers(0, 2 ** 19, 7640).astype(float)
    edges, clock = analysed(16, offsets, latency=3)
    reference, _ = ideal_clock(16, offsets)
    feedback, log = logged(reference, offsets)
    assert spread.jitter_ps(clock, edges, feedback, log, 16, latency=3) == pytest.approx(0.0, abs=0.1)

    # read without the latency: the error is the summed difference of the offsets three cycles apart
    first = 4
    cycles = np.arange(first, first + 7626)
    lag = np.cumsum(offsets[cycles] - offsets[cycles - 3]) / 2 ** 23
    expected = np.std(np.concatenate(([0.0], lag))) / 4e9 * 1e12
    assert expected > 5
    assert spread.jitter_ps(clock, edges, feedback, log, 16) == pytest.approx(expected, rel=0.02)


def test_jitter_needs_an_offset_at_every_feedback_edge():
    offsets = profile(16, 7640)
    edges, clock = analysed(16, offsets)
    reference, _ = ideal_clock(16, offsets)
    feedback, log = logged(reference, offsets)
    with pytest.raises(MeasureError):
        spread.jitter_ps(clock, edges, feedback, log[:-1], 16)
    with pytest.raises(MeasureError):
        spread.jitter_ps(clock, edges, feedback, log, 16, latency=5)


# OTHER FIGURES

def test_guard_trips_and_shortest_period():
    edges, clock = analysed(16, profile(16, 7640))
    kills = edges[[3, 100, 200]] + 1e-9
    assert spread.guard_trips(np.append(kills, edges[-1] + 1e-9), edges) == pytest.approx(3000 / 7626)
    short = clock.copy()
    index = np.searchsorted(short, edges[50])
    short[index + 1:] -= 0.025 * 250e-12
    assert spread.min_period_pct(short, edges, 16) == pytest.approx(-2.5, abs=0.01)


def test_largest_phase_error_keeps_its_sign():
    reference = FIRST_EDGE + np.arange(100) * T_REF
    feedback = reference + 5e-12
    feedback[40] -= 300e-12
    assert spread.largest_phase_error(reference, feedback, 0, 1) == pytest.approx(-295e-12)
    assert spread.largest_phase_error(reference, feedback, reference[50], 1) == pytest.approx(5e-12)


# SPREAD RUN EVENTS

def events_file(path, divide=16, cycles=8600, write=2.4e-6, lock_lost=None, skew=20e-12, level="lock"):
    """A model run of the ideal clock: locked from 1.9 us, 0x07 written at write, the profile
    from two cycles after the next reference edge on."""
    start = int(np.ceil((write - FIRST_EDGE) / T_REF)) + 2
    offsets = np.zeros(cycles)
    offsets[start:] = profile(divide, cycles - start)
    reference, clock = ideal_clock(divide, offsets)
    lines = [f"{level} 1900000.000000 1", f"write {write * 1e12:.6f}",
             f"spreading {(reference[start] - 1e-9) * 1e12:.6f} 1"]
    if lock_lost is not None:
        lines.append(f"lock {lock_lost * 1e12:.6f} 0")
    for moment, offset in zip(reference[:-1], offsets):
        lines += [f"ref {moment * 1e12:.6f}", f"fb {(moment + skew) * 1e12:.6f}",
                  f"offset {(moment + skew) * 1e12:.6f} {int(offset)}"]
    lines += [f"guard {(moment + 1e-9) * 1e12:.6f}" for moment in reference[1000:1020]]
    lines += [f"clk {moment * 1e12:.6f}" for moment in clock if moment >= 3.49e-6]
    lines.append(f"end {reference[-1] * 1e12:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")
    return model.read_events(path)


def test_run_figures_of_the_ideal_clock(tmp_path):
    events = events_file(tmp_path / "spread.events")
    figures, lines, reason = spread.run_figures(events, 16, 3.5e-6, 300e-12)
    assert reason is None and lines is not None
    assert figures["spread_depth_pct"] == pytest.approx(0.4918, abs=1e-4)
    assert figures["spread_top_pct"] == pytest.approx(-0.0082, abs=1e-4)
    assert figures["spread_reduction_db"] == pytest.approx(12.74, abs=0.01)
    assert figures["spread_jitter_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["spread_guard_trips"] == pytest.approx(20000 / 7626)
    assert figures["spread_phase_error_ps"] == pytest.approx(20.0, abs=1e-3)
    assert figures["spread_min_period_pct"] == pytest.approx(0.0, abs=0.01)


def test_run_figures_leave_out_the_rows_beyond_the_fitted_span(tmp_path):
    events = events_file(tmp_path / "spread.events", skew=320e-12)
    figures, lines, reason = spread.run_figures(events, 16, 3.5e-6, 300e-12)
    assert lines is None and "320.0 ps" in reason
    assert "spread_jitter_ps" not in figures and figures["spread_phase_error_ps"] == pytest.approx(320.0, abs=1e-3)


def test_run_figures_need_lock_at_the_write_and_after(tmp_path):
    with pytest.raises(MeasureError, match="not locked"):
        spread.run_figures(events_file(tmp_path / "a.events", write=1.5e-6), 16, 3.5e-6, 300e-12)
    with pytest.raises(MeasureError, match="lock falls"):
        spread.run_figures(events_file(tmp_path / "b.events", lock_lost=20e-6), 16, 3.5e-6, 300e-12)


def test_truncated_or_garbled_events_fail(tmp_path):
    events_file(tmp_path / "spread.events")
    lines = (tmp_path / "spread.events").read_text().splitlines()
    (tmp_path / "cut.events").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="end marker"):
        model.read_events(tmp_path / "cut.events")
    garbled = list(lines)
    garbled[5000] = garbled[5000].replace("offset", "offset 12")
    (tmp_path / "garbled.events").write_text("\n".join(garbled) + "\n")
    with pytest.raises(MeasureError):
        model.read_events(tmp_path / "garbled.events")
    # an offset line lost in the middle
    lost = next(number for number, line in enumerate(lines) if number > 9000 and line.startswith("offset"))
    dropped = lines[:lost] + lines[lost + 1:]
    assert len(dropped) == len(lines) - 1
    (tmp_path / "dropped.events").write_text("\n".join(dropped) + "\n")
    with pytest.raises(MeasureError, match="offsets logged"):
        spread.run_figures(model.read_events(tmp_path / "dropped.events"), 16, 3.5e-6, 300e-12)


# LOSS OF REFERENCE WHILE SPREADING

def test_drift_against_nominal_from_the_last_reference_edge(tmp_path):
    # locked 0.5% low, the reference stops low, one output period 3% long 1 ns after the stop
    lines = ["lock 100.0 1"]
    moment = 2e3
    while moment <= 3000e3:
        lines += [f"ref {moment:.3f}", f"ref_fall {moment + 2e3:.3f}", f"fb {moment + 1.0:.3f}"]
        moment += 4e3
    stop = moment - 4e3 + 2e3
    lines += [f"stop {stop:.3f}", f"lor {stop + 14e3:.3f} 1"]
    period = 250.0 / 0.995
    edge = 2800e3
    while edge < stop + 2.1e6:
        lines.append(f"clk {edge:.3f}")
        edge += period * (1.03 if stop + 1e3 < edge < stop + 1e3 + period else 1.0)
    lines.append(f"end {edge:.3f}")
    path = tmp_path / "lor.events"
    path.write_text("\n".join(lines) + "\n")
    cycles, drift, frequency = model.lor_figures(model.read_events(path), nominal=4e9)
    assert cycles == pytest.approx(3.5, rel=1e-6)
    assert frequency == 4e9
    assert drift.value == pytest.approx(100 * (0.995 / 1.03 - 1), rel=1e-4)


def test_stop_offset_gives_the_profile_step():
    events = {"edges": {"stop": np.array([17.7e-6])},
              "levels": {"offset": [(17.6e-6, 11 * 16 * 3810), (17.69e-6, 11 * 16 * 3812), (17.71e-6, 0)]}}
    assert spread.stop_offset(events, 16) == pytest.approx(3812)
