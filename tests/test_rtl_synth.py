import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def synthesise(sources):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH")
    script = (f"read_slang {' '.join(str(s) for s in sources)} --top pll_logic; "
              "synth -top pll_logic -flatten; "
              "check -assert; "
              "select -assert-none t:$dlatch* t:$_DLATCH*; "
              "select -assert-min 1 t:$_DFF*; stat")
    # abc hangs where TMPDIR is long or TERM is unset
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "xterm"))
    return subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True,
                          env=environment, timeout=300)


def test_logic_synthesises_without_latches():
    result = synthesise(sorted((ROOT / "rtl").glob("*.sv")))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


def test_latch_is_refused(tmp_path):
    # read_slang turns the incomplete assignment into a loop that check -assert refuses
    top = tmp_path / "pll_logic.sv"
    top.write_text("module pll_logic(input logic clk, input logic en, input logic d,\n"
                   "                 output logic q, output logic r);\n"
                   "  always_comb if (en) q = d;\n"
                   "  always_ff @(posedge clk) r <= d;\n"
                   "endmodule\n")
    assert synthesise([top]).returncode != 0
