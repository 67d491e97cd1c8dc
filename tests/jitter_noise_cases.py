from pathlib import Path

import numpy as np

# Noise raw files in the layout of an ngspice-45 ASCII noise raw with one summary point a decade:
# per-device amplitudes (A/sqrt(Hz) for the 1 Ohm sense), each with its parts, BSIM-CMG's doubled
# _id column (the first one zero) and onoise_spectrum last. The tests write them at run time.
FREQUENCY = np.array([1e3, 1e6, 1e9])

# total and flicker densities in A^2/Hz
DEVICES = {
    "n.xring.nn1a": (5e-22 + 4e-19 / FREQUENCY, 4e-19 / FREQUENCY),
    "n.xring.np1a": (2.499e-25 + 1e-19 / FREQUENCY, 1e-19 / FREQUENCY),
    "r.xring.rleak": (np.full(3, 1.6e-26), np.zeros(3)),
    "nnload": (np.full(3, 2e-26), np.zeros(3)),
}


def columns(spectrum_scale=1.0):
    names, values = ["frequency", "inoise_spectrum"], [FREQUENCY, np.full(3, 1e-9)]
    for device, (total, flicker) in DEVICES.items():
        thermal = total - flicker
        parts = [("", total), ("_1overf", flicker)]
        if device.startswith("r."):
            parts.append(("_thermal", thermal))
        else:
            parts += [("_id", np.zeros(3)), ("_id", thermal), ("_rd", np.zeros(3))]
        for suffix, density in parts:
            names.append(f"onoise_{device}{suffix}")
            values.append(np.sqrt(density))
    names.append("onoise_spectrum")
    values.append(spectrum_scale * np.sqrt(sum(total for total, _ in DEVICES.values())))
    return names, values


def raw_text(names, values, title):
    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
             "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {FREQUENCY.size}", "Variables:"]
    for index, name in enumerate(names):
        kind = "frequency grid=3" if name == "frequency" else "voltage-density"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point in range(FREQUENCY.size):
        lines.append(f" {point}\t{values[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in values[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def write_cases(folder):
    folder = Path(folder)
    names, values = columns()
    good = raw_text(names, values, "jitter noise good")
    (folder / "jitter_noise_good.raw").write_text(good)

    # last point cut short
    (folder / "jitter_noise_truncated.raw").write_text("\n".join(good.splitlines()[:-6]) + "\n")

    # one amplitude overwritten by a stray word
    (folder / "jitter_noise_garbled.raw").write_text(good.replace(f"\t{values[3][1]:.15e}", "\tsingular", 1))

    # per-device noise adds up to twice the total spectrum
    names, values = columns(spectrum_scale=1 / np.sqrt(2))
    (folder / "jitter_noise_unbalanced.raw").write_text(raw_text(names, values, "jitter noise unbalanced"))
    return folder


def point_raw(path, vectors, title="jitter point"):
    """A real ASCII raw file of one point, vectors in the order given."""
    names = list(vectors)
    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45", "Plotname: point",
             "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{vectors[names[0]]:.15e}")
    lines += [f"\t{vectors[name]:.15e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n\n")
