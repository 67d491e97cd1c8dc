import numpy as np
import pytest

import gate_pulse
from measure import MeasureError

PS = 1e-12


def gated_clock(faults=()):
    """Clock of 200 ps and enable requests every 1300 ps, with the output gated at clock falling edges.

    Each fault is (kind, pulse, width): a low "notch" centred in high pulse number pulse after 20 ns,
    or a high "runt" centred in the low phase that follows it.
    """
    ticks = np.arange(0, 40000)
    time = ticks * PS
    clock = np.where(ticks % 200 < 100, 0.7, 0.0)
    enable = np.where(ticks % 1300 < 650, 0.7, 0.0)
    last_fall = np.clip((ticks - 100) // 200 * 200 + 100, 0, None)
    output = clock * (enable[last_fall] > 0.35)
    start = int(np.flatnonzero((output > 0.35) & (ticks > 20000))[0])
    for kind, pulse, width in faults:
        centre = start + 200 * pulse + (50 if kind == "notch" else 150)
        output[centre - width // 2:centre + width // 2] = 0.0 if kind == "notch" else 0.7
    return time, clock, output, enable, np.full_like(time, 0.7)


def test_clean_gate_gives_half_period():
    period, shortest, bursts = gate_pulse.pulse_widths(*gated_clock())
    assert period == pytest.approx(200 * PS, rel=1e-6)
    assert shortest / period == pytest.approx(0.5, abs=0.01)
    assert bursts == 30


@pytest.mark.parametrize("kind", ["notch", "runt"])
def test_single_fault_width(kind):
    _, shortest, _ = gate_pulse.pulse_widths(*gated_clock([(kind, 0, 30)]))
    assert shortest == pytest.approx(30 * PS, abs=1 * PS)


@pytest.mark.parametrize("faults", [
    [("notch", 0, 20), ("runt", 1, 30)],
    [("notch", 0, 30), ("runt", 1, 20)],
])
def test_shortest_of_two_faults_wins_in_either_order(faults):
    _, shortest, _ = gate_pulse.pulse_widths(*gated_clock(faults))
    assert shortest == pytest.approx(20 * PS, abs=1 * PS)


def test_too_few_requests_fail():
    time, clock, output, enable, supply = gated_clock()
    with pytest.raises(MeasureError):
        gate_pulse.pulse_widths(time[:5000], clock[:5000], output[:5000], enable[:5000], supply[:5000])


def test_stuck_output_fails():
    time, clock, output, enable, supply = gated_clock()
    with pytest.raises(MeasureError):
        gate_pulse.pulse_widths(time, clock, np.zeros_like(output), enable, supply)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gate_pulse.main() == 1
    (tmp_path / "gate_waves.txt").write_text("time v(clkp)\n1e-12 abc\n")
    assert gate_pulse.main() == 1
