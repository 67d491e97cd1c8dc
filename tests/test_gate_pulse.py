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


def with_partial_runt(peak, low=True):
    """gated_clock with a triangular excursion of 40 ps that reaches peak (a fraction of the supply)
    from the low rail in a low phase, or falls by 1 - peak from the high rail in a high phase."""
    time, clock, output, enable, supply = gated_clock()
    start = int(np.flatnonzero((output > 0.35) & (np.arange(output.size) > 20000))[0])
    centre = start + (150 if low else 50)
    shape = 1 - np.abs(np.arange(-20, 21)) / 20
    if low:
        output[centre - 20:centre + 21] = 0.7 * peak * shape
    else:
        output[centre - 20:centre + 21] = 0.7 * (1 - (1 - peak) * shape)
    return time, clock, output, enable, supply


@pytest.mark.parametrize("peak", [0.3, 0.6])
def test_runt_from_low_counts_as_zero_width(peak):
    _, shortest, _ = gate_pulse.pulse_widths(*with_partial_runt(peak))
    assert shortest == 0.0


@pytest.mark.parametrize("peak", [0.7, 0.4])
def test_dip_from_high_counts_as_zero_width(peak):
    _, shortest, _ = gate_pulse.pulse_widths(*with_partial_runt(peak, low=False))
    assert shortest == 0.0


def test_excursion_inside_the_rail_bands_is_no_runt():
    time, clock, output, enable, supply = with_partial_runt(0.15)
    assert gate_pulse.runts(time, output, supply).size == 0
    _, shortest, _ = gate_pulse.pulse_widths(time, clock, output, enable, supply)
    assert shortest / 200e-12 == pytest.approx(0.5, abs=0.01)


def test_runt_time_is_reported():
    time, _, output, _, supply = with_partial_runt(0.3)
    found = gate_pulse.runts(time, output, supply)
    assert found.size == 1
    start = int(np.flatnonzero((output > 0.35) & (time > 20e-9))[0])
    assert found[0] == pytest.approx(time[start + 150], abs=20 * PS)


def fine_sweep(step, events=32, sample=120, aim=120):
    """Clock of 200 ps and requests every 8 periods plus step, from 16 ps before aim ps of a period.
    The gate takes out_en at sample ps of each period and opens or closes on the next clock falling
    edge."""
    period = 200
    span = 2000 + events * (8 * period + step) + 2000
    ticks = np.arange(span)
    clock = np.where(ticks % period < 100, 0.7, 0.0)
    enable = np.full(span, 0.7)
    for event in range(events):
        drop = 1000 + event * (8 * period + step) + aim - 16
        enable[drop:drop + 4 * period] = 0.0
    sampled = np.zeros(span, dtype=bool)
    for moment in range(sample, span, period):
        sampled[moment:] = enable[moment] > 0.35
    gated = np.zeros(span, dtype=bool)
    for fall in range(100, span, period):
        gated[fall:fall + period] = sampled[fall]
    output = clock * gated
    return ticks * PS, clock, output, enable, np.full(span, 0.7)


def test_fine_sweep_across_the_sampling_edge_passes():
    time, clock, output, enable, supply = fine_sweep(1)
    gate_pulse.straddles(time, output, enable, supply, 200 * PS)


def test_fine_sweep_that_misses_the_sampling_edge_fails():
    time, clock, output, enable, supply = fine_sweep(1, sample=60, aim=120)
    with pytest.raises(MeasureError):
        gate_pulse.straddles(time, output, enable, supply, 200 * PS)


def test_missing_fine_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, clock, output, enable, supply = gated_clock()
    lines = ["time v(clkp) v(clkout) v(out_en) v(vdd_gate) i(Vgate_supply)"]
    lines += [f"{t:.6e} {c:.4f} {o:.4f} {e:.4f} {s:.4f} -1e-5" for t, c, o, e, s in zip(time, clock, output, enable, supply)]
    (tmp_path / "gate_waves.txt").write_text("\n".join(lines) + "\n")
    assert gate_pulse.main() == 1


def test_output_of_runts_alone_gives_zero():
    time, clock, output, enable, supply = gated_clock()
    _, shortest, _ = gate_pulse.pulse_widths(time, clock, 0.4 * output, enable, supply)
    assert shortest == 0.0
