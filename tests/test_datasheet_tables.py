import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_tables  # noqa: E402
from results_table import TableError  # noqa: E402

ROWS = [
    {"name": "fmax", "figure": "ring.fmax_ghz", "min": 4.75, "unit": "GHz"},
    {"name": "window", "figure": "model.crossover_mhz", "min": 7.2, "max": 8.8, "corners": ["tt"]},
]


def test_results_take_the_worst_held_figure_at_each_corner_and_load():
    plain = {("fmax", "tt"): (6.4, "schematic"), ("fmax", "ss"): (5.3, "schematic"),
             ("fmax", "ss temp=-40"): (5.4, "schematic"), ("fmax", "ff"): (7.6, "schematic"),
             ("window", "tt"): (7.9, "schematic"), ("window", "ss"): (6.0, "schematic")}
    doubled = {("fmax", "tt"): (6.0, "schematic"), ("fmax", "ss"): (4.7, "schematic"),
               ("fmax", "ff"): (7.1, "schematic"), ("window", "tt"): (7.5, "schematic")}
    text = datasheet_tables.results(ROWS, plain, doubled, {"wires-fmax"}, "runs")
    assert "| fmax | ≥ 4.75 | GHz | schematic | 6.4 | 5.3 | 7.6 | 6 | 4.7 | 7.1 | missed at ss, 2x, pending |" in text
    assert "| window | ≥ 7.2, ≤ 8.8 |  | model | 7.9 |  |  | 7.5 |  |  | met |" in text


def test_block_powers_read_the_post_log(tmp_path):
    folder = tmp_path / "spec" / "power" / "tt_wire_scale_1.0"
    folder.mkdir(parents=True)
    lines = ["power_mw = 1.0", "fout_ghz = 4.75"] + [f"power_{block}_mw = 0.1" for block in datasheet_tables.BLOCKS]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    total, blocks, frequency = datasheet_tables.block_powers(tmp_path)
    assert total == 1.0 and blocks["ring"] == 0.1 and frequency == 4.75
    (folder / "post.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(TableError):
        datasheet_tables.block_powers(tmp_path)
    (folder / "post.log").write_text("power_mw: 1.0\n")
    with pytest.raises(TableError):
        datasheet_tables.block_powers(tmp_path)


def test_missing_markers_fail():
    with pytest.raises(TableError):
        datasheet_tables.replace("no markers here", "results", "table")
