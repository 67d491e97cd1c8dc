import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import area  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "area_cell.sp"


def write_cell(tmp_path, body):
    path = tmp_path / "cell.sp"
    path.write_text(f".subckt cell vdd vss a b\n{body}\n.ends cell\n")
    return path


def test_kit_figures():
    assert (area.FIN_PITCH, area.GATE_PITCH, area.CELL_HEIGHT) == (0.027, 0.054, 0.270)
    assert area.FIN_OVERHEAD == 2


def test_cell_counts():
    cell = area.parse_cell(CASE)
    assert cell.name == "area_cell"
    assert [(device.name, device.fins, device.gates) for device in cell.devices] == [("Np1", 2, 1), ("Nn1", 3, 2)]
    assert cell.capacitors == pytest.approx({"Chold": 1.5e-12, "Cload": 100e-15})
    assert cell.resistors == pytest.approx({"Rbias": 10e3})
    assert cell.wires == 2


def test_cell_areas():
    cell = area.parse_cell(CASE)
    # Np1 is 4 x 27 nm by 2 x 54 nm and Nn1 is 5 x 27 nm by 3 x 54 nm
    assert cell.devices[0].area == pytest.approx(0.011664)
    assert cell.devices[1].area == pytest.approx(0.02187)

    row = area.block_row("area_cell", cell)
    assert (row.transistors, row.fins) == (2, 5)
    assert row.device_area == pytest.approx(2 * 0.033534)
    assert row.capacitor_area == pytest.approx(800.0)
    assert row.resistor_area == pytest.approx(20 * 0.1 * 0.2)
    assert row.area == pytest.approx(0.067068 + 800.0 + 0.4)


def test_part_left_out_of_row():
    row = area.block_row("area_cell", area.parse_cell(CASE), left_out=["Chold"])
    assert row.capacitance == pytest.approx(100e-15)
    assert row.resistance == pytest.approx(10e3)


def test_device_without_fins_fails(tmp_path):
    path = write_cell(tmp_path, "Nbad b a vss vss nmos_rvt l=21n asej=1.46e-15")
    with pytest.raises(area.AreaError, match="nfin"):
        area.parse_cell(path)


def test_unknown_parameter_fails(tmp_path):
    path = write_cell(tmp_path, "Cbad a vss {1p*trim}")
    with pytest.raises(area.AreaError, match="evaluate"):
        area.parse_cell(path)


def test_unsized_element_fails(tmp_path):
    path = write_cell(tmp_path, "Mold b a vss vss nmos l=21n nfin=1")
    with pytest.raises(area.AreaError, match="cannot size"):
        area.parse_cell(path)


def test_cell_missing_from_top_fails(tmp_path):
    (tmp_path / "pll.sp").write_text(".subckt pll vdd vss\nXone vdd vss one\n.ends pll\n")
    (tmp_path / "one.sp").write_text(".subckt one vdd vss\nNn vdd vss vss vss nmos_rvt l=21n nfin=1\n.ends one\n")
    (tmp_path / "two.sp").write_text(".subckt two vdd vss\n.ends two\n")
    with pytest.raises(area.AreaError, match="two not placed"):
        area.read_blocks(tmp_path)


def test_project_blocks():
    top, cells = area.read_blocks(area.ROOT / "spice")
    assert list(cells) == ["pfd", "pump", "filter", "ring", "prescaler", "counters", "bias", "gate"]
    rows = area.table_rows(cells)
    assert rows[0].name == "filter C1" and rows[0].capacitance == pytest.approx(27.5e-12)
    assert rows[-1].area == pytest.approx(sum(row.area for row in rows[:-1]))
