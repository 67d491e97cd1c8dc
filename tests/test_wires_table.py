import shutil
import subprocess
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


CASES = Path(__file__).resolve().parent / "cases"
GAINS_LOG = ("jitter loop: icp 3.8e-05, kvco 4.9e+09, r 4300, c1 2.6e-11, c2 7.79e-13, n 16, "
             "f_ref 2.5e+08, delay 2e-09, band 3, vctrl 0.3161, dead_zone 0\n")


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


def test_place_without_a_load_is_at_the_corners_own(tmp_path):
    folder = run_folder(tmp_path, "r2", "fmax,tt,5.3,GHz,schematic\n")
    assert wires_table.read_runs([folder], 1.0, bare=1.0)[("fmax", "tt")][0] == 5.3
    with pytest.raises(TableError):
        wires_table.read_runs([folder], 2.0, bare=1.0)
    assert wires_table.corner_load(wires_table.ROOT / "signoff/pll.toml") == 1.0


def later_runs(tmp_path):
    doubled = run_folder(tmp_path, "p2", "fmax,tt wire_scale=2.0,4.6,GHz,schematic\n")
    plain = run_folder(tmp_path, "m1", "window,tt,7.9,MHz,model\nwindow,ss,6.0,MHz,model\n")
    log = plain / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(GAINS_LOG)
    return [(plain, 1.0, "signoff sim on commit abc1234", wires_table.read_runs([plain], 1.0, bare=1.0)),
            (doubled, 2.0, "signoff sim on commit abc1234", wires_table.read_runs([doubled], 2.0))]


def small_table(tmp_path):
    path = tmp_path / "wires.md"
    shutil.copy(CASES / "wires_small.md", path)
    return path


def test_update_replaces_only_the_cells_of_the_later_runs(tmp_path):
    path = small_table(tmp_path)
    before = path.read_text().splitlines()
    unlisted = wires_table.update(path, ROWS, later_runs(tmp_path), {"wires-fmax"})
    after = path.read_text().splitlines()
    assert unlisted == []
    assert after[2] == ("<!-- generated by tools/wires_table.py from make wires on commit 0123abc, updated from "
                        "`m1` (signoff sim on commit abc1234) and `p2` (signoff sim on commit abc1234); do not edit -->")
    assert after[6] == ("Later runs replaced these cells: `window` at tt and ss from `m1` (signoff sim on commit "
                        "abc1234, model, 1x wire load) and `fmax` at tt from `p2` (signoff sim on commit abc1234, "
                        "schematic, 2x wire load).")
    assert after[7] == ""
    assert after[10] == "| fmax | tt | ≥ 4.75 | GHz | schematic | 6.446 | 1.696 | 4.6 | -0.15 | -1.846 | missed, pending (wires-fmax) |"
    assert after[11] == before[9]
    assert after[12] == "| window | tt | ≥ 7.2, ≤ 8.8 |  | model | 7.9 | 0.7 | 7.731 | 0.5311 | -0.169 | met |"
    assert after[13] == "| window | ss | ≥ 7.2, ≤ 8.8 |  | model | 6 | -1.2 | 6.248 | -0.9525 | 0.248 | printed only, row held at tt |"
    assert after[19] == "Later runs replaced these lines: tt at 1x from `m1` (signoff sim on commit abc1234)."
    assert after[23] == "| tt | 1x | 3 | 0.3161 | 38.0 | 4.90 |  |  |"
    assert after[24] == before[20]
    assert after[0:2] + after[3:6] == before[0:2] + before[3:6]


def test_second_update_names_the_earlier_runs_again(tmp_path):
    path = small_table(tmp_path)
    later = later_runs(tmp_path)
    wires_table.update(path, ROWS, later, {"wires-fmax"})
    once = path.read_text()
    wires_table.update(path, ROWS, later, {"wires-fmax"})
    assert path.read_text() == once
    wires_table.update(path, ROWS, later[1:], {"wires-fmax"})
    assert path.read_text() == once


def test_earlier_run_not_given_again_is_kept_unless_its_rows_are_replaced(tmp_path):
    path = small_table(tmp_path)
    wires_table.update(path, ROWS, later_runs(tmp_path), {"wires-fmax"})
    folder = run_folder(tmp_path, "p5", "fmax,ss wire_scale=2.0,5.1,GHz,schematic\n")
    later = [(folder, 2.0, "signoff sim", wires_table.read_runs([folder], 2.0))]
    text = path.read_text()
    with pytest.raises(TableError, match="p2 did, which must be given again"):
        wires_table.update(path, ROWS, later, {"wires-fmax"})
    assert path.read_text() == text
    folder = run_folder(tmp_path, "p6", "window,ss,6.1,MHz,model\n")
    later = [(folder, 1.0, "signoff sim", wires_table.read_runs([folder], 1.0, bare=1.0))]
    with pytest.raises(TableError, match="m1 did"):
        wires_table.update(path, ROWS, later, {"wires-fmax"})


def test_update_miss_not_pending_is_reported(tmp_path):
    path = small_table(tmp_path)
    assert wires_table.update(path, ROWS, later_runs(tmp_path)[1:], set()) == ["fmax at tt"]


def test_update_fails_on_a_cell_without_a_place(tmp_path):
    path = small_table(tmp_path)
    folder = run_folder(tmp_path, "p3", "fmax,ff wire_scale=2.0,7.0,GHz,schematic\n")
    later = [(folder, 2.0, "signoff sim", wires_table.read_runs([folder], 2.0))]
    text = path.read_text()
    with pytest.raises(TableError, match="no line in the table"):
        wires_table.update(path, ROWS, later, set())
    assert path.read_text() == text


def test_update_fails_on_an_unparsed_line_or_a_missing_generated_line(tmp_path):
    path = small_table(tmp_path)
    text = path.read_text()
    path.write_text(text.replace("| fmax | ss | ≥ 4.75 | GHz | schematic |", "| fmax | ss | ≥ 4.75 |"))
    with pytest.raises(TableError, match="unparsed table line"):
        wires_table.update(path, ROWS, later_runs(tmp_path), {"wires-fmax"})
    path.write_text(text.replace("<!-- generated by tools/wires_table.py", "<!-- written by hand"))
    with pytest.raises(TableError, match="no generated-by line"):
        wires_table.update(path, ROWS, later_runs(tmp_path / "again"), {"wires-fmax"})


def test_update_fails_on_another_source(tmp_path):
    path = small_table(tmp_path)
    folder = run_folder(tmp_path, "p4", "fmax,ss wire_scale=2.0,5.0,GHz,layout\n")
    with pytest.raises(TableError, match="source"):
        wires_table.update(path, ROWS, [(folder, 2.0, "signoff sim", wires_table.read_runs([folder], 2.0))], set())


def test_later_runs_at_the_same_place_and_load_are_refused(tmp_path):
    first = run_folder(tmp_path, "a", "fmax,tt wire_scale=2.0,4.6,GHz,schematic\n")
    second = run_folder(tmp_path, "b", "fmax,tt wire_scale=2.0,4.7,GHz,schematic\n")
    with pytest.raises(TableError, match="in both a and b"):
        wires_table.read_later([], [(first, "one"), (second, "two")])


def test_move_between_two_later_runs_uses_their_own_figures(tmp_path):
    path = small_table(tmp_path)
    plain = run_folder(tmp_path, "q1", "fmax,tt,6.44449,GHz,schematic\n")
    doubled = run_folder(tmp_path, "q2", "fmax,tt wire_scale=2.0,6.44551,GHz,schematic\n")
    later = [(plain, 1.0, "signoff sim", wires_table.read_runs([plain], 1.0, bare=1.0)),
             (doubled, 2.0, "signoff sim", wires_table.read_runs([doubled], 2.0))]
    wires_table.update(path, ROWS, later, set())
    assert "| fmax | tt | ≥ 4.75 | GHz | schematic | 6.444 | 1.694 | 6.446 | 1.696 | 0.00102 | met |" in path.read_text()


def signoff_run_folder(tmp_path):
    """A folder laid out as signoff run leaves build/signoff/pll, with every bench's figures in one
    values.csv and the model bench's corners under spec/model."""
    folder = run_folder(tmp_path, "pll", "".join([
        "range_high,tt,6.4,GHz,schematic\n",
        "inphase_pulse_cold,ss temp=-40,19.7,ps,schematic\n",
        "logic_bench,,0,,configured\n",
        "power,tt,0.99,mW,schematic\n",
        "lock_time,tt,1.9,us,schematic\n",
        "random_jitter,tt,3.33,ps,schematic\n",
        "random_jitter,ss,3.93,ps,schematic\n",
        "random_jitter,ff,2.95,ps,schematic\n",
    ]))
    for corner in ("tt", "ss", "ff"):
        log = folder / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(GAINS_LOG)
    return folder


def test_random_jitter_alone_is_taken_from_a_signoff_run_folder(tmp_path):
    path = tmp_path / "wires.md"
    shutil.copy(CASES / "wires_ci.md", path)
    before = path.read_text().splitlines()
    folder = signoff_run_folder(tmp_path)
    command = [sys.executable, str(wires_table.ROOT / "tools/wires_table.py"), "--update", "--rerun-plain",
               str(folder), "clean-clone CI run of commit abc1234", "random_jitter", "--out", str(path)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    after = path.read_text().splitlines()
    assert after[2] == ("<!-- generated by tools/wires_table.py from make wires on commit 0123abc, updated from "
                        "`pw1` (signoff sim on commit abc1234) and `pll` (clean-clone CI run of commit abc1234); "
                        "do not edit -->")
    assert after[6] == ("Later runs replaced these cells: `power` at tt from `pw1` (signoff sim on commit abc1234, "
                        "schematic, 1x wire load) and `random_jitter` at tt, ss and ff from `pll` (clean-clone CI "
                        "run of commit abc1234, model, 1x wire load).")
    assert after[12:15] == [
        "| random_jitter | tt | ≤ 5 | ps | model | 3.33 | 1.67 | 3.232 | 1.768 | -0.098 | met |",
        "| random_jitter | ss | ≤ 5 | ps | model | 3.93 | 1.07 | 3.593 | 1.407 | -0.337 | met |",
        "| random_jitter | ff | ≤ 5 | ps | model | 2.95 | 2.05 | 3.055 | 1.945 | 0.105 | met |"]
    assert after[:2] + after[3:6] + after[7:12] + after[15:] == before[:2] + before[3:6] + before[7:12] + before[15:]


def test_a_named_row_missing_from_the_run_fails(tmp_path):
    path = tmp_path / "wires.md"
    shutil.copy(CASES / "wires_ci.md", path)
    folder = signoff_run_folder(tmp_path)
    for rows in (["random_jitte"], ["random_jitter", "lor_hold"]):
        result = subprocess.run([sys.executable, str(wires_table.ROOT / "tools/wires_table.py"), "--update",
                                 "--rerun-plain", str(folder), "CI run", *rows, "--out", str(path)],
                                capture_output=True, text=True)
        assert result.returncode == 1 and "no figure of" in result.stderr
    assert path.read_text() == (CASES / "wires_ci.md").read_text()
