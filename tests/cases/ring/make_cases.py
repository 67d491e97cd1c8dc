import numpy as np

# Band k spans f(k) to 1.25 f(k) over the window, with code 0 the fastest, so the range is
# 1.0 to 4.0 GHz. latch1 at code 15 never oscillates. The drift runs step their 0.8 GHz clock
# at 30 ns by DRIFTS percent, so the largest drift is -0.12% in code 7.
STEP = 25e-12
RATIO = (4.0 / 1.25) ** (1 / 15)
DRIFT_STEP = 50e-12
DRIFTS = {0: 0.04, 7: -0.12, 15: 0.08}


def frequency(code, vctrl):
    bottom = 1.0 * RATIO ** (15 - code)
    return 1e9 * bottom * (1 + 0.25 * (vctrl - 0.2) / 0.25)


def write(name, stop, freq, begin=0.0):
    time = np.arange(0, stop + STEP / 2, STEP)
    phase = 2 * np.pi * freq * np.clip(time - begin, 0, None)
    clock = np.where(time < begin, 0.0, 0.35 - 0.35 * np.cos(phase)) if freq else np.full_like(time, 0.35)
    with open(name, "w") as handle:
        handle.write("time v(clkp) v(vdd) v(xring.held1) v(xring.held2)\n")
        for row in zip(time, clock):
            handle.write(f"{row[0]:.6e} {row[1]:.6e} 7.000000e-01 2.000000e-02 1.000000e-02\n")


def write_drift(name, drift, frequency=0.8e9, stop=60e-9, change=30e-9):
    time = np.arange(0, stop + DRIFT_STEP / 2, DRIFT_STEP)
    later = frequency * (1 + drift / 100)
    phase = 2 * np.pi * np.where(time < change, frequency * time, frequency * change + later * (time - change))
    clock = 0.35 - 0.35 * np.cos(phase)
    with open(name, "w") as handle:
        handle.write("time v(clkp) v(vdd)\n")
        for row in zip(time, clock):
            handle.write(f"{row[0]:.6e} {row[1]:.6e} 7.000000e-01\n")


rows = ["kind,code,vctrl,file"]
for code in range(16):
    for vctrl in (0.2, 0.45):
        name = f"ring_tune_{code}_{vctrl}.txt"
        write(name, 5e-9 if code > 7 else 3.5e-9, frequency(code, vctrl))
        rows.append(f"tune,{code},{vctrl},{name}")
for kind, stop, begin in (("latch1", 10e-9, 1e-9), ("latch2", 10e-9, 1e-9), ("ramp", 12e-9, 3e-9)):
    for code in (0, 15):
        name = f"ring_{kind}_{code}.txt"
        stuck = kind == "latch1" and code == 15
        write(name, stop, 0 if stuck else frequency(code, 0.325), begin)
        rows.append(f"{kind},{code},0.325,{name}")
for code, drift in DRIFTS.items():
    name = f"ring_drift_{code}.txt"
    write_drift(name, drift)
    rows.append(f"drift,{code},0.325,{name}")
open("ring_runs.csv", "w").write("\n".join(rows) + "\n")
