import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata, tristate_leakage  # noqa: E402

STATES = ("none", "up", "dn")  # branch asked for when pump_en drops
VCTRL = np.linspace(0.45, 0.2, 5)  # the deck's sweep of Vc


def leakage(folder):
    sweeps, supplies = {}, []
    for state in STATES:
        data = read_wrdata(folder / f"pump_leak_{state}.txt")
        sweeps[state] = (data["v(vctrl)"], data["i(Vc)"], data["v(pump_en)"])
        supplies.append(float(np.median(data["v(vdd)"])))
    return tristate_leakage(sweeps, min(supplies), VCTRL)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        worst = leakage(folder)
    except (MeasureError, KeyError) as error:
        print(f"pump_leak: {error}", file=sys.stderr)
        return 1
    state, vctrl = worst.key
    print(f"pump_leak: largest with {state} asked at vctrl {vctrl:.4g} V")
    print(f"leak_ua = {1e6 * worst.value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
