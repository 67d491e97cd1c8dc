import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

SMALL = ROOT / "tests/cases/model_params_small.txt"
MODEL = ROOT / "model"


# LINEAR LOOP

def type_two(divide=1, delay=0.0):
    # Without C2 the loop gain is K (1 + s R C1) / (s^2 C1) with K = icp kvco / N, so with
    # K = wc^2 C1 / sqrt(2) and wc R C1 = 1 it crosses at wc with 45 degrees.
    r, c1 = 5e3, 20e-12
    wc = 1 / (r * c1)
    icp = wc ** 2 * c1 / math.sqrt(2) * divide
    return measure.crossover_margin(icp, 1.0, r, c1, 1e-21, divide, delay), wc / (2 * math.pi)


def test_crossover_and_margin_of_a_known_loop():
    (crossover, margin), expected = type_two()
    assert crossover == pytest.approx(expected, rel=1e-6)
    assert margin == pytest.approx(45.0, abs=1e-4)


def test_sampling_delay_costs_its_phase_at_crossover():
    (crossover, margin), expected = type_two(divide=16, delay=2e-9)
    assert crossover == pytest.approx(expected, rel=1e-6)
    assert margin == pytest.approx(45.0 - math.degrees(2 * math.pi * expected * 2e-9), abs=1e-4)


def test_doubled_current_moves_crossover():
    r, c1, c2 = 5.2e3, 19.4e-12, 0.78e-12
    low = measure.crossover_margin(40e-6, 4e9, r, c1, c2, 16, 2e-9)
    high = measure.crossover_margin(80e-6, 4e9, r, c1, c2, 16, 2e-9)
    # above the zero the gain falls as 1/f, so twice the current nearly doubles the crossover
    assert 1.8 < high[0] / low[0] < 2.05
    assert 7e6 < low[0] < 9e6


def test_loop_figures_reject_bad_input():
    with pytest.raises(MeasureError):
        measure.crossover_margin(-40e-6, 4e9, 5.2e3, 19.4e-12, 0.78e-12, 16, 2e-9)
    with pytest.raises(MeasureError):
        measure.crossover_margin(40e-6, 4e9, 5.2e3, 19.4e-12, 0.78e-12, 16, -1e-9)
    with pytest.raises(MeasureError):
        measure.crossover_margin(40e-6, float("nan"), 5.2e3, 19.4e-12, 0.78e-12, 16, 2e-9)
    with pytest.raises(MeasureError):
        measure.crossover_margin(40e-6, 4e9, 5.2e3, 19.4e-12, 0.78e-12, 16, 2e-9, low=1e9, high=1e10)


def test_margin_table_covers_every_divide():
    params = model.read_params(SMALL)
    rows = model.margin_table(params)
    assert {row["divide"] for row in rows} == set(model.DIVIDES)
    for row in rows:
        assert row["kvco"] > 0
        # the table's bands are linear, so the gain is half the band's middle frequency per 0.125 V
        middle = params[f"ring_f_{row['band']}_1"]
        assert row["kvco"] == pytest.approx(middle * 0.25 / 0.125, rel=1e-5)


def test_crossing_inside_and_outside_a_band():
    params = model.read_params(SMALL)
    middle = params["ring_f_3_1"]
    voltage, gain = model.crossing(params, 3, middle * 1.125)
    assert voltage == pytest.approx(0.3875)
    assert gain == pytest.approx(middle * 0.25 / 0.125)
    assert model.crossing(params, 3, middle * 1.3) is None
    assert model.crossing(params, 3, middle * 0.7) is None


# DRIFT FROM EVERY OUTPUT PERIOD

def clock(frequency, count, start=0.0):
    return start + np.arange(count) / frequency


def test_drift_takes_every_period():
    edges = clock(4e9, 200)
    # one period 5% long, which an average over a 16-period feedback cycle would show as 0.3%
    edges[101:] += 0.05 / 4e9
    worst = measure.output_drift(edges, 4e9, edges[0], edges[-1])
    assert worst.value == pytest.approx(100 * (1 / 1.05 - 1), rel=1e-6)
    assert worst.key == pytest.approx(edges[100])


def test_drift_picks_the_larger_of_unequal_deviations_in_both_orders():
    for first, second, expected in ((0.97, 1.04, 100 * (1 / 1.04 - 1)), (1.04, 0.97, 100 * (1 / 1.04 - 1)),
                                    (0.96, 1.03, 100 * (1 / 0.96 - 1)), (1.03, 0.96, 100 * (1 / 0.96 - 1))):
        periods = np.full(100, 0.25e-9)
        periods[20] *= first
        periods[70] *= second
        edges = np.concatenate(([0.0], np.cumsum(periods)))
        assert measure.output_drift(edges, 4e9, 0, edges[-1]).value == pytest.approx(expected, rel=1e-6)


def test_drift_window_leaves_out_periods_outside_it():
    edges = clock(4e9, 100)
    edges[11:] += 0.1 / 4e9
    assert abs(measure.output_drift(edges, 4e9, edges[20], edges[-1]).value) < 1e-6


def test_drift_rejects_bad_input():
    edges = clock(4e9, 10)
    with pytest.raises(MeasureError):
        measure.output_drift(edges, 0, edges[0], edges[-1])
    with pytest.raises(MeasureError):
        measure.output_drift(edges[::-1], 4e9, edges[0], edges[-1])
    with pytest.raises(MeasureError):
        measure.output_drift(edges, 4e9, edges[3], edges[3] + 1e-12)


# SETTLING AND LOCK TIME

def test_settled_time_finds_the_first_lasting_run():
    times = np.arange(60) * 4e-9
    errors = np.full(60, 50e-12)
    errors[10:15] = 1e-12  # too short a run
    errors[25:] = 5e-12
    assert measure.settled_time(times, errors, 10e-12, 20) == pytest.approx(times[25])


def test_settled_time_counts_both_signs():
    times = np.arange(40) * 4e-9
    errors = np.where(np.arange(40) % 2, 9e-12, -9e-12)
    errors[:5] = -11e-12
    assert measure.settled_time(times, errors, 10e-12, 20) == pytest.approx(times[5])


def test_settled_time_raises_when_never_settled():
    times = np.arange(30) * 4e-9
    with pytest.raises(MeasureError):
        measure.settled_time(times, np.full(30, 11e-12), 10e-12, 20)
    with pytest.raises(MeasureError):
        measure.settled_time(times, np.full(29, 1e-12), 10e-12, 20)


def write_events(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return model.read_events(path)


def locked_events(tmp_path, lock_at, settle_at, cycles=400, offset=3.0, wander=0.0, off=None):
    """Reference edges every 4 ns from 2 ns, errors 77 ps beyond the offset until settle_at, and
    the errors of off ({time: ps beyond the offset}) at those edges."""
    off = {round(moment * 1e12): error for moment, error in (off or {}).items()}
    lines = ["band 2000.0 8", "lock 2000.0 0", f"lock {lock_at * 1e12:.3f} 1"]
    for k in range(cycles):
        reference = (2 + 4 * k) * 1e3
        error = offset + 77.0 if reference < settle_at * 1e12 else offset + wander * (-1) ** k
        error += off.get(round(reference), 0.0)
        lines += [f"ref {reference:.3f}", f"fb {reference + error:.3f}"]
    lines.append(f"end {(2 + 4 * cycles) * 1e3:.3f}")
    return write_events(tmp_path / "events.txt", lines)


def test_lock_time_is_the_later_of_lock_and_settling(tmp_path):
    assert model.lock_time(locked_events(tmp_path, 1.0e-6, 1.2e-6)) == pytest.approx(1.202e-6)
    assert model.lock_time(locked_events(tmp_path, 1.3e-6, 1.2e-6)) == pytest.approx(1.3e-6)


def test_lock_time_runs_from_the_last_entry_into_tolerance(tmp_path):
    # locked at 1.0 us and settled at 1.2 us, then one error 40 ps off at 1.40 us and one 60 ps
    # off at 2.5 us: the first run of 20 good cycles would read 1.202 us
    events = locked_events(tmp_path, 1.0e-6, 1.2e-6, cycles=1000, off={1.402e-6: 40.0, 2.502e-6: 60.0})
    assert model.lock_time(events) == pytest.approx(2.506e-6)
    events = locked_events(tmp_path, 1.0e-6, 1.2e-6, cycles=1000, off={2.502e-6: -60.0, 1.402e-6: -40.0})
    assert model.lock_time(events) == pytest.approx(2.506e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_lock_time_after_leaving_tolerance_and_coming_back(tmp_path, sign):
    off = {(1602 + 4 * k) * 1e-9: sign * 30.0 for k in range(25)}
    events = locked_events(tmp_path, 1.0e-6, 1.2e-6, cycles=600, off=off)
    assert model.lock_time(events) == pytest.approx(1.702e-6)
    # lock asserted for good after the return still sets the time
    events = locked_events(tmp_path, 1.8e-6, 1.2e-6, cycles=600, off=off)
    assert model.lock_time(events) == pytest.approx(1.8e-6)


def test_lock_time_needs_the_cycles_after_the_last_excursion(tmp_path):
    events = locked_events(tmp_path, 1.0e-6, 1.2e-6, cycles=400, off={1.546e-6: 40.0})
    with pytest.raises(MeasureError):
        model.lock_time(events)


def test_last_entry_of_a_known_record():
    times = np.arange(60) * 4e-9
    errors = np.full(60, 2e-12)
    errors[[5, 12, 30]] = [50e-12, -11e-12, 10.5e-12]
    assert model.last_entry(times, errors, 10e-12, 20) == pytest.approx(times[31])
    assert model.last_entry(times, errors, 10e-12, 29) == pytest.approx(times[31])
    with pytest.raises(MeasureError):
        model.last_entry(times, errors, 10e-12, 30)
    assert model.last_entry(times, np.zeros(60), 10e-12, 20) == pytest.approx(times[0])


@pytest.mark.parametrize("times, errors", [
    (np.arange(10) * 4e-9, np.zeros(9)),
    (np.arange(10)[::-1] * 4e-9, np.zeros(10)),
    (np.arange(10) * 4e-9, np.full(10, np.nan)),
])
def test_last_entry_rejects_bad_records(times, errors):
    with pytest.raises(MeasureError):
        model.last_entry(times, errors, 10e-12, 5)


def test_lock_time_settles_about_a_static_offset(tmp_path):
    for offset in (20.0, -20.0):
        events = locked_events(tmp_path, 1.0e-6, 1.2e-6, offset=offset)
        assert model.lock_time(events) == pytest.approx(1.202e-6)


def test_lock_time_fails_on_a_large_offset_or_a_moving_end(tmp_path):
    with pytest.raises(MeasureError, match="off"):
        model.lock_time(locked_events(tmp_path, 1.0e-6, 1.2e-6, offset=85.0))
    with pytest.raises(MeasureError, match="still moves"):
        model.lock_time(locked_events(tmp_path, 1.0e-6, 1.2e-6, wander=12.0))


def test_lock_time_fails_without_lock(tmp_path):
    events = write_events(tmp_path / "events.txt", ["lock 2000.0 0", "ref 2000.0", "fb 2000.0", "end 9000.0"])
    with pytest.raises(MeasureError):
        model.lock_time(events)


ROWS = [{"divide": 16, "band": 8, "crossover": 8.1e6}, {"divide": 16, "band": 9, "crossover": 7.4e6},
        {"divide": 10, "band": 3, "crossover": 9.9e6}]


def test_cold_start_figures_of_a_settled_run(tmp_path):
    band, figures, reasons = model.cold_start_figures(locked_events(tmp_path, 1.0e-6, 1.2e-6), ROWS)
    assert band == 8 and not reasons
    assert figures == {"lock_time_us": pytest.approx(1.202), "crossover_mhz": pytest.approx(8.1)}


def test_cold_start_figures_leave_out_the_lock_time_of_a_loop_that_ends_off(tmp_path):
    # the other figures still stand, and the reason names the offset
    band, figures, reasons = model.cold_start_figures(locked_events(tmp_path, 1.0e-6, 1.2e-6, offset=88.5), ROWS)
    assert band == 8 and figures["lock_time_us"] is None and figures["crossover_mhz"] == pytest.approx(8.1)
    assert "88.5 ps off" in reasons["lock_time_us"]


def test_cold_start_figures_leave_out_the_crossover_of_a_band_off_the_table(tmp_path):
    rows = [row for row in ROWS if row["band"] != 8]
    band, figures, reasons = model.cold_start_figures(locked_events(tmp_path, 1.0e-6, 1.2e-6), rows)
    assert figures["crossover_mhz"] is None and "band 8" in reasons["crossover_mhz"]
    assert figures["lock_time_us"] == pytest.approx(1.202)


def test_cold_start_figures_raise_on_a_run_without_a_band(tmp_path):
    events = write_events(tmp_path / "events.txt", ["lock 2000.0 1", "ref 2000.0", "fb 2000.0", "end 9000.0"])
    with pytest.raises(MeasureError):
        model.cold_start_figures(events, ROWS)


def test_events_reader_rejects_garbled_and_unfinished_files(tmp_path):
    with pytest.raises(MeasureError):
        write_events(tmp_path / "a.txt", ["ref 1.0", "fb x"])
    with pytest.raises(MeasureError):
        write_events(tmp_path / "b.txt", ["ref 1.0", "fb 2.0"])
    with pytest.raises(MeasureError):
        model.read_events(tmp_path / "missing.txt")


# LOSS OF REFERENCE

def lor_events(tmp_path, dip):
    # locked at 4 GHz and N = 16, the reference stops low near 3 us, flag 10 ns later
    lines = ["lock 100.0 1"]
    moment = 2e3
    while moment <= 3000e3:
        lines += [f"ref {moment:.3f}", f"ref_fall {moment + 2e3:.3f}", f"fb {moment + 1.0:.3f}"]
        moment += 4e3
    stop = moment - 4e3 + 2e3
    lines.append(f"stop {stop:.3f}")
    flag = stop + 10e3
    lines.append(f"lor {flag:.3f} 1")
    edge, period = 2800e3, 250.0
    while edge < flag + 2.2e6:
        lines.append(f"clk {edge:.3f}")
        stretch = 1 + dip if stop + 2e3 < edge < stop + 2.4e3 else 1.0
        edge += period * stretch
    lines.append(f"end {edge:.3f}")
    return write_events(tmp_path / "lor.txt", lines)


def test_lor_figures_count_cycles_and_take_every_period(tmp_path):
    cycles, drift, frequency = model.lor_figures(lor_events(tmp_path, 0.06))
    assert cycles == pytest.approx(2.5, rel=1e-6)
    assert frequency == pytest.approx(4e9, rel=1e-6)
    assert drift.value == pytest.approx(100 * (1 / 1.06 - 1), rel=1e-4)


def test_lor_figures_fail_without_flag(tmp_path):
    events = lor_events(tmp_path, 0.0)
    events["levels"]["lor"] = []
    with pytest.raises(MeasureError):
        model.lor_figures(events)


def test_worst_loss_of_reference_in_both_orders():
    a = ("lor_n10_low", 2.6, measure.Worst(1e-6, -3.0))
    b = ("lor_n16_high", 3.1, measure.Worst(2e-6, 4.5))
    for cases in ([a, b], [b, a]):
        slowest, farthest = model.worst_loss_of_reference(cases)
        assert slowest == ("lor_n16_high", 3.1)
        assert farthest.key == "lor_n16_high" and farthest.value == 4.5
    c = ("lor_n16_low", 2.9, measure.Worst(3e-6, -4.9))
    for cases in ([b, c], [c, b]):
        slowest, farthest = model.worst_loss_of_reference(cases)
        assert slowest.key == "lor_n16_high"
        assert farthest.key == "lor_n16_low" and farthest.value == -4.9
    with pytest.raises(MeasureError):
        model.worst_loss_of_reference([])


# PARAMETER FILE

def test_parameter_file_reads_back(tmp_path):
    params = model.read_params(SMALL)
    assert params["filter_r"] == 5000
    assert params["ring_f_15_2"] == pytest.approx(6.0e9 * 0.93 ** 15 * 1.25, rel=1e-6)
    path = tmp_path / "copy.txt"
    model.write_params(path, {key: value for key, value in params.items()}, "tt")
    assert path.read_text().startswith("# generated by benches/model.py")
    assert model.read_params(path) == pytest.approx(params)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("filter_r 5000", "filter_r 5k"),
    lambda text: text.replace("filter_r 5000", "filter_r"),
    lambda text: text.replace("filter_r 5000", "filter_r nan"),
    lambda text: text + "filter_r 5000\n",
    lambda text: text.replace("ring_f_7_1", "ring_g_7_1"),
    lambda text: text.replace("pump_charge_4", "pump_charges_4"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("guard_delay")),
])
def test_parameter_file_rejects_garbled_or_missing_entries(tmp_path, change):
    path = tmp_path / "params.txt"
    path.write_text(change(SMALL.read_text()))
    with pytest.raises(MeasureError):
        model.read_params(path)


def test_parameter_file_missing():
    with pytest.raises(MeasureError):
        model.read_params(ROOT / "tests/cases/no_such_params.txt")


# CHARACTERISATION ARITHMETIC

def test_branch_fit_separates_current_and_fixed_charge():
    phase = np.array([-300, -200, -100, -50, -20, 20, 50, 100, 200, 300]) * 1e-12
    charge = np.where(phase > 0, 38e-6 * phase + 2e-15, 42e-6 * phase - 0.5e-15)
    assert model.branch_fit(phase, charge, 1) == pytest.approx((38e-6, 2e-15), rel=1e-6)
    assert model.branch_fit(phase, charge, -1) == pytest.approx((42e-6, -0.5e-15), rel=1e-6)
    with pytest.raises(MeasureError):
        model.branch_fit(phase, -charge, 1)


def test_dead_zone_of_a_known_curve():
    phase = np.array([-30, -20, -10, -3, -2, -1, 0, 1, 2, 3, 10, 20, 30]) * 1e-12
    # nothing delivered within 2 ps, linear beyond
    charge = np.where(np.abs(phase) <= 2e-12, 0.0, 40e-6 * phase)
    width = model.dead_zone(phase, charge, 40e-6, 40e-6)
    # between 2 and 3 ps the interpolated charge reaches half the line at 2.4 ps
    assert width == pytest.approx(4.8e-12, abs=0.02e-12)
    with pytest.raises(MeasureError):
        model.dead_zone(phase[3:-3], charge[3:-3], 40e-6, 40e-6)


def test_idle_deficit_and_its_recovery():
    # 5 fC lacking from idle, and a 68 ns gap that brings back 1 - exp(-68/100) of it
    steady, deficit, recovery, gap = 10e-15, 5e-15, 100e-9, 68e-9
    after = steady - deficit * (1 - math.exp(-gap / recovery))
    found = model.idle_deficit([steady - deficit, steady, steady, after], gap)
    assert found == pytest.approx((deficit, recovery), rel=1e-9)
    # a surplus has the other sign and the same time constant
    after = steady + deficit * (1 - math.exp(-gap / recovery))
    assert model.idle_deficit([steady + deficit, steady, steady, after], gap) == pytest.approx((-deficit, recovery))


def test_idle_deficit_below_two_percent_is_left_out():
    assert model.idle_deficit([9.9e-15, 10e-15, 10e-15, 9.95e-15], 68e-9) == (0.0, 68e-9)


def test_idle_deficit_gives_a_bound_when_the_gap_brings_back_all_or_none():
    assert model.idle_deficit([5e-15, 10e-15, 10e-15, 4.9e-15], 68e-9)[1] == pytest.approx(68e-9 / -math.log(0.02))
    assert model.idle_deficit([5e-15, 10e-15, 10e-15, 10e-15], 68e-9)[1] == pytest.approx(68e-9 / -math.log(0.98))


@pytest.mark.parametrize("charges", [
    [0.1e-15, 10e-15, 10e-15, 9e-15],     # first pulse gives almost nothing
    [5e-15, 10e-15, -1e-15, 9e-15],       # the train ends with the wrong sign
    [5e-15, 9e-15],                       # no pulse after the gap
    [5e-15, 10e-15, float("nan"), 9e-15],
])
def test_idle_deficit_rejects_what_it_cannot_time(charges):
    with pytest.raises(MeasureError):
        model.idle_deficit(charges, 68e-9)


def exponential_tail(tail, time, period, cycles):
    return [tail * (1 - math.exp(-period / time)) * math.exp(-k * period / time) for k in range(cycles)]


@pytest.mark.parametrize("time", [2e-9, 5e-9, 40e-9])
def test_tail_of_a_known_decay(time):
    # 1.2 fC left after the pulse's own cycle, a long tail running past the 16 cycles
    period, tail = 4e-9, 1.2e-15
    after = exponential_tail(tail, time, period, 16)
    assert model.pump_tail(after, period, 0.01e-15) == pytest.approx((tail, time), rel=1e-6)
    assert model.pump_tail([-q for q in after], period, 0.01e-15) == pytest.approx((-tail, time), rel=1e-6)
    # within the floor there is no tail
    assert model.pump_tail(after, period, 2 * after[0]) == (0.0, period)


def test_tail_that_holds_before_it_falls_is_not_read_from_two_cycles():
    # the ss record after an up pulse (fC, leakage off): two cycles through an exponential read
    # -7.0 fC, while the record itself holds -1.8 fC
    after = [q * 1e-15 for q in (-0.559, -0.518, -0.366, -0.196, -0.086, -0.033, -0.012, -0.004, -0.001, 0.0,
                                 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)]
    tail, time = model.pump_tail(after, 4e-9, 0.01e-15)
    assert tail == pytest.approx(sum(after), rel=0.01)
    assert 4e-9 < time < 12e-9


def test_tail_within_its_first_cycle_is_left_to_the_table():
    # ss with the passives at 0.8 after an up pulse (fC, leakage off): the cycles after the first
    # only wander about the baseline
    after = [q * 1e-15 for q in (-0.125, 0.006, 0.004, 0.002, 0.002, 0.002, 0.002, 0.002)]
    assert model.pump_tail(after, 4e-9, 0.11e-15) == (0.0, 4e-9)
    assert model.pump_tail([-q for q in after], 4e-9, 0.11e-15) == (0.0, 4e-9)


def test_tail_ends_at_its_first_turn():
    period, tail, time = 4e-9, 1.2e-15, 5e-9
    after = exponential_tail(tail, time, period, 6) + [-0.01e-15, 0.02e-15, -0.01e-15]
    expected = model.pump_tail(exponential_tail(tail, time, period, 6), period, 0.01e-15)
    assert model.pump_tail(after, period, 0.01e-15) == pytest.approx(expected)


@pytest.mark.parametrize("after", [
    [0.3e-15, 0.6e-15, 0.9e-15],        # grows
    [0.3e-15, -0.5e-15, 0.0],           # turns over by more than it gave
    [0.3e-15, 0.3e-15, 0.3e-15],        # does not fall
    [0.3e-15, math.nan, 0.1e-15],
    [0.3e-15],
])
def test_tail_that_does_not_decay_fails(after):
    with pytest.raises(MeasureError):
        model.pump_tail(after, 4e-9, 0.01e-15)


def test_enable_deficit_undoes_the_recovery_over_the_lead():
    # disabled at 8 fC, moving toward 2 fC with 40 ns, seen 2 ns after pump_en rises
    seen = 2e-15 + (8e-15 - 2e-15) * math.exp(-2e-9 / 40e-9)
    assert model.enable_deficit(seen, 2e-15, 40e-9, 2e-9) == pytest.approx(8e-15)
    assert model.enable_deficit(2e-15, 2e-15, 40e-9, 2e-9) == pytest.approx(2e-15)


def test_hold_network_turns_a_star_into_a_delta():
    # switches of 600 and 900 Ohm meeting at vmid, which the buffer holds through 300 Ohm
    switch, switch1, buffer, r = 600.0, 900.0, 300.0, 5200.0

    def point(vctrl):
        # solve the star with R from vctrl to vc1 and vmid ideal at 0.325 V
        g = np.array([[1 / r + 1 / switch1, -1 / switch1], [-1 / switch1, 1 / switch + 1 / switch1 + 1 / buffer]])
        rhs = np.array([vctrl / r, vctrl / switch + 0.325 / buffer])
        vc1, vmid = np.linalg.solve(g, rhs)
        source = -((vctrl - vmid) / switch + (vctrl - vc1) / r)
        return vctrl, vc1, source, vmid

    delta = model.hold_network(point(0.315), point(0.335), r)
    total = switch * switch1 + switch1 * buffer + buffer * switch
    assert delta["hold_r_vctrl"] == pytest.approx(total / switch1)
    assert delta["hold_r_vc1"] == pytest.approx(total / switch)
    assert delta["hold_r_across"] == pytest.approx(total / buffer)
    with pytest.raises(MeasureError):
        model.hold_network(point(0.315), point(0.315), r)


# MODEL RUNS

def test_phase_step_starts_at_the_step_and_settles(tmp_path):
    errors = model.phase_step(SMALL, tmp_path, 100.0, 60)
    assert len(errors) == 60
    assert errors[0] == pytest.approx(100.0, abs=2.0)
    assert max(abs(error) for error in errors[-10:]) < 10.0
    # a lagging feedback is pulled in, so the error falls first
    assert errors[3] < errors[0]


def test_phase_step_of_the_other_sign(tmp_path):
    errors = model.phase_step(SMALL, tmp_path, -60.0, 20)
    assert errors[0] == pytest.approx(-60.0, abs=2.0)
    assert errors[3] > errors[0]


def test_first_pulse_after_enable_lacks_its_deficit(tmp_path):
    # A deficit as large as the first pulse's charge holds the loop for one reference cycle.
    params = tmp_path / "params.txt"
    text = SMALL.read_text().replace("pump_deficit_off_up 0", "pump_deficit_off_up 1e-13")
    params.write_text(text.replace("pump_deficit_up 0", "pump_deficit_up 1e-13"))
    plain = model.phase_step(SMALL, tmp_path / "plain", 60.0, 6, enable_lead=2e-9)
    lagging = model.phase_step(params, tmp_path / "lagging", 60.0, 6, enable_lead=2e-9)
    assert lagging[0] == pytest.approx(plain[0], abs=0.5)
    assert plain[1] < plain[0] - 1.0
    # the stack takes the whole of every pulse up to 100 fC, so nothing moves
    assert lagging[1] == pytest.approx(lagging[0], abs=0.5)
    assert lagging[5] == pytest.approx(lagging[0], abs=0.5)


def test_tail_delays_part_of_the_correction(tmp_path):
    # Half of a 60 ps pulse's 2.4 fC held back as a 20 ns tail leaves the first correction smaller.
    params = tmp_path / "params.txt"
    text = SMALL.read_text().replace("pump_tail_up 0", "pump_tail_up 1.2e-15")
    text = text.replace("pump_tail_counted_up 0", "pump_tail_counted_up 1.2e-15")
    params.write_text(text.replace("pump_tail_time_up 5e-09", "pump_tail_time_up 2e-08"))
    plain = model.phase_step(SMALL, tmp_path / "plain", 60.0, 4, enable_lead=2e-9)
    held = model.phase_step(params, tmp_path / "held", 60.0, 4, enable_lead=2e-9)
    assert plain[0] - plain[1] > held[0] - held[1] + 1.0


def test_phase_step_rejects_an_enable_outside_the_run(tmp_path):
    with pytest.raises(model.BenchError):
        model.phase_step(SMALL, tmp_path, 60.0, 6, enable_lead=1e-6)


def test_model_stops_on_a_missing_parameter(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("\n".join(line for line in SMALL.read_text().splitlines() if not line.startswith("filter_c1")))
    image = model.compile_model(tmp_path, "tb_step", with_logic=False)
    arguments = ["+band=3", "+divide=16", "+step=0", "+step_time=100", "+stop=50", "+first=10"]
    with pytest.raises(model.BenchError, match="filter_c1"):
        model.run_model(tmp_path, image, "missing", params, arguments)
    with pytest.raises(model.BenchError):
        model.run_model(tmp_path, image, "no_file", tmp_path / "none.txt", arguments)
    assert model.run_model(tmp_path, image, "complete", SMALL, arguments)["end"] == pytest.approx(50e-9)


# CONVERGENCE RETRIES

def test_retries_take_the_first_option_set_that_runs(monkeypatch, tmp_path):
    tried = []

    def simulate(work, name, lines):
        tried.append(lines[0])
        if lines[0] != "b":
            raise model.BenchError("timestep too small")
        return "log"

    monkeypatch.setattr(model, "simulate", simulate)
    assert model.simulate_with_aids(tmp_path, "deck", lambda option: [option], ("a", "b", "c")) == "log"
    assert tried == ["a", "b"]


def test_retries_fail_when_no_option_set_runs(monkeypatch, tmp_path):
    def simulate(work, name, lines):
        raise model.BenchError("timestep too small")

    monkeypatch.setattr(model, "simulate", simulate)
    with pytest.raises(model.BenchError, match="no complete run"):
        model.simulate_with_aids(tmp_path, "deck", lambda option: [option], ("a", "b"))


def test_settled_nodes_takes_the_last_point():
    time = np.linspace(0, 1e-3, 101)
    data = {"time": time, "v(xpump.ps)": 0.34 - 0.3 * np.exp(-time / 1e-5),
            "v(xpump.pe)": np.full(time.size, 0.6366)}
    nodes = model.settled_nodes(data, 1e-3, 1e-3)
    assert nodes["xpump.ps"] == pytest.approx(0.34, abs=1e-9)
    assert nodes["xpump.pe"] == pytest.approx(0.6366)


@pytest.mark.parametrize("order", [0, 1])
def test_settled_nodes_refuses_a_node_still_moving(order):
    time = np.linspace(0, 1e-3, 101)
    still = np.full(time.size, 0.30)
    moving = 0.30 + 20.0 * time
    vectors = [("v(xpump.ps)", still), ("v(xpump.sp1)", moving)]
    if order:
        vectors.reverse()
    data = {"time": time, **dict(vectors)}
    with pytest.raises(model.MeasureError, match="xpump.sp1"):
        model.settled_nodes(data, 1e-3, 1e-3)


@pytest.mark.parametrize("data", [
    {"time": np.linspace(0, 0.5e-3, 11), "v(xpump.ps)": np.zeros(11)},
    {"time": np.linspace(0, 1e-3, 11), "i(vc)": np.zeros(11)},
    {"time": np.linspace(0, 1e-3, 11), "v(xpump.ps)": np.full(11, np.nan)},
    {"time": np.linspace(0, 1e-3, 11)},
])
def test_settled_nodes_refuses_garbled_runs(data):
    with pytest.raises(model.MeasureError):
        model.settled_nodes(data, 1e-3, 1e-3)


# NGSPICE POOL

def test_slots_hold_at_most_the_worker_count(monkeypatch):
    import threading
    import time
    slots = model.Slots(3)
    monkeypatch.setattr(model, "SLOTS", slots)
    running, largest, lock = [0], [0], threading.Lock()

    def job():
        with slots.hold():
            with lock:
                running[0] += 1
                largest[0] = max(largest[0], running[0])
            time.sleep(0.02)
            with lock:
                running[0] -= 1
        return threading.get_ident()

    # nested jobs share the same slots
    model.run_jobs([lambda: model.run_jobs([job] * 4)] + [job] * 5)
    assert largest[0] == 3


def test_waiting_runs_go_by_priority():
    import threading
    import time
    slots = model.Slots(1)
    order = []
    gate = threading.Event()

    def holder():
        with slots.hold():
            gate.wait(1)

    def waiter(name):
        def run():
            with slots.hold():
                order.append(name)
        return run

    first = model.start_job(holder, level=1)
    time.sleep(0.05)
    late = [model.start_job(waiter("background"), level=1)]
    time.sleep(0.05)
    late.append(model.start_job(waiter("chain"), level=0))
    time.sleep(0.05)
    gate.set()
    for job in [first] + late:
        job.result(timeout=5)
    assert order == ["chain", "background"]


def test_run_jobs_keeps_the_order_given_and_raises_the_first_error():
    assert model.run_jobs([lambda: 1, lambda: 2, lambda: 3]) == [1, 2, 3]

    def fails(text):
        def run():
            raise model.BenchError(text)
        return run

    with pytest.raises(model.BenchError, match="second"):
        model.run_jobs([lambda: 1, fails("second"), fails("third")])


def test_ring_table_does_not_depend_on_the_order_of_its_runs(monkeypatch, tmp_path):
    # Each band is timed from the slowest point of the band three codes before it, so the stops and
    # the table come out the same whichever chain finishes first.
    stops = {}

    def ring_band(work, header, netlist, vdd, structure, band, stop):
        stops[band] = stop
        return [5.0e9 * 0.9 ** band * (1 + 0.05 * index) for index in range(len(model.RING_POINTS))]

    monkeypatch.setattr(model, "ring_band", ring_band)
    monkeypatch.setattr(model.jitter, "ring_structure", lambda netlist: {"stage_nodes": ["s1n", "s1p"]})
    monkeypatch.setattr(model, "log", lambda text: None)
    table = model.ring_table(tmp_path, "header", "netlist", 0.7)
    assert [table[f"ring_f_{band}_0"] for band in range(16)] == pytest.approx([5.0e9 * 0.9 ** band for band in range(16)])
    assert stops[0] == pytest.approx(model.RING_WARM_UP + model.RING_FIRST_SPAN)
    assert stops[2] == pytest.approx(model.RING_WARM_UP + model.RING_FIRST_SPAN / model.RING_MARGIN ** 2)
    # band 7 from band 4's slowest point, 4.5 periods at 0.85^3 of it after the warm-up
    expected = model.RING_WARM_UP + 4.5 / (model.RING_MARGIN ** 3 * 5.0e9 * 0.9 ** 4)
    assert stops[7] == pytest.approx(expected)
    assert set(stops) == set(range(16))


def ring_clock(frequencies, spans, step=1e-12):
    """A rail-to-rail square wave that runs at each frequency for its span (s) in turn."""
    phase, times, values, now = 0.0, [], [], 0.0
    for frequency, span in zip(frequencies, spans):
        count = int(round(span / step))
        time = now + step * np.arange(count)
        cycles = phase + frequency * (time - now)
        times.append(time)
        values.append(np.where((cycles % 1.0) < 0.5, 0.0, 0.7))
        phase += frequency * span
        now += span
    return np.concatenate(times), np.concatenate(values)


def test_ring_frequency_is_timed_after_the_warm_up():
    # 6 GHz while the plates settle, 4 GHz after: only the later edges count
    time, clkp = ring_clock([6e9, 4e9], [model.RING_WARM_UP, 3e-9])
    assert model.ring_frequency(time, clkp, 0.7) == pytest.approx(4e9, rel=1e-3)


def test_ring_frequency_takes_the_first_periods_after_the_warm_up():
    # the same stop-independent periods whatever follows them
    span = (model.RING_PERIODS + 0.75) / 4e9
    time, clkp = ring_clock([6e9, 4e9, 2e9], [model.RING_WARM_UP, span, 5e-9])
    assert model.ring_frequency(time, clkp, 0.7) == pytest.approx(4e9, rel=1e-3)
    time, clkp = ring_clock([6e9, 4e9, 8e9], [model.RING_WARM_UP, span, 5e-9])
    assert model.ring_frequency(time, clkp, 0.7) == pytest.approx(4e9, rel=1e-3)


def test_ring_frequency_with_too_few_periods_is_none():
    time, clkp = ring_clock([4e9, 1e9], [model.RING_WARM_UP, 2.5e-9])
    assert model.ring_frequency(time, clkp, 0.7) is None


def test_ring_frequency_rejects_garbled_input():
    time, clkp = ring_clock([4e9, 4e9], [model.RING_WARM_UP, 3e-9])
    clkp[100] = np.nan
    with pytest.raises(MeasureError):
        model.ring_frequency(time, clkp, 0.7)
    with pytest.raises(MeasureError):
        model.ring_frequency(time[::-1], clkp, 0.7)
    with pytest.raises(MeasureError):
        model.ring_frequency(time[:-5], clkp, 0.7)


@pytest.mark.parametrize("order", [1, -1])
def test_ring_band_must_rise_with_vctrl(monkeypatch, order):
    values = [3.0e9, 3.2e9, 3.4e9, 3.3e9, 3.6e9][::order]
    monkeypatch.setattr(model, "ring_point", lambda work, header, netlist, vdd, structure, band, index, stop:
                        values[index])
    with pytest.raises(model.BenchError, match="does not rise"):
        model.ring_band("work", "header", "netlist", 0.7, {}, 3, 6e-9)
    monkeypatch.setattr(model, "ring_point", lambda work, header, netlist, vdd, structure, band, index, stop:
                        3e9 + 1e8 * index)
    assert model.ring_band("work", "header", "netlist", 0.7, {}, 3, 6e-9) == pytest.approx(
        [3e9 + 1e8 * index for index in range(len(model.RING_POINTS))])


RING_STRUCTURE = {"ports": ["vdd", "vss", "vctrl", "ibias", "band0", "band1", "band2", "band3", "clkp", "clkn"],
                  "stage_nodes": ["s1n", "s1p", "s2n", "s2p"], "starving": "vbot"}


def fake_ring_runs(monkeypatch, tmp_path, frequency=4e9):
    """Stands in for ngspice under the jitter estimate's start: writes each point and clock."""
    import jitter_noise_cases
    decks = {}

    def simulate(work, name, lines):
        decks.setdefault(name, []).append(lines)
        tran = [line for line in lines if line.startswith("tran ")]
        if tran:
            stop = float(tran[0].split()[2])
            time, clkp = ring_clock([frequency], [stop + 2e-12])
            np.savetxt(Path(work) / f"{name}.txt", np.column_stack([time, clkp]), fmt="%.15e",
                       header="time v(clkp)", comments="")
        else:
            jitter_noise_cases.point_raw(Path(work) / f"{name}.raw",
                                         {"v(vdd)": 0.7, "v(vctrl)": 0.325, "v(xring.nbf)": 0.438,
                                          "v(xring.s1n)": 0.7, "v(xring.s1p)": 0.0})
        return "jitter_run_end"

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss ibias_pump ibias_ring vmid\n.ends bias\n"
                       ".subckt ring vdd vss vctrl ibias band0 band1 band2 band3 clkp clkn\n.ends ring\n")
    monkeypatch.setattr(model.jitter, "simulate", simulate)
    monkeypatch.setattr(model, "TIMES", {})
    return decks, netlist


def test_ring_point_runs_latched_and_without_a_shunt(monkeypatch, tmp_path):
    decks, netlist = fake_ring_runs(monkeypatch, tmp_path)
    stop = model.RING_WARM_UP + 2e-9
    frequency = model.ring_point(tmp_path, tmp_path / "header", netlist, 0.7, RING_STRUCTURE, 3, 2, stop)
    assert frequency == pytest.approx(4e9, rel=1e-3)
    assert list(decks) == ["ring3_2_op_near", "ring3_2_op", "ring3_2"]
    near, = decks["ring3_2_op_near"]
    solved, = decks["ring3_2_op"]
    run, = decks["ring3_2"]
    assert ".options rshunt=1e9" in near
    assert not any("rshunt" in line for line in solved + run)
    # the first stage held for the operating point, every node started there for the run
    assert "Vhold_s1n xring.s1n 0 0.7" in solved and "Vhold_s1p xring.s1p 0 0" in solved
    assert any(line.startswith(".nodeset") and "v(xring.nbf)=0.438000" in line for line in solved)
    assert not any(line.startswith("Vhold") for line in run)
    assert any(line.startswith(".ic") and "v(xring.nbf)=0.438000" in line for line in run)
    tran = next(line for line in run if line.startswith("tran "))
    assert tran.split()[2:] == [f"{stop:.6e}", "0", f"{model.RING_STEP:.3e}"]


def test_ring_point_runs_longer_when_the_band_is_slower_than_expected(monkeypatch, tmp_path):
    decks, netlist = fake_ring_runs(monkeypatch, tmp_path, frequency=1.2e9)
    monkeypatch.setattr(model, "log", lambda text: None)
    stop = model.RING_WARM_UP + 2e-9
    frequency = model.ring_point(tmp_path, tmp_path / "header", netlist, 0.7, RING_STRUCTURE, 15, 0, stop)
    assert frequency == pytest.approx(1.2e9, rel=1e-3)
    # one operating point, a second transient over twice the span
    assert len(decks["ring15_0_op"]) == 1 and len(decks["ring15_0"]) == 2
    stops = [float(next(line for line in run if line.startswith("tran ")).split()[2]) for run in decks["ring15_0"]]
    assert stops == pytest.approx([stop, model.RING_WARM_UP + 4e-9])


def test_a_failed_ring_deck_is_not_retried(monkeypatch, tmp_path):
    decks = []

    def simulate(work, name, lines):
        decks.append(name)
        raise model.JitterError("timestep too small")

    monkeypatch.setattr(model.jitter, "simulate", simulate)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss ibias_pump ibias_ring vmid\n.ends bias\n")
    with pytest.raises(model.BenchError, match="band 3"):
        model.ring_point(tmp_path, "header", netlist, 0.7, RING_STRUCTURE, 3, 2, 7e-9)
    assert decks == ["ring3_2_op_near"]


def test_pump_rest_settles_from_its_point_with_one_gigaohm(monkeypatch, tmp_path):
    import jitter_noise_cases
    decks = {}
    near = {"v(vdd)": 0.7, "v(vctrl)": 0.3, "v(xbias.nbias)": 0.25}
    near.update({f"v({node})": 0.05 for node in model.STACK_NODES})

    def simulate_jitter(work, name, lines):
        decks[name] = lines
        jitter_noise_cases.point_raw(Path(work) / f"{name}.raw", near)
        return "jitter_run_end"

    def simulate(work, name, lines):
        decks[name] = lines
        time = np.linspace(0, model.REST_TIME, 41)
        columns = [time] + [0.05 + 0.29 * (1 - np.exp(-time / 1e-4)) for node in model.STACK_NODES]
        np.savetxt(Path(work) / f"{name}.txt", np.column_stack(columns), fmt="%.9e",
                   header=" ".join(["time"] + [f"v({node})" for node in model.STACK_NODES]), comments="")
        return f"{name}_run_end"

    monkeypatch.setattr(model.jitter, "simulate", simulate_jitter)
    monkeypatch.setattr(model, "simulate", simulate)
    monkeypatch.setattr(model, "TIMES", {})
    rest = model.solve_rest(tmp_path, tmp_path / "header", tmp_path / "cells", 0.7, 0.3, False, False)
    assert rest == pytest.approx({node: 0.34 for node in model.STACK_NODES}, abs=1e-6)
    assert list(decks) == ["pump_rest_off_op_near", "pump_rest_off"]
    assert ".options rshunt=1e9" in decks["pump_rest_off_op_near"]
    # every node starts at the shunted point, and the run itself has no shunt
    run = decks["pump_rest_off"]
    assert ".ic v(xbias.nbias)=2.500000e-01" in run and ".ic v(xpump.ps)=5.000000e-02" in run
    assert not any("rshunt" in line for line in run)


def test_a_failed_pump_rest_point_is_not_retried(monkeypatch, tmp_path):
    decks = []

    def simulate(work, name, lines):
        decks.append(name)
        raise model.JitterError("timestep too small")

    monkeypatch.setattr(model.jitter, "simulate", simulate)
    with pytest.raises(model.BenchError, match="pump_rest_on_op"):
        model.solve_rest(tmp_path, tmp_path / "header", tmp_path / "cells", 0.7, 0.3, True, False)
    assert decks == ["pump_rest_on_op_near"]


# CONTROL WINDOW CLAMP

FILTER_BENCH = ROOT / "tests/cases/model_filter_tb.sv"
R, C1, C2, LOW, HIGH = 5e3, 20e-12, 0.8e-12, 0.2, 0.45  # SMALL


def run_filter(work, schedule, stop, vctrl0, params=SMALL):
    work.mkdir(parents=True, exist_ok=True)
    image = work / "filter.vvp"
    sources = [MODEL / "model_params.sv", MODEL / "model_filter.sv", FILTER_BENCH]
    subprocess.run(["iverilog", "-g2012", "-s", "model_filter_tb", "-o", str(image)] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    (work / "schedule.txt").write_text("".join(f"{at} {amps} {hold}\n" for at, amps, hold in schedule))
    log = work / "filter.log"
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+schedule={work / 'schedule.txt'}",
                             f"+log={log}", f"+stop={stop}", f"+vctrl0={vctrl0}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise model.BenchError(result.stdout + result.stderr)
    segments, samples = [], []
    for line in log.read_text().splitlines():
        words = line.split()
        if words[0] == "segment":
            segments.append((float(words[1]) * 1e-12, int(words[2]), float(words[3]), float(words[4])))
        elif words[0] == "sample":
            samples.append([float(words[1]) * 1e-12, float(words[2]), float(words[3])])
    assert log.read_text().splitlines()[-1].startswith("end")
    return segments, np.array(samples)


def integrated(schedule, times, vctrl0, clamped=True, step=1e-12):
    """vctrl by small explicit steps of the R, C1, C2 network, held inside the window when clamped."""
    v = v1 = vctrl0
    changes = [(at * 1e-9, amps) for at, amps, _ in schedule]
    out, moment, current, k = [], 0.0, 0.0, 0
    for target in times:
        while moment < target - step / 2:
            while k < len(changes) and changes[k][0] <= moment + step / 2:
                current = changes[k][1]
                k += 1
            through = (v - v1) / R
            v, v1 = v + (current - through) * step / C2, v1 + through * step / C1
            if clamped:
                v = min(max(v, LOW), HIGH)
            moment += step
        out.append(v)
    return np.array(out)


WINDOW_SCHEDULE = [(0.0, 10e-6, 0), (60.0, -5e-6, 0), (100.0, -40e-6, 0)]


def test_filter_clamps_vctrl_to_the_window(tmp_path):
    segments, samples = run_filter(tmp_path, WINDOW_SCHEDULE, 160.0, 0.40)
    times, vctrl = samples[:, 0], samples[:, 1]
    assert vctrl.max() <= HIGH + 1e-9 and vctrl.min() >= LOW - 1e-9
    # the same network without the clamp leaves the window at both ends
    free = integrated(WINDOW_SCHEDULE, times, 0.40, clamped=False)
    assert free.max() > HIGH + 0.01 and free.min() < LOW - 0.01
    assert np.max(np.abs(vctrl - integrated(WINDOW_SCHEDULE, times, 0.40))) < 0.2e-3
    top = [moment for moment, clamp, _, _ in segments if clamp == 1]
    bottom = [moment for moment, clamp, _, _ in segments if clamp == -1]
    fine = np.arange(0, 160e-9, 1e-12)
    reference = integrated(WINDOW_SCHEDULE, fine, 0.40)
    assert top[0] == pytest.approx(fine[np.argmax(reference >= HIGH)], abs=5e-12)
    assert bottom[0] == pytest.approx(fine[np.argmax(reference <= LOW)], abs=5e-12)


def test_filter_clamp_lets_go_when_the_pump_turns(tmp_path):
    segments, samples = run_filter(tmp_path, WINDOW_SCHEDULE, 100.0, 0.40)
    at_turn = [clamp for moment, clamp, _, _ in segments if moment == pytest.approx(60e-9, abs=1e-15)]
    assert at_turn == [0]
    after = samples[(samples[:, 0] > 60.5e-9) & (samples[:, 0] < 70e-9)]
    assert np.all(np.diff(after[:, 1]) < 0) and after[-1, 1] < HIGH - 0.01
    # vc1 settles toward the clamp with R C1 while vctrl is held
    held = samples[(samples[:, 0] > 30e-9) & (samples[:, 0] < 59e-9)]
    assert np.all(held[:, 1] == pytest.approx(HIGH, abs=1e-12))
    decay = (HIGH - held[-1, 2]) / (HIGH - held[0, 2])
    assert decay == pytest.approx(np.exp(-(held[-1, 0] - held[0, 0]) / (R * C1)), rel=1e-6)


def test_filter_hold_is_not_clamped(tmp_path):
    # the hold switches bring vctrl up from 50 mV to vmid through the window's lower end
    _, samples = run_filter(tmp_path, [(0.0, 0.0, 1), (300.0, 0.0, 0)], 320.0, 0.05)
    assert samples[0, 1] < 0.1
    assert samples[-1, 1] == pytest.approx(0.325, abs=0.002)


def test_filter_stops_without_its_window(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("\n".join(line for line in SMALL.read_text().splitlines() if not line.startswith("ring_points")))
    with pytest.raises(model.BenchError, match="ring_points"):
        run_filter(tmp_path, WINDOW_SCHEDULE, 20.0, 0.40, params=params)


def test_rest_is_solved_once_for_the_same_deck(monkeypatch, tmp_path):
    solved = []

    def solve_rest(work, header, netlist, vdd, vctrl, enabled, lock):
        solved.append((Path(work).name, vctrl, enabled))
        return {"xpump.ps": 0.3 + vctrl / 10}

    monkeypatch.setattr(model, "solve_rest", solve_rest)
    monkeypatch.setattr(model, "RESTS", {})
    (tmp_path / "loop").mkdir()
    first = model.rest_state(tmp_path / "loop", tmp_path / "h", tmp_path / "n", 0.7, 0.35, False, False)
    first["xpump.ps"] = 0.0
    again = model.rest_state(tmp_path / "loop" / ".." / "model", tmp_path / "h", tmp_path / "n", 0.7, 0.35, False, False)
    other = model.rest_state(tmp_path / "model", tmp_path / "h", tmp_path / "n", 0.7, 0.36, False, False)
    assert again == {"xpump.ps": pytest.approx(0.335)}
    assert other == {"xpump.ps": pytest.approx(0.336)}
    assert solved == [("loop", 0.35, False), ("model", 0.36, False)]
