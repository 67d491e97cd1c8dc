import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench_times  # noqa: E402


def run_folder(root, seconds, start=1_000_000.0):
    root.mkdir(parents=True)
    first, last = root / "header.spice", root / "command.log"
    first.write_text("x")
    last.write_text("y")
    os.utime(first, (start, start))
    os.utime(last, (start + seconds, start + seconds))


def signoff_folder(tmp_path, checks=None):
    folder = tmp_path / "pll"
    run_folder(folder / "spec" / "ring" / "tt", 240)
    run_folder(folder / "spec" / "ring" / "ss", 300)
    run_folder(folder / "spec" / "ring" / "ss_temp_-40", 360)
    run_folder(folder / "spec" / "loop" / "ff", 900)
    run_folder(folder / "faults" / "filter_c2" / "run" / "spec" / "model" / "tt", 600)
    checks = checks if checks is not None else {"spec": {"seconds": 1800.0}, "faults": {"seconds": 720.0}}
    (folder / "report.json").write_text(json.dumps({"checks": checks}))
    return folder


def test_run_seconds_from_first_and_last_file(tmp_path):
    run_folder(tmp_path / "run", 123)
    assert bench_times.run_seconds(tmp_path / "run") == pytest.approx(123)


def test_table_places_corners_and_other_runs(tmp_path):
    text = bench_times.table(signoff_folder(tmp_path), 3000, "abc1234")
    assert "| ring | 4.0 | 5.0 |  | ss_temp_-40 6.0 | 6.0 |" in text
    assert "| loop |  |  | 15.0 |  | 15.0 |" in text
    assert "| model (fault filter_c2) | 10.0 |  |  |  | 10.0 |" in text
    assert "| spec check | 30.0 |" in text and "| faults check | 12.0 |" in text
    assert "| whole `.ci/run` | 50.0 |" in text and "abc1234" in text


def test_longest_run_in_both_orders(tmp_path):
    for order in ((100, 200), (200, 100)):
        spec = tmp_path / f"spec{order[0]}"
        run_folder(spec / "gate" / "tt", order[0])
        run_folder(spec / "gate" / "ss", order[1])
        assert bench_times.rows_of(bench_times.bench_runs(spec))[0].endswith("| 3.3 |")


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_runs(tmp_path / "nothing")
    (tmp_path / "empty" / "ring" / "tt").mkdir(parents=True)
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_runs(tmp_path / "empty")
    folder = signoff_folder(tmp_path / "a", checks={"spec": {"seconds": 10.0}})
    with pytest.raises(bench_times.TimesError):
        bench_times.table(folder, 100, "abc1234")
    (folder / "report.json").write_text("{not json")
    with pytest.raises(bench_times.TimesError):
        bench_times.table(folder, 100, "abc1234")


def test_readme_block_replaced_once(tmp_path):
    text = f"intro\n{bench_times.BEGIN}\nold\n{bench_times.END}\nrest\n"
    assert bench_times.replace_block(text, "new") == f"intro\n{bench_times.BEGIN}\nnew\n{bench_times.END}\nrest\n"
    with pytest.raises(bench_times.TimesError):
        bench_times.replace_block("no markers", "new")
