import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import jitter  # noqa: E402
import jitter_table  # noqa: E402
from test_jitter import PLAN, synthetic_sources  # noqa: E402


def run_folder(tmp_path, name, corner="tt"):
    folder = tmp_path / name / "spec" / "model" / corner / "jitter"
    folder.mkdir(parents=True)
    loop = dict(PLAN, band=3, vctrl=0.32, dead_zone=3e-12)
    result = jitter.budget(synthetic_sources(), loop)
    jitter.write_result(folder, result, loop)
    return folder.parent, result


def test_block_names_its_runs_and_figures(tmp_path):
    tt, result = run_folder(tmp_path, "jitter-tt")
    ss, _ = run_folder(tmp_path, "jitter-ss", "ss")
    results = {corner: (folder / "jitter", jitter.read_result(folder / "jitter"))
               for corner, folder in (("tt", tt), ("ss", ss))}
    block = jitter_table.block(results, "abc1234")
    assert block.startswith(jitter_table.BEGIN) and block.endswith(jitter_table.END)
    assert "`jitter-tt`" in block and "`jitter-ss`" in block and "commit abc1234" in block
    row = next(line for line in block.splitlines() if line.startswith("| tt |"))
    assert f"| {result['rj_ps']:.2f} |" in row
    assert "estimate" in block.lower() and "clean" in block


def test_corner_folder_or_jitter_folder(tmp_path):
    tt, _ = run_folder(tmp_path, "jitter-tt")
    assert jitter_table.run_folder(f"tt={tt}") == ("tt", tt / "jitter")
    assert jitter_table.run_folder(f"tt={tt / 'jitter'}") == ("tt", tt / "jitter")
    assert jitter_table.run_name(tt / "jitter") == "jitter-tt"
    with pytest.raises(Exception):
        jitter_table.run_folder(str(tt))


def test_markers_must_be_there_once():
    new = f"{jitter_table.BEGIN}\nx\n{jitter_table.END}"
    text = f"head\n{jitter_table.BEGIN}\nold\n{jitter_table.END}\ntail\n"
    assert jitter_table.replace_block(text, new) == f"head\n{new}\ntail\n"
    with pytest.raises(jitter.JitterError):
        jitter_table.replace_block("no markers\n", new)
    with pytest.raises(jitter.JitterError):
        jitter_table.replace_block(text + text, new)
