import numpy as np
import pytest

import divider_count
from measure import MeasureError

PERIOD = 200e-12


def edges(ratios, start=1e-9):
    """Clock edges every PERIOD and feedback edges after each listed count of clock periods."""
    total = sum(ratios) + 2
    clock = start + PERIOD * np.arange(total)
    feedback = start + 0.3 * PERIOD + PERIOD * np.concatenate(([0], np.cumsum(ratios)))
    return clock, feedback


def test_right_counts_give_no_miss():
    clock, feedback = edges([16] * 7)
    counts, misses = divider_count.count_periods(clock, feedback, 16)
    assert misses == 0
    assert list(counts) == [16] * 6


@pytest.mark.parametrize("ratios", [[10, 10, 11, 10, 10, 10, 10], [10, 10, 10, 10, 10, 9, 10]])
def test_one_wrong_period_counts_once(ratios):
    clock, feedback = edges(ratios)
    _, misses = divider_count.count_periods(clock, feedback, 10)
    assert misses == 1


def test_two_wrong_periods_in_either_order():
    for ratios in ([19, 18, 19, 20, 19, 19, 19], [19, 20, 19, 18, 19, 19, 19]):
        clock, feedback = edges(ratios)
        _, misses = divider_count.count_periods(clock, feedback, 19)
        assert misses == 2


def test_first_period_after_power_up_is_not_judged():
    clock, feedback = edges([13, 16, 16, 16, 16, 16, 16])
    _, misses = divider_count.count_periods(clock, feedback, 16)
    assert misses == 0


def test_too_few_feedback_edges_fail():
    clock, feedback = edges([16, 16, 16])
    with pytest.raises(MeasureError):
        divider_count.count_periods(clock, feedback, 16)


def test_missing_run_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        divider_count.main()
    assert "miscounts" not in capsys.readouterr().out


def test_garbled_wrdata_fails(tmp_path, monkeypatch):
    (tmp_path / "divider_10").write_text("time v(clkp)\n0 0.1 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        divider_count.main()


# SPREAD RUN

PS = 1e-12
HIGH = 0.7
SEQUENCE = [10, 12, 15, 16, 19, 14, 10]


def levels(time, rises, falls, edge=10 * PS):
    """Piecewise-linear logic level with ramps of `edge` centred on each rise and fall."""
    points = sorted([(moment, 1) for moment in rises] + [(moment, 0) for moment in falls])
    corners, values, level = [time[0]], [0.0], 0.0
    for moment, target in points:
        corners += [moment - edge / 2, moment + edge / 2]
        values += [level, float(target)]
        level = float(target)
    corners.append(time[-1])
    values.append(level)
    return HIGH * np.interp(time, corners, values)


def spread_waveforms(ratios, counted=None, change=30 * PS, start=1e-9):
    """Clock, pclk, fb, p and s of a divider that loads ratios[k] at its k-th fb edge and counts counted[k]."""
    counted = ratios if counted is None else counted
    time = np.arange(0, start + PERIOD * (sum(counted) + 4), 1 * PS)
    clock_rises = start + PERIOD * np.arange(sum(counted) + 3)
    feedback_rises = start + 0.4 * PERIOD + PERIOD * np.concatenate(([0], np.cumsum(counted)))
    load_rises = feedback_rises - 0.3 * PERIOD
    data = {
        "time": time,
        "v(clkp)": levels(time, clock_rises, clock_rises + PERIOD / 2),
        "v(fb)": levels(time, feedback_rises, feedback_rises + PERIOD),
        "v(half)": np.full(time.size, HIGH / 2),
        "v(pclk)": levels(time, load_rises, load_rises + PERIOD),
    }

    # each value is driven from just after the fb edge before its load
    moments = np.concatenate(([0.0], feedback_rises[:len(ratios) - 1] + change))
    for name, bit in (("v(p0)", 1), ("v(p1)", 2), ("v(p2)", 4), ("v(p3)", 8), ("v(s)", 0)):
        states = [(ratio // 2) & bit if bit else ratio % 2 for ratio in ratios]
        rises = [moment for moment, now, before in zip(moments, states, [0] + states) if now and not before]
        falls = [moment for moment, now, before in zip(moments, states, [0] + states) if before and not now]
        data[name] = levels(time, rises, falls)
    return data


def write_spread(folder, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    (folder / "divider_spread").write_text(text + "\n")


def test_load_edge_is_the_pclk_edge_before_each_fb_edge():
    pclk = np.array([1.0, 2.0, 3.0, 4.0])
    assert list(divider_count.load_edges(pclk, np.array([2.3, 4.1]))) == [2.0, 4.0]


def test_fb_edge_before_any_pclk_edge_fails():
    with pytest.raises(MeasureError):
        divider_count.load_edges(np.array([1.0, 2.0]), np.array([0.5, 2.3]))


def test_ratios_are_read_at_the_loads():
    data = spread_waveforms(SEQUENCE)
    threshold = HIGH / 2
    loads = np.array([1e-9 + 0.1 * PERIOD + PERIOD * sum(SEQUENCE[:k]) for k in range(len(SEQUENCE))])
    assert list(divider_count.loaded_ratios(data, loads, threshold)) == SEQUENCE


def test_level_between_states_at_a_load_fails():
    data = spread_waveforms([16, 17, 16], change=15.7 * PERIOD)
    loads = np.array([1e-9 + 0.1 * PERIOD + PERIOD * 16])
    with pytest.raises(MeasureError):
        divider_count.loaded_ratios(data, loads, HIGH / 2)


def test_right_spread_counts_give_no_wrong_period():
    clock, feedback = edges(SEQUENCE)
    counts, wrong = divider_count.count_spread(clock, feedback, SEQUENCE + [10])
    assert wrong == 0
    assert list(counts) == SEQUENCE[1:]


def test_new_value_loaded_early_is_one_wrong_period():
    counted = SEQUENCE.copy()
    counted[5] = SEQUENCE[6]
    clock, feedback = edges(counted)
    _, wrong = divider_count.count_spread(clock, feedback, SEQUENCE + [10])
    assert wrong == 1


def test_old_value_kept_is_one_wrong_period():
    counted = SEQUENCE.copy()
    counted[4] = SEQUENCE[3]
    clock, feedback = edges(counted)
    _, wrong = divider_count.count_spread(clock, feedback, SEQUENCE + [10])
    assert wrong == 1


def test_first_spread_period_is_not_judged():
    counted = SEQUENCE.copy()
    counted[0] = 13
    clock, feedback = edges(counted)
    _, wrong = divider_count.count_spread(clock, feedback, SEQUENCE + [10])
    assert wrong == 0


def test_short_spread_run_fails():
    clock, feedback = edges(SEQUENCE[:5])
    with pytest.raises(MeasureError):
        divider_count.count_spread(clock, feedback, SEQUENCE[:6])


def test_register_that_never_fires_fails():
    clock, feedback = edges([10] * len(SEQUENCE))
    with pytest.raises(MeasureError):
        divider_count.count_spread(clock, feedback, [10] * (len(SEQUENCE) + 1))


def test_ratios_that_do_not_match_the_edges_fail():
    clock, feedback = edges(SEQUENCE)
    with pytest.raises(MeasureError):
        divider_count.count_spread(clock, feedback, SEQUENCE)


def test_change_is_found_after_each_fb_edge():
    data = spread_waveforms(SEQUENCE, change=45 * PS)
    feedback = divider_count.rising_edges(data, "v(fb)", HIGH / 2)
    after = divider_count.change_times(data, HIGH / 2, feedback) - feedback[:-1]
    assert np.allclose(after[:len(SEQUENCE) - 1], 45 * PS, atol=0.5 * PS)


def test_spread_run_from_file(tmp_path):
    write_spread(tmp_path, spread_waveforms(SEQUENCE))
    assert divider_count.spread_run(tmp_path) == 0
    log = (tmp_path / "divider_spread.log").read_text().splitlines()
    assert len(log) == len(SEQUENCE)


def test_spread_run_with_a_hold_race(tmp_path):
    counted = SEQUENCE.copy()
    counted[3] = SEQUENCE[4]
    write_spread(tmp_path, spread_waveforms(SEQUENCE, counted))
    assert divider_count.spread_run(tmp_path) == 1


def test_missing_spread_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        divider_count.spread_run(tmp_path)


def test_garbled_spread_run_fails(tmp_path):
    (tmp_path / "divider_spread").write_text("time v(clkp) v(fb)\n0 0.1 nan\n1e-9 0.2\n")
    with pytest.raises(MeasureError):
        divider_count.spread_run(tmp_path)
