import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import hunt_charge  # noqa: E402
import measure  # noqa: E402

C1 = 19.4e-12
C2 = 0.78e-12


def test_charge_of_each_cycle_from_both_capacitors():
    reference = 4e-9 * np.arange(1, 6)
    time = np.linspace(0, 24e-9, 24001)
    # 1 fC lands on C2 at 4.1 ns and moves to C1 through R
    step = time >= 4.1e-9
    settled = np.where(step, 1 - np.exp(-(time - 4.1e-9) / 4e-9), 0.0)
    vc1 = 1e-15 * settled / (C1 + C2)
    vctrl = 1e-15 * step / C2 - vc1 * C1 / C2
    charges = hunt_charge.cycle_charges(time, vctrl, vc1, reference, C1, C2)
    assert charges[0] == pytest.approx(1e-15, rel=1e-6)
    assert np.allclose(charges[1:], 0.0, atol=1e-21)


def test_repeat_errors_find_the_period():
    errors = np.tile([0.1, 2.0, -3.4, -6.3, -4.0], 8) * 1e-12
    repeats = hunt_charge.repeat_errors(errors)
    assert repeats[4] == pytest.approx(0.0, abs=1e-18)
    assert np.all(repeats[:4] > 1e-12)


def test_repeat_errors_need_enough_cycles():
    with pytest.raises(measure.MeasureError):
        hunt_charge.repeat_errors(np.zeros(12))
