import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata, settle_time  # noqa: E402

TOLERANCE = 0.05  # of the final current


def figures(data):
    currents = {"ibias_pump": data["i(Vsense_pump)"], "ibias_ring": data["i(Vsense_ring)"]}
    latest = settle_time(data["time"], currents, TOLERANCE)
    return {
        "start_ns": 1e9 * latest.value,
        "ipump_ua": 1e6 * float(currents["ibias_pump"][-1]),
        "iring_ua": 1e6 * float(currents["ibias_ring"][-1]),
        "vmid_v": float(data["v(vmid)"][-1]),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(read_wrdata(folder / "bias_waves.txt"))
    except (MeasureError, KeyError) as error:
        print(f"bias_start: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
