import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import results_table  # noqa: E402

ROWS = [
    {"name": "fmax", "min": 4.75, "unit": "GHz"},
    {"name": "spur", "max": -35, "unit": "dBc"},
    {"name": "window", "min": 7.2, "max": 8.8, "corners": ["tt"]},
    {"name": "slope", "max": 20, "stretch": True},
]


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_worst_value_in_both_orders(tmp_path):
    for order in (("5.1", "4.9"), ("4.9", "5.1")):
        values = results_table.read_values(write(tmp_path, "row,where,value,unit,netlist\n"
                                                 f"fmax,tt,{order[0]},GHz,schematic\n"
                                                 f"fmax,tt temp=-40,{order[1]},GHz,schematic\n"))
        assert results_table.worst(ROWS[0], values["fmax"]["tt"]) == 4.9


def test_window_row_takes_value_nearest_a_bound():
    assert results_table.worst(ROWS[2], [8.0, 8.7, 7.5]) == 8.7
    assert results_table.worst(ROWS[2], [7.3, 8.0]) == 7.3


def test_table_statuses(tmp_path):
    values = results_table.read_values(write(tmp_path, "row,where,value,unit,netlist\n"
                                             "fmax,tt,6.1,GHz,schematic\nfmax,ss,4.5,GHz,schematic\n"
                                             "fmax,ff,7.2,GHz,schematic\nspur,tt,-60,dBc,schematic\n"
                                             "window,tt,8.2,MHz,schematic\nslope,tt,500,%,schematic\n"))
    text = results_table.table(ROWS, values, ["pll:spec:fmax"])
    lines = {line.split("|")[1].strip(): line for line in text.splitlines()[2:]}
    assert lines["fmax"].endswith("| missed at ss, pending |")
    assert "not measured" in lines["spur"]
    assert lines["window"].endswith("| 8.2 |  |  | met |")
    assert lines["slope"].endswith("| stretch, missed |")


@pytest.mark.parametrize("text", ["", "a,b\n1,2\n", "row,where,value\nfmax,tt,fast\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(results_table.TableError):
        results_table.read_values(write(tmp_path, text))
