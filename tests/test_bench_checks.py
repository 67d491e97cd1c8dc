import math

import numpy as np
import pytest

import bias_start
import measure
import power_window
import pump_leak
from measure import MeasureError

PS = 1e-12
NS = 1e-9
UA = 1e-6


def square(time, frequency, high=0.7, rise=10 * PS):
    period = 1 / frequency
    phase = np.mod(time, period)
    return high * np.clip(np.minimum(phase, period / 2 + rise - phase) / rise, 0, 1)


def write_columns(path, data):
    names = list(data)
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*data.values())]
    path.write_text("\n".join(lines) + "\n")


# BIAS START

def start_up(tau_pump=10 * NS, tau_ring=20 * NS, stop=1000 * NS):
    time = np.linspace(0, stop, 100001)
    return time, {
        "pump": 10 * UA * (1 - np.exp(-time / tau_pump)),
        "ring": 10 * UA * (1 - np.exp(-time / tau_ring)),
    }


def test_settle_time_of_an_exponential():
    time, currents = start_up()
    latest = measure.settle_time(time, currents)
    assert latest.key == "ring"
    assert latest.value == pytest.approx(20 * NS * math.log(20), rel=1e-3)


@pytest.mark.parametrize("taus, slow", [((10 * NS, 30 * NS), "ring"), ((30 * NS, 10 * NS), "pump")])
def test_later_current_wins_in_either_order(taus, slow):
    time, currents = start_up(*taus)
    latest = measure.settle_time(time, currents)
    assert latest.key == slow
    assert latest.value == pytest.approx(30 * NS * math.log(20), rel=1e-3)


def test_overshoot_counts_from_above():
    time = np.linspace(0, 1000 * NS, 100001)
    current = 10 * UA * (1 + np.exp(-time / (20 * NS)))
    latest = measure.settle_time(time, {"pump": current})
    assert latest.value == pytest.approx(20 * NS * math.log(20), rel=1e-3)


def test_dead_reference_fails():
    time, currents = start_up()
    currents["ring"] = np.full_like(time, 1e-9)
    with pytest.raises(MeasureError, match="dead"):
        measure.settle_time(time, currents)


def test_current_still_moving_at_the_end_fails():
    time, currents = start_up(tau_ring=300 * NS)
    with pytest.raises(MeasureError, match="still moves"):
        measure.settle_time(time, currents)


def test_settle_time_needs_currents():
    time, _ = start_up()
    with pytest.raises(MeasureError):
        measure.settle_time(time, {})
    with pytest.raises(MeasureError):
        measure.settle_time(time, {"pump": np.ones(10)})


def test_bias_script_figures(tmp_path, monkeypatch, capsys):
    time, currents = start_up()
    write_columns(tmp_path / "bias_waves.txt", {
        "time": time[::10],
        "i(Vsense_pump)": currents["pump"][::10],
        "i(Vsense_ring)": currents["ring"][::10],
        "v(vmid)": np.full(time[::10].size, 0.325),
        "v(vdd)": np.full(time[::10].size, 0.7),
    })
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_start.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["start_ns"]) == pytest.approx(20 * math.log(20), rel=2e-3)
    assert float(printed["ipump_ua"]) == pytest.approx(10, rel=1e-3)
    assert float(printed["vmid_v"]) == pytest.approx(0.325)


def test_bias_script_fails_on_missing_or_garbled_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_start.main() == 1
    (tmp_path / "bias_waves.txt").write_text("time i(Vsense_pump)\n0 1e-5\n1e-9 abc\n")
    assert bias_start.main() == 1
    (tmp_path / "bias_waves.txt").write_text("time i(Vsense_pump)\n0 1e-5\n1e-9 1e-5\n")
    assert bias_start.main() == 1
    assert "start_ns" not in capsys.readouterr().out


# POWER WINDOW

def test_mean_power_known_answer():
    time = np.linspace(0, 8 * NS, 8001)
    current = -1e-3 * (1 + np.sin(2 * np.pi * 1e9 * time))
    assert measure.mean_power(time, np.full_like(time, 0.7), current, 2 * NS, 6 * NS) == pytest.approx(0.7e-3, rel=1e-6)


def test_mean_power_of_a_window_only():
    time = np.linspace(0, 8 * NS, 8001)
    current = np.where(time < 4 * NS, -2e-3, -1e-3)
    assert measure.mean_power(time, np.full_like(time, 0.7), current, 4 * NS, 8 * NS) == pytest.approx(0.7e-3, rel=1e-3)


def test_mean_power_with_the_wrong_sign_fails():
    time = np.linspace(0, 8 * NS, 801)
    with pytest.raises(MeasureError, match="sign"):
        measure.mean_power(time, np.full_like(time, 0.7), np.full_like(time, 1e-3), 0, 8 * NS)


def clock_edges(frequency, stop=40 * NS, pause=None):
    edges = np.arange(0, stop, 1 / frequency) + 3 * PS
    if pause:
        edges = edges[(edges < pause[0]) | (edges > pause[1])]
    return edges


def test_steady_clock_known_answer():
    clock = measure.steady_clock(clock_edges(4.75e9), 8 * NS, 40 * NS, 4.75e9, 0.01)
    assert clock.frequency == pytest.approx(4.75e9, rel=1e-9)
    assert clock.edges == 152


@pytest.mark.parametrize("frequency", [4.7e9, 4.8e9])
def test_clock_off_by_more_than_one_percent_fails(frequency):
    with pytest.raises(MeasureError, match="runs at"):
        measure.steady_clock(clock_edges(frequency), 8 * NS, 40 * NS, 4.75e9, 0.01)


def test_clock_within_one_percent_passes():
    clock = measure.steady_clock(clock_edges(4.71e9), 8 * NS, 40 * NS, 4.75e9, 0.01)
    assert clock.frequency == pytest.approx(4.71e9, rel=1e-9)


def test_half_rate_clock_fails():
    with pytest.raises(MeasureError):
        measure.steady_clock(clock_edges(2.375e9), 8 * NS, 40 * NS, 4.75e9, 0.01)


@pytest.mark.parametrize("pause", [(12 * NS, 13 * NS), (30 * NS, 31 * NS)])
def test_pause_early_or_late_fails(pause):
    with pytest.raises(MeasureError, match="stops"):
        measure.steady_clock(clock_edges(4.75e9, pause=pause), 8 * NS, 40 * NS, 4.75e9, 0.01)


@pytest.mark.parametrize("stop_at", [20 * NS, 39 * NS])
def test_clock_that_stops_before_the_window_ends_fails(stop_at):
    with pytest.raises(MeasureError, match="stops"):
        measure.steady_clock(clock_edges(4.75e9, stop=stop_at), 8 * NS, 40 * NS, 4.75e9, 0.01)


def test_stopped_clock_fails():
    with pytest.raises(MeasureError, match="stopped"):
        measure.steady_clock(np.array([1 * NS, 2 * NS]), 8 * NS, 40 * NS, 4.75e9, 0.01)


BLOCK_CURRENTS = {"pfd": 0.1e-3, "pump": 0.2e-3, "ring": 3e-3, "prescaler": 0.6e-3, "counters": 0.3e-3,
                  "bias": 0.1e-3, "gate": 0.7e-3}  # A, 5 mA in all


def power_waves(ring_frequency=4.75e9, output_frequency=4.75e9, stop=40.5 * NS):
    time = np.arange(0, stop, 2 * PS)
    data = {
        "time": time,
        "v(vdd_pll)": np.full(time.size, 0.7),
        "i(Vpll)": np.full(time.size, -5e-3),
        "v(clkp)": square(time, ring_frequency),
        "v(clkout)": square(time, output_frequency) if output_frequency else np.zeros(time.size),
    }
    data.update({f"i(Vsense_{block})": np.full(time.size, current) for block, current in BLOCK_CURRENTS.items()})
    return data


def test_power_figures_known_answer():
    values = power_window.figures(power_waves())
    assert values["power_mw"] == pytest.approx(3.5, rel=1e-6)
    assert values["fout_ghz"] == pytest.approx(4.75, rel=1e-4)
    assert values["clkout_ghz"] == pytest.approx(4.75, rel=1e-4)
    assert values["clkout_edges"] == 152
    for block, current in BLOCK_CURRENTS.items():
        assert values[f"power_{block}_mw"] == pytest.approx(0.7e3 * current, rel=1e-6)


def test_block_powers_within_one_percent_of_the_total_pass():
    data = power_waves()
    data["i(Vpll)"] = np.full(data["time"].size, -5.04e-3)
    assert power_window.figures(data)["power_mw"] == pytest.approx(3.528, rel=1e-6)


@pytest.mark.parametrize("total", [-4.9e-3, -5.1e-3])
def test_block_powers_off_the_total_fail(total):
    data = power_waves()
    data["i(Vpll)"] = np.full(data["time"].size, total)
    with pytest.raises(MeasureError, match="sense sources"):
        power_window.figures(data)


def test_block_without_a_sense_source_fails():
    data = power_waves()
    del data["i(Vsense_gate)"]
    with pytest.raises(MeasureError, match="gate"):
        power_window.figures(data)


def test_block_that_delivers_power_fails():
    data = power_waves()
    data["i(Vsense_bias)"] = -data["i(Vsense_bias)"]
    with pytest.raises(MeasureError, match="bias"):
        power_window.figures(data)


@pytest.mark.parametrize("ring, output", [(4.6e9, 4.6e9), (4.75e9, 0), (4.75e9, 2.375e9)])
def test_power_fails_unless_both_clocks_run_at_the_output_frequency(ring, output):
    with pytest.raises(MeasureError):
        power_window.figures(power_waves(ring, output))


def test_power_with_the_ring_stopped_fails():
    data = power_waves()
    data["v(clkp)"] = np.where(data["time"] < 10 * NS, data["v(clkp)"], 0.7)
    with pytest.raises(MeasureError, match="clkp"):
        power_window.figures(data)


def test_power_script_fails_on_missing_or_garbled_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert power_window.main() == 1
    (tmp_path / "power_waves.txt").write_text("time v(vdd_pll) i(Vpll)\n0 0.7 -1e-3\n1e-12 nan -1e-3\n")
    assert power_window.main() == 1
    assert "power_mw" not in capsys.readouterr().out


def test_power_script_prints_figures(tmp_path, monkeypatch, capsys):
    data = power_waves()
    write_columns(tmp_path / "power_waves.txt", data)
    (tmp_path / "power_start.txt").write_text("vstart = 0.2771\nfrequency = 4.7525E+09\ntries = 3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert power_window.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["power_mw"]) == pytest.approx(3.5, rel=1e-4)
    assert float(printed["start_vctrl_v"]) == pytest.approx(0.2771)
    assert float(printed["power_ring_mw"]) == pytest.approx(2.1, rel=1e-4)
    assert {f"power_{block}_mw" for block in BLOCK_CURRENTS} <= set(printed)


def test_power_script_without_a_start_point_fails(tmp_path, monkeypatch, capsys):
    write_columns(tmp_path / "power_waves.txt", power_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert power_window.main() == 1
    assert "power_mw" not in capsys.readouterr().out


# PUMP TRI-STATE LEAKAGE

VCTRL = np.linspace(0.45, 0.2, 5)


def leak_sweep(leaks, enabled=5e-6):
    """Nested sweep as the deck runs it: at each vctrl the pump enabled, then tri-stated."""
    vctrl = np.repeat(VCTRL, 2)
    enable = np.tile([0.7, 0.0], VCTRL.size)
    current = np.ravel([(enabled, leak) for leak in leaks])
    return vctrl, current, enable


def test_worst_leakage_known_answer():
    sweeps = {"none": leak_sweep([1e-9, 2e-9, -3e-9, 1e-9, 0]), "up": leak_sweep([1e-9] * 5)}
    worst = measure.tristate_leakage(sweeps, 0.7, VCTRL)
    assert worst.key == ("none", pytest.approx(0.325))
    assert worst.value == pytest.approx(3e-9)


@pytest.mark.parametrize("first, second", [([2e-9] * 5, [7e-9] + [1e-9] * 4), ([7e-9] + [1e-9] * 4, [2e-9] * 5)])
def test_worst_leakage_in_either_order(first, second):
    worst = measure.tristate_leakage({"up": leak_sweep(first), "dn": leak_sweep(second)}, 0.7, VCTRL)
    assert worst.value == pytest.approx(7e-9)
    assert worst.key[1] == pytest.approx(0.45)


def test_no_tristate_point_is_no_zero():
    vctrl, current, enable = leak_sweep([0] * 5)
    with pytest.raises(MeasureError, match="tri-state"):
        measure.tristate_leakage({"none": (vctrl, current, np.full_like(enable, 0.7))}, 0.7, VCTRL)


def test_one_missing_tristate_point_fails():
    vctrl, current, enable = leak_sweep([1e-9] * 5)
    with pytest.raises(MeasureError, match="0.2"):
        measure.tristate_leakage({"none": (vctrl[:-1], current[:-1], enable[:-1])}, 0.7, VCTRL)


def test_enable_half_off_is_not_tristate():
    vctrl, current, enable = leak_sweep([1e-9] * 5)
    enable[1] = 0.2
    with pytest.raises(MeasureError):
        measure.tristate_leakage({"none": (vctrl, current, enable)}, 0.7, VCTRL)


def test_malformed_sweep_fails():
    with pytest.raises(MeasureError):
        measure.tristate_leakage({"none": leak_sweep([1e-9] * 5)[:2]}, 0.7, VCTRL)
    with pytest.raises(MeasureError):
        measure.tristate_leakage({}, 0.7, VCTRL)


def write_leak_files(folder, states=("none", "up", "dn"), leak=2e-8):
    for state in states:
        vctrl, current, enable = leak_sweep([leak] * 5)
        write_columns(folder / f"pump_leak_{state}.txt", {
            "point": np.arange(vctrl.size, dtype=float),
            "v(vctrl)": vctrl,
            "i(Vc)": current,
            "v(pump_en)": enable,
            "v(vdd)": np.full(vctrl.size, 0.7),
        })


def test_leak_script_figure(tmp_path, monkeypatch, capsys):
    write_leak_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump_leak.main() == 0
    assert "leak_ua = 0.02\n" in capsys.readouterr().out


def test_leak_script_fails_on_missing_or_garbled_file(tmp_path, monkeypatch, capsys):
    write_leak_files(tmp_path, states=("none", "up"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump_leak.main() == 1
    (tmp_path / "pump_leak_dn.txt").write_text("point v(vctrl) i(Vc)\n0 0.45 x\n")
    assert pump_leak.main() == 1
    assert "leak_ua" not in capsys.readouterr().out
