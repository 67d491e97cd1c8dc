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
