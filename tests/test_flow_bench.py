import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# TIMING

def test_slacks_of_a_corner():
    assert flow.parse_sta_log(text("sta_met.log"), "fast") == (0.3511, 0.0214)


def test_an_unclocked_register_fails():
    with pytest.raises(flow.BenchError, match="unclocked"):
        flow.parse_sta_log(text("sta_unclocked.log"), "fast")


def test_a_missing_hold_line_fails():
    with pytest.raises(flow.BenchError, match="no hold slack"):
        flow.parse_sta_log(text("sta_no_hold.log"), "slow")


def test_an_unparsed_slack_fails():
    with pytest.raises(flow.BenchError, match="unparsed"):
        flow.parse_sta_log(text("sta_unparsed.log"), "slow")


def test_a_log_without_the_check_section_fails():
    with pytest.raises(flow.BenchError, match="check_setup"):
        flow.parse_sta_log("setup_slack_ns = 0.1\nhold_slack_ns = 0.1\n", "slow")


def test_an_error_in_the_timing_log_fails():
    with pytest.raises(flow.BenchError, match="Error"):
        flow.parse_sta_log("Error: sta.tcl, 4 cannot read file x.\n" + text("sta_met.log"), "slow")


# ROUTING

def test_the_last_counts_are_taken():
    assert flow.parse_route_log(text("route_last_zero.log")) == (0, 0)


def test_a_route_log_cut_short_fails():
    with pytest.raises(flow.BenchError, match="violation count"):
        flow.parse_route_log(text("route_cut.log"))


# AREA AND POWER

def test_power_of_both_corners():
    assert flow.parse_power(text("finish_power.rpt")) == {"slow": 1.15e-4, "fast": 1.81e-4}


def test_power_of_one_corner_fails():
    report = text("finish_power.rpt").split("Corner: fast")[0]
    with pytest.raises(flow.BenchError, match="power"):
        flow.parse_power(report)


def test_die_size():
    assert flow.parse_die(text("final_head_def.txt")) == (23.331, 23.331)


def test_area_line():
    assert flow.parse_area("Design area 165 um^2 45% utilization.\n") == (165.0, 45.0)
    with pytest.raises(flow.BenchError):
        flow.parse_area("Design area unknown\n")
