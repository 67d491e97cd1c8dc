import re
from pathlib import Path

import pytest

import logic
from logic import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def case_text(name):
    return (CASES / name).read_text()


# TESTBENCH LOG

def test_counts_are_read_exactly():
    assert logic.parse_case_log(case_text("logic_case_mixed.log")) == (2, 7)


def test_clean_log_gives_no_failures():
    text = "\n".join(["check a: ok", "check b: ok", "check c: ok", "checks = 3", "failures = 0"])
    assert logic.parse_case_log(text) == (0, 3)


def test_many_failures_are_counted():
    lines = [f"check case {i}: FAIL" for i in range(12)] + ["check last: ok", "checks = 13", "failures = 12"]
    assert logic.parse_case_log("\n".join(lines)) == (12, 13)


def test_time_out_fails():
    with pytest.raises(BenchError, match="stopped"):
        logic.parse_case_log(case_text("logic_case_timeout.log"))


@pytest.mark.parametrize("text", ["", "case lock\n", "vvp: Unable to open input file.\n"])
def test_empty_or_foreign_log_fails(text):
    with pytest.raises(BenchError):
        logic.parse_case_log(text)


def test_missing_failures_line_fails():
    text = re.sub(r"^failures = .*$", "", case_text("logic_case_mixed.log"), flags=re.M)
    with pytest.raises(BenchError, match="failures"):
        logic.parse_case_log(text)


def test_repeated_failures_line_fails():
    with pytest.raises(BenchError, match="failures"):
        logic.parse_case_log(case_text("logic_case_mixed.log") + "failures = 0\n")


@pytest.mark.parametrize("value", ["x", "1.5", "-1", "2 of 7"])
def test_garbled_count_fails(value):
    text = case_text("logic_case_mixed.log").replace("failures = 2", f"failures = {value}")
    with pytest.raises(BenchError):
        logic.parse_case_log(text)


@pytest.mark.parametrize("old, new", [("failures = 2", "failures = 1"), ("failures = 2", "failures = 3"),
                                      ("checks = 7", "checks = 6"), ("checks = 7", "checks = 8")])
def test_count_against_reported_checks_fails(old, new):
    with pytest.raises(BenchError):
        logic.parse_case_log(case_text("logic_case_mixed.log").replace(old, new))


def test_log_without_checks_fails():
    with pytest.raises(BenchError):
        logic.parse_case_log("checks = 0\nfailures = 0\n")


def test_simulator_error_fails():
    text = case_text("logic_case_mixed.log") + "VVP ERROR: %cmp/u operand width mismatch\n"
    with pytest.raises(BenchError):
        logic.parse_case_log(text)


# RESET LOG

def test_reset_unknowns_are_read_exactly():
    assert logic.parse_reset_log(case_text("logic_reset.log")) == 5


def test_reset_log_without_count_fails():
    text = case_text("logic_reset.log").replace("reset_unknowns = 5", "")
    with pytest.raises(BenchError):
        logic.parse_reset_log(text)


def test_reset_log_with_missing_scenario_fails():
    lines = [line for line in case_text("logic_reset.log").splitlines() if "feedback stopped" not in line]
    with pytest.raises(BenchError, match="scenarios"):
        logic.parse_reset_log("\n".join(lines))


@pytest.mark.parametrize("value", ["", "none", "0.5"])
def test_garbled_reset_count_fails(value):
    text = case_text("logic_reset.log").replace("reset_unknowns = 5", f"reset_unknowns = {value}")
    with pytest.raises(BenchError):
        logic.parse_reset_log(text)


# WHOLE BENCH

def run_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    status = logic.main()
    return status, capsys.readouterr()


def test_missing_model_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "MODEL", tmp_path / "pll_model.sv")
    status, output = run_bench(monkeypatch, tmp_path, capsys)
    assert status != 0
    assert "failures =" not in output.out
    assert "missing file" in output.err


def test_compile_error_fails(monkeypatch, tmp_path, capsys):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "pll_logic.sv").write_text("module pll_logic (input logic ref_clk;\nendmodule\n")
    model = tmp_path / "pll_model.sv"
    model.write_text("module pll_model; endmodule\n")
    monkeypatch.setattr(logic, "RTL_DIR", rtl)
    monkeypatch.setattr(logic, "MODEL", model)
    status, output = run_bench(monkeypatch, tmp_path, capsys)
    assert status != 0
    assert "failures =" not in output.out
    assert "compile" in output.err


def test_missing_parameter_file_fails(monkeypatch, tmp_path, capsys):
    model = tmp_path / "pll_model.sv"
    model.write_text(
        "`timescale 1ns / 1ps\n"
        "module pll_model (input logic ref_clk, input logic [3:0] band, input logic hold, pump_en, lock,\n"
        "  out_en, input logic [3:0] p, input logic s, output logic fb_clk, output logic clkout);\n"
        "  real vctrl, vc1, f_out, vmid;\n"
        "  stub_ring ring ();\n"
        "  assign fb_clk = 1'b0;\n"
        "  assign clkout = 1'b0;\n"
        "endmodule\n"
        "module stub_ring;\n"
        "  int points = 2;\n"
        "  real control [16];\n"
        "  real table_f [16][16];\n"
        "  function automatic real frequency(input int code, input real v);\n"
        "    return 4.0e9;\n"
        "  endfunction\n"
        "endmodule\n")
    params = tmp_path / "params"
    params.mkdir()
    monkeypatch.setattr(logic, "MODEL", model)
    monkeypatch.setattr(logic, "PARAMS_DIR", params)
    status, output = run_bench(monkeypatch, tmp_path, capsys)
    assert status != 0
    assert "failures =" not in output.out
    assert "missing file" in output.err


# CASE LIST

def test_every_case_run_is_one_the_testbench_knows():
    text = logic.BENCH.read_text()
    known = set(re.findall(r'test_case == "(\w+)"', text))
    run = set(logic.EVERY_CORNER) | set(logic.TYPICAL_ONLY) | set(logic.SLOW_ONLY)
    assert run <= known
    assert {"stop_in_ack", "fb_slow", "fb_fast", "fb_drift", "reach_fast", "reach_slow", "reach_beyond"} <= run


def test_every_unit_case_is_one_the_unit_testbench_knows():
    known = set(re.findall(r'test_case == "(\w+)"', logic.UNIT_BENCH.read_text()))
    assert set(logic.UNIT_ONLY) <= known
    assert "spread_unit" in logic.UNIT_ONLY
    assert "spread" in logic.EVERY_CORNER and "spread_restart" in logic.TYPICAL_ONLY
