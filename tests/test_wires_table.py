import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import wires_table  # noqa: E402
from results_table import TableError  # noqa: E402

ROWS = [
    {"name": "fmax", "figure": "ring.fmax_ghz", "min": 4.75, "unit": "GHz"},
    {"name": "window", "figure": "model.crossover_mhz", "min": 7.2, "max": 8.8, "corners": ["tt"]},
    {"name": "slope", "figure": "pump.slope_pct", "max": 20, "stretch": True},
    {"name": "failures", "figure": "logic.failures", "max": 0, "corners": ["tt"]},
]


def run_folder(tmp_path, name, text):
    folder = tmp_path / name / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + text)
    return folder.parent


def test_figures_paired_by_place_without_the_load(tmp_path):
    plain = wires_table.read_runs([run_folder(tmp_path, "x1", "fmax,ss temp=125 wire_scale=1.0,5.2,GHz,schematic\n")], 1.0)
    doubled = wires_table.read_runs([run_folder(tmp_path, "x2", "fmax,ss temp=125 wire_scale=2.0,4.9,GHz,schematic\n")], 2.0)
    assert plain[("fmax", "ss temp=125")][0] == 5.2
    assert doubled[("fmax", "ss temp=125")][0] == 4.9


def test_run_at_the_other_load_is_refused(tmp_path):
    with pytest.raises(TableError):
        wires_table.read_runs([run_folder(tmp_path, "x1", "fmax,tt wire_scale=2.0,5.2,GHz,schematic\n")], 1.0)
    with pytest.raises(TableError):
        wires_table.read_runs([run_folder(tmp_path, "x0", "fmax,tt,5.2,GHz,schematic\n")], 1.0)


def test_unreadable_value_and_missing_file_fail(tmp_path):
    with pytest.raises(TableError):
        wires_table.read_runs([run_folder(tmp_path, "x1", "fmax,tt wire_scale=1.0,nan?,GHz,schematic\n")], 1.0)
    with pytest.raises(TableError):
        wires_table.read_runs([tmp_path / "absent"], 1.0)


def test_margins_and_statuses():
    assert wires_table.margin(ROWS[0], 5.0) == pytest.approx(0.25)
    assert wires_table.margin(ROWS[1], 8.5) == pytest.approx(0.3)
    assert wires_table.margin(ROWS[1], 7.0) == pytest.approx(-0.2)
    assert wires_table.status(ROWS[0], "ss", 4.7, {"wires-fmax"}) == "missed, pending (wires-fmax)"
    assert wires_table.status(ROWS[0], "ss", 4.7, set()) == "missed, not on the pending list"
    assert wires_table.status(ROWS[1], "ss", 6.0, set()).startswith("printed only")
    assert wires_table.status(ROWS[2], "tt", 500, set()) == "stretch, missed"


def test_table_lists_a_miss_not_pending_and_a_missing_figure():
    plain = {("fmax", "tt"): (6.0, "schematic"), ("fmax", "ss"): (5.0, "schematic")}
    doubled = {("fmax", "tt"): (5.5, "schematic"), ("fmax", "ss"): (4.6, "schematic")}
    text, unlisted, missing = wires_table.table(ROWS, plain, doubled, set(), {"logic": "no corner bears on it"})
    assert unlisted == ["fmax at ss"]
    assert "window" in missing and "slope" in missing
    assert "not run: no corner bears on it" in text
    assert "| fmax | tt | ≥ 4.75 | GHz | schematic | 6 | 1.25 | 5.5 | 0.75 | -0.5 | met |" in text


def test_loop_gains_read_from_each_model_log(tmp_path):
    folder = tmp_path / "x2-ss" / "spec" / "model" / "ss_wire_scale_2.0"
    folder.mkdir(parents=True)
    log = folder / "command.log"
    log.write_text("jitter loop: icp 3.71e-05, kvco 3.27e+09, r 4300, c1 2.6e-11, c2 7.79e-13, n 16, "
                   "f_ref 2.5e+08, delay 2e-09, band 1, vctrl 0.3412, dead_zone 0\n")
    gains = wires_table.loop_gains([tmp_path / "x2-ss"])
    assert gains["ss"]["kvco"] == 3.27e9 and gains["ss"]["band"] == 1
    log.write_text("jitter: rj estimate 3.9 ps\n")
    with pytest.raises(TableError):
        wires_table.loop_gains([tmp_path / "x2-ss"])
