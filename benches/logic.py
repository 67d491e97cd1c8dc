#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL_DIR = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic" / "pll_logic_tb.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "pll_logic_reset_tb.sv"
UNIT_BENCH = ROOT / "tests" / "logic" / "pll_spread_tb.sv"
MODEL = ROOT / "model" / "pll_model.sv"
PARAMS_DIR = ROOT / "model" / "params"

# CASES
CORNERS = ("tt", "ss", "ff")
EVERY_CORNER = ("lock", "spread")
TYPICAL_ONLY = ("dead_reference", "stop_low", "stop_high", "stop_in_ack", "cal_fail_high", "cal_fail_low",
                "write_locked", "slip", "fb_slow", "fb_fast", "fb_drift", "spread_restart")
SLOW_ONLY = ("reach_fast", "reach_slow", "reach_beyond")  # band 0 has the least reach at ss
UNIT_ONLY = ("spread_unit",)  # the modulator alone on an ideal clock, no model and no corner
PARALLEL_RUNS = 2
MIN_ICARUS = 13

CHECK_LINE = re.compile(r"^check (.+): (ok|FAIL)$")
COUNT_LINE = re.compile(r"^(failures|checks|reset_unknowns) = (\S+)$")


class BenchError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# LOG PARSING

def read_count(lines, name):
    values = []
    for line in lines:
        match = COUNT_LINE.match(line)
        if match and match.group(1) == name:
            if not re.fullmatch(r"\d+", match.group(2)):
                raise BenchError(f"'{line}' is not a count")
            values.append(int(match.group(2)))
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return values[0]


def parse_case_log(text):
    """Failed and total checks of one run of the testbench."""
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        if line.startswith("error:") or "VVP ERROR" in line:
            raise BenchError(f"the testbench stopped: {line}")
    results = [CHECK_LINE.match(line).group(2) for line in lines if CHECK_LINE.match(line)]
    failures = read_count(lines, "failures")
    checks = read_count(lines, "checks")
    if checks == 0 or checks != len(results):
        raise BenchError(f"{checks} checks counted, {len(results)} reported")
    if failures != results.count("FAIL"):
        raise BenchError(f"{failures} failures counted, {results.count('FAIL')} reported")
    return failures, checks


def parse_reset_log(text):
    lines = [line.strip() for line in text.splitlines()]
    scenarios = [line for line in lines if line.startswith("reset scenario ")]
    if len(scenarios) != 3:
        raise BenchError(f"expected 3 reset scenarios, found {len(scenarios)}")
    return read_count(lines, "reset_unknowns")


# SIMULATION

def icarus():
    path = shutil.which("iverilog")
    if path is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp is not on PATH")
    banner = subprocess.run([path, "-V"], capture_output=True, text=True).stdout
    match = re.search(r"version (\d+)", banner)
    if not match or int(match.group(1)) < MIN_ICARUS:
        raise BenchError(f"Icarus Verilog {MIN_ICARUS} or later is needed, found: {banner.splitlines()[:1]}")
    return path


def model_sources():
    """The model's files with packages first, leaving out its own testbenches (tb_*)."""
    if not MODEL.is_file():
        raise BenchError(f"missing file {MODEL}")
    files = sorted(path for path in MODEL.parent.glob("*.sv") if not path.name.startswith("tb_"))
    packages = [path for path in files if re.search(r"^\s*package\b", path.read_text(), re.M)]
    return packages + [path for path in files if path not in packages]


def compile_bench(compiler, top, sources, output):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing file {source}")
    result = subprocess.run([compiler, "-g2012", "-s", top, "-o", str(output)] + [str(source) for source in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"compile of {output.name} failed:\n{result.stderr}")


def simulate(image, folder, arguments):
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} in {folder.name}")
    return result.stdout


def run_case(image, work, case, corner):
    if corner is None:
        text = simulate(image, work / case, [f"+case={case}"])
    else:
        params = PARAMS_DIR / f"{corner}.txt"
        if not params.is_file():
            raise BenchError(f"missing file {params}")
        text = simulate(image, work / f"{case}-{corner}", [f"+case={case}", f"+params={params}"])
    failures, checks = parse_case_log(text)
    log(f"{case} at {corner or 'no corner'}: {failures} of {checks} checks failed")
    for line in text.splitlines():
        if line.endswith(": FAIL"):
            log(f"  {line}")
    return failures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        compiler = icarus()
        rtl = sorted(RTL_DIR.glob("*.sv"))
        if not rtl:
            raise BenchError(f"no RTL in {RTL_DIR}")
        bench_image = work / "pll_logic_tb.vvp"
        reset_image = work / "pll_logic_reset_tb.vvp"
        unit_image = work / "pll_spread_tb.vvp"
        compile_bench(compiler, "pll_logic_tb", model_sources() + rtl + [BENCH], bench_image)
        compile_bench(compiler, "pll_logic_reset_tb", rtl + [RESET_BENCH], reset_image)
        compile_bench(compiler, "pll_spread_tb", rtl + [UNIT_BENCH], unit_image)

        runs = [(bench_image, case, corner) for case in EVERY_CORNER for corner in CORNERS]
        runs += [(bench_image, case, "tt") for case in TYPICAL_ONLY]
        runs += [(bench_image, case, "ss") for case in SLOW_ONLY]
        runs += [(unit_image, case, None) for case in UNIT_ONLY]
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            futures = [pool.submit(run_case, image, work, case, corner) for image, case, corner in runs]
            failures = sum(future.result() for future in futures)

        unknowns = parse_reset_log(simulate(reset_image, work / "reset", []))
    except BenchError as error:
        log(f"logic bench: {error}")
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
