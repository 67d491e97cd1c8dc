import random
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import ring_tuning
from measure import (Band, MeasureError, band_overlap, frequency_drift, ring_bands, ring_range, smallest_overlap,
                     smallest_rise, start_time, worst_of)

CASES = Path(__file__).resolve().parent / "cases" / "ring"
WINDOW = (0.2, 0.45)


def linear_bank(rising=True):
    """16 bands of 25% span, each 10% apart, so every overlap is 100 * (1.25 / 1.1 - 1) = 13.64%."""
    points = []
    for code in range(16):
        step = code if rising else 15 - code
        bottom = 2.0 * 1.1 ** step
        points += [(code, 0.2, bottom), (code, 0.325, bottom * 1.125), (code, 0.45, bottom * 1.25)]
    return points


# RANGE AND OVERLAP

def test_range_and_overlap_known_answer():
    bands = ring_bands(linear_bank(), WINDOW)
    low, high = ring_range(bands, range(16))
    assert low == pytest.approx(2.0)
    assert high == pytest.approx(2.0 * 1.1 ** 15 * 1.25)
    assert smallest_overlap(bands).value == pytest.approx(100 * (1.25 / 1.1 - 1))


@pytest.mark.parametrize("rising", [True, False])
def test_overlap_does_not_assume_code_order(rising):
    points = linear_bank(rising)
    random.Random(7).shuffle(points)
    assert smallest_overlap(ring_bands(points, WINDOW)).value == pytest.approx(100 * (1.25 / 1.1 - 1))


def test_shuffled_band_labels_give_the_same_overlap():
    points = linear_bank()
    labels = list(range(16))
    random.Random(3).shuffle(labels)
    relabelled = [(labels[code], vctrl, frequency) for code, vctrl, frequency in points]
    assert smallest_overlap(ring_bands(relabelled, WINDOW)).value == pytest.approx(100 * (1.25 / 1.1 - 1))


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_overlap_wins_in_either_order(order):
    bands = {0: Band(0, 1.0, 1.2), 1: Band(1, 1.15, 1.5), 2: Band(2, 1.45, 1.8)}
    bands = dict(list(bands.items())[::order])
    worst = smallest_overlap(bands)
    assert worst.key == (1, 2)
    assert worst.value == pytest.approx(100 * (1.5 - 1.45) / 1.45)


def test_gap_gives_negative_overlap():
    assert band_overlap(Band(0, 1.0, 1.2), Band(1, 1.3, 1.6)) == pytest.approx(100 * (1.2 - 1.3) / 1.3)


def test_band_with_no_point_fails():
    points = [point for point in linear_bank() if point[0] != 9]
    with pytest.raises(MeasureError, match="9"):
        ring_range(ring_bands(points, WINDOW), range(16))


def test_band_missing_a_window_end_fails():
    points = [point for point in linear_bank() if not (point[0] == 4 and point[1] == 0.45)]
    with pytest.raises(MeasureError, match="code 4"):
        ring_bands(points, WINDOW)


def test_point_outside_window_fails():
    with pytest.raises(MeasureError):
        ring_bands(linear_bank() + [(3, 0.6, 5.0)], WINDOW)


def test_non_positive_frequency_fails():
    points = linear_bank()
    points[5] = (points[5][0], points[5][1], 0.0)
    with pytest.raises(MeasureError):
        ring_bands(points, WINDOW)


# START TIME

def test_start_time_known_answer():
    edges = np.concatenate([[0.3e-9, 1.9e-9], 2.0e-9 + 0.25e-9 * np.arange(30)])
    assert start_time(edges, 9.5e-9) == pytest.approx(2.0e-9)


def test_stopped_clock_never_starts():
    edges = 0.25e-9 * np.arange(20)
    assert start_time(edges, 10e-9) is None
    assert start_time(np.array([1e-9, 2e-9]), 10e-9) is None


def test_slow_growth_counts_from_first_steady_edge():
    periods = np.concatenate([[0.6e-9, 0.5e-9, 0.4e-9, 0.3e-9], np.full(20, 0.25e-9)])
    edges = np.cumsum(periods)
    assert start_time(edges, edges[-1] + 0.1e-9) == pytest.approx(edges[3])


# DRIFT

EARLY = (5e-9, 10e-9)
LATE = (50e-9, 60e-9)


def stepped_clock(frequency, drift_pct, step_at=30e-9, stop=60e-9):
    """Rising edges of a clock that moves by drift_pct at step_at."""
    before = np.arange(0, step_at, 1 / frequency)
    after = before[-1] + np.cumsum(np.full(int((stop - before[-1]) * frequency * 1.01) + 1,
                                           1 / (frequency * (1 + drift_pct / 100))))
    return np.concatenate([before, after[after <= stop]])


@pytest.mark.parametrize("drift", [0.05, -0.05, 0.012])
def test_drift_known_answer(drift):
    assert frequency_drift(stepped_clock(4e9, drift), EARLY, LATE) == pytest.approx(drift, abs=1e-6)


def test_drift_of_steady_clock_is_zero():
    assert frequency_drift(stepped_clock(2.5e9, 0.0), EARLY, LATE) == pytest.approx(0.0, abs=1e-9)


def test_drift_change_inside_a_window_counts_in_part():
    # a 0.1% step at 55 ns leaves half the late window at the old frequency
    drift = frequency_drift(stepped_clock(4e9, 0.1, step_at=55e-9), EARLY, LATE)
    assert 0.03 < drift < 0.07


@pytest.mark.parametrize("order", [1, -1])
def test_largest_drift_wins_in_either_order(order):
    drifts = {band: frequency_drift(stepped_clock(4e9, value), EARLY, LATE)
              for band, value in ((0, 0.01), (7, -0.03), (15, 0.02))}
    worst = worst_of(dict(list(drifts.items())[::order]))
    assert worst.key == 7
    assert worst.value == pytest.approx(-0.03, abs=1e-6)


def test_drift_of_clock_that_stops_fails():
    edges = stepped_clock(4e9, 0.0)
    with pytest.raises(MeasureError, match="late"):
        frequency_drift(edges[edges < 55e-9], EARLY, LATE)


def test_drift_of_clock_that_starts_late_fails():
    edges = stepped_clock(4e9, 0.0)
    with pytest.raises(MeasureError, match="early"):
        frequency_drift(edges[edges > 8e-9], EARLY, LATE)


@pytest.mark.parametrize("early, late", [(LATE, EARLY), ((10e-9, 5e-9), LATE), ((5e-9,), LATE), (EARLY, None),
                                         (EARLY, (50e-9, float("nan")))])
def test_drift_rejects_garbled_windows(early, late):
    with pytest.raises(MeasureError):
        frequency_drift(stepped_clock(4e9, 0.0), early, late)


def test_drift_rejects_garbled_edges():
    edges = stepped_clock(4e9, 0.0)
    edges[100] = np.nan
    with pytest.raises(MeasureError):
        frequency_drift(edges, EARLY, LATE)
    with pytest.raises(MeasureError):
        frequency_drift(edges[::-1], EARLY, LATE)


# SHUNT CHECK

def test_smallest_rise_known_answer():
    worst = smallest_rise({"a": (0.4190, 0.4230), "b": (0.3000, 0.3050)})
    assert worst.key == "a"
    assert worst.value == pytest.approx(0.004)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_rise_wins_in_either_order(order):
    pairs = {("tune", 3, 0.2): (0.41, 0.415), ("latch1", 0, 0.325): (0.41, 0.4105), ("drift", 7, 0.325): (0.41, 0.42)}
    worst = smallest_rise(dict(list(pairs.items())[::order]))
    assert worst.key == ("latch1", 0, 0.325)
    assert worst.value == pytest.approx(0.0005)


def test_fall_counts_as_negative_rise():
    worst = smallest_rise({"up": (0.41, 0.414), "down": (0.41, 0.408)})
    assert worst.key == "down"
    assert worst.value == pytest.approx(-0.002)


@pytest.mark.parametrize("pairs", [{}, [(0.4, 0.41)], {"a": 0.41}, {"a": (0.4, 0.41, 0.42)}, {"a": (0.4, float("nan"))},
                                   {"a": ("low", 0.41)}])
def test_smallest_rise_rejects_garbled_input(pairs):
    with pytest.raises(MeasureError):
        smallest_rise(pairs)


# POST SCRIPT

def copy_cases(folder, rise=0.004):
    """The waveform cases with nbf of both solves for every run, each run rise above its shunted solve."""
    shutil.copytree(CASES, folder, dirs_exist_ok=True)
    lines = ["kind,code,vctrl,shunted,run"]
    for line in (folder / "ring_runs.csv").read_text().splitlines()[1:]:
        kind, code, vctrl, _ = line.split(",")
        shunted, run = (1.3e-8, 1.7e-8) if kind == "ramp" else (0.419, 0.419 + rise)
        lines.append(f"{kind},{code},{vctrl},{shunted},{run}")
    (folder / "ring_nbf.csv").write_text("\n".join(lines) + "\n")


def set_start_point(folder, prefix, shunted, run):
    path = folder / "ring_nbf.csv"
    lines = [f"{prefix},{shunted},{run}" if line.startswith(prefix + ",") else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


def test_post_script_reports_the_smallest_nbf_rise(tmp_path):
    copy_cases(tmp_path)
    set_start_point(tmp_path, "drift,7,0.325", 0.419, 0.4215)
    _, notes, _ = ring_tuning.measure(tmp_path)
    line = next(note for note in notes if note.startswith("nbf"))
    assert "2.50 mV" in line and "drift at code 7" in line


def test_post_script_fails_on_run_that_kept_the_shunt(tmp_path):
    copy_cases(tmp_path)
    set_start_point(tmp_path, "tune,11,0.45", 0.419, 0.4192)
    with pytest.raises(MeasureError, match="tune at code 11"):
        ring_tuning.measure(tmp_path)


def test_post_script_leaves_out_the_ramp_runs(tmp_path):
    copy_cases(tmp_path)
    set_start_point(tmp_path, "ramp,15,0.325", 1.3e-8, 1.3e-8)
    ring_tuning.measure(tmp_path)


def test_post_script_fails_on_run_missing_from_nbf_csv(tmp_path):
    copy_cases(tmp_path)
    path = tmp_path / "ring_nbf.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("latch2,15,")))
    with pytest.raises(MeasureError, match="ring_latch2_15"):
        ring_tuning.measure(tmp_path)


@pytest.mark.parametrize("text", ["kind,code,vctrl,shunted,run\ntune,0,0.2,0.419,nope\n",
                                  "kind,code,vctrl,shunted\ntune,0,0.2,0.419\n"])
def test_post_script_fails_on_garbled_nbf_csv(tmp_path, text):
    copy_cases(tmp_path)
    (tmp_path / "ring_nbf.csv").write_text(text)
    with pytest.raises(MeasureError, match="ring_nbf.csv"):
        ring_tuning.measure(tmp_path)


def test_post_script_fails_without_nbf_csv(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    with pytest.raises(MeasureError, match="ring_nbf.csv"):
        ring_tuning.measure(tmp_path)


def test_post_script_known_answers(tmp_path):
    copy_cases(tmp_path)
    figures, _, _ = ring_tuning.measure(tmp_path)
    assert figures["start_ns"] == pytest.approx(ring_tuning.NEVER_NS)
    assert figures["fmin_ghz"] == pytest.approx(1.0, rel=2e-3)
    assert figures["fmax_ghz"] == pytest.approx(4.0, rel=2e-3)
    assert figures["aid_run_mv"] == pytest.approx(20.0)
    assert figures["drift_pct"] == pytest.approx(0.12, abs=0.002)


def test_post_script_gives_every_drift_with_its_sign(tmp_path):
    copy_cases(tmp_path)
    _, notes, _ = ring_tuning.measure(tmp_path)
    line = next(note for note in notes if note.startswith("drift"))
    found = {int(code): float(value) for code, value in re.findall(r"code (\d+) ([+-][0-9.]+)%", line)}
    assert found == pytest.approx({0: 0.04, 7: -0.12, 15: 0.08}, abs=0.002)


def test_post_script_fails_on_missing_drift_case(tmp_path):
    copy_cases(tmp_path)
    runs = tmp_path / "ring_runs.csv"
    runs.write_text("".join(line for line in runs.read_text().splitlines(keepends=True) if not line.startswith("drift,7,")))
    with pytest.raises(MeasureError, match="drift"):
        ring_tuning.measure(tmp_path)


def test_post_script_fails_on_drift_run_cut_short(tmp_path):
    copy_cases(tmp_path)
    wave = tmp_path / "ring_drift_15.txt"
    lines = wave.read_text().splitlines(keepends=True)
    wave.write_text("".join(lines[:1 + int(55e-9 / 50e-12)]))
    with pytest.raises(MeasureError, match="ring_drift_15"):
        ring_tuning.measure(tmp_path)


def test_post_script_fails_on_missing_csv(tmp_path):
    with pytest.raises(MeasureError):
        ring_tuning.measure(tmp_path)


def test_post_script_fails_on_garbled_csv(tmp_path):
    copy_cases(tmp_path)
    (tmp_path / "ring_runs.csv").write_text("kind,code,vctrl,file\ntune,zero,0.2,x.txt\n")
    with pytest.raises(MeasureError):
        ring_tuning.measure(tmp_path)


def test_post_script_fails_on_garbled_waveform(tmp_path):
    copy_cases(tmp_path)
    (tmp_path / "ring_tune_3_0.2.txt").write_text("time v(clkp) v(vdd)\n0 0.1 nan\n")
    with pytest.raises(MeasureError):
        ring_tuning.measure(tmp_path)
