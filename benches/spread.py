import math
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError

# PROFILE
F_REF = 250e6
T_REF = 1 / F_REF
PROFILE_CYCLES = 7626  # one triangle, 30.504 us
FRACTION = 2 ** 23  # the offset counts 2^-23 ring periods
STEP = 11  # offset added each cycle, in units of N

# MEASUREMENTS
MEAN_WINDOW = 1e-6
GRID = 1e-9  # output phase sampled for the spectrum
BANDWIDTH = 1e6  # Gaussian resolution bandwidth at -3 dB
SPECTRUM_SPAN = 30e6  # written on either side of the nominal frequency
TRIP_CYCLES = 1000


def phase_at(clock, times):
    """Output phase (cycles, the index of the clock edge, linearly interpolated) at times (s)."""
    clock = measure._increasing("clock", clock)
    times = measure._vector("times", times)
    if times.size == 0 or times.min() < clock[0] or times.max() > clock[-1]:
        raise MeasureError(f"the clock edges from {clock[0]:.6g} s to {clock[-1]:.6g} s do not cover "
                           f"{times.min() if times.size else 0:.6g} to {times.max() if times.size else 0:.6g} s")
    return np.interp(times, clock, np.arange(clock.size, dtype=float))


def analysis_edges(reference, start):
    """The PROFILE_CYCLES + 1 rising reference edges from start (s): one profile period, both ends."""
    reference = measure._increasing("reference", reference)
    edges = reference[reference >= start][:PROFILE_CYCLES + 1]
    if edges.size < PROFILE_CYCLES + 1:
        raise MeasureError(f"only {edges.size - 1} of {PROFILE_CYCLES} reference cycles after {start:.6g} s")
    if np.any(np.abs(np.diff(edges) - T_REF) > 0.01 * T_REF):
        raise MeasureError("the reference is not periodic over the analysis period")
    return edges


# FREQUENCY PROFILE

def depth_and_top(clock, edges, divide):
    """Spread depth and top (%) from the 1 us mean frequencies of the output phase, with windows that
    start at every reference edge of one profile period (edges, both ends).

    The depth is the nominal N x 250 MHz less the lowest mean, the top the highest mean less the
    nominal, both over the nominal. A window that runs past the end of the period continues from its
    start, since the phase is periodic over one period once its mean frequency is taken off.
    """
    edges = measure._increasing("edges", edges, minimum=3)
    divide = measure._count("divide", divide, 1)
    period = edges[-1] - edges[0]
    if period <= MEAN_WINDOW:
        raise MeasureError("the analysis period is shorter than the mean window")
    phase = phase_at(clock, edges)
    total = phase[-1] - phase[0]
    starts = edges[:-1]
    ends = starts + MEAN_WINDOW
    wrapped = ends > edges[-1]
    late = np.where(wrapped, ends - period, ends)
    advance = phase_at(clock, late) - phase[:-1] + np.where(wrapped, total, 0.0)
    means = advance / MEAN_WINDOW
    nominal = divide * F_REF
    return 100 * (nominal - means.min()) / nominal, 100 * (means.max() - nominal) / nominal


# SPECTRUM

def spectrum(clock, start, divide):
    """Line spectrum of the output over one profile period from start (s): frequencies (Hz, from
    N x 250 MHz) and powers (relative to the carrier, so a pure tone is one line of 1).

    The phase is sampled on the GRID, the period's mean frequency is taken off, and the rest is
    transformed with no window, because one period of a periodic profile is exact without one.
    """
    divide = measure._count("divide", divide, 1)
    count = int(round(PROFILE_CYCLES * T_REF / GRID))
    times = start + np.arange(count + 1) * GRID
    phase = phase_at(clock, times)
    period = count * GRID
    mean = (phase[-1] - phase[0]) / period
    residual = phase[:-1] - phase[0] - mean * (times[:-1] - start)
    lines = np.fft.fft(np.exp(2j * np.pi * residual)) / count
    frequencies = np.fft.fftfreq(count, GRID) + mean - divide * F_REF
    order = np.argsort(frequencies)
    return frequencies[order], np.abs(lines[order]) ** 2


def bandwidth_power(frequencies, powers, bandwidth=BANDWIDTH):
    """Power in a Gaussian bandwidth (-3 dB at bandwidth/2 either side) centred on every line."""
    frequencies = measure._increasing("frequencies", frequencies, minimum=2)
    powers = measure._vector("powers", powers)
    if powers.size != frequencies.size:
        raise MeasureError(f"{frequencies.size} frequencies but {powers.size} powers")
    spacing = np.diff(frequencies)
    if np.ptp(spacing) > 1e-6 * spacing.mean():
        raise MeasureError("the lines are not evenly spaced")
    reach = int(math.ceil(3 * bandwidth / spacing.mean()))
    offsets = np.arange(-reach, reach + 1) * spacing.mean()
    weights = np.exp(-math.log(2) * (2 * offsets / bandwidth) ** 2)
    return np.convolve(powers, weights)[reach:reach + powers.size]


def reduction_db(frequencies, powers):
    """Peak power of the unspread clock over that of the spread one in the resolution bandwidth (dB)."""
    peak = float(np.max(bandwidth_power(frequencies, powers)))
    if peak <= 0:
        raise MeasureError("the spectrum holds no power")
    return -10 * math.log10(peak)


def write_spectrum(path, frequencies, powers, title):
    """Lines within SPECTRUM_SPAN of the nominal frequency, with the power in the resolution bandwidth."""
    banded = bandwidth_power(frequencies, powers)
    near = np.abs(frequencies) <= SPECTRUM_SPAN
    lines = [f"# {title}", "# offset_mhz line_dbc rbw_dbc"]
    floor = 1e-30
    for frequency, power, band in zip(frequencies[near], powers[near], banded[near]):
        lines.append(f"{frequency / 1e6:.6f} {10 * math.log10(max(power, floor)):.3f} "
                     f"{10 * math.log10(max(band, floor)):.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_spectrum(path):
    """Title, offsets (Hz), line powers and bandwidth powers (dBc) of a spectrum file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    title, rows = "", []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("# offset"):
            continue
        if line.startswith("#"):
            title = title or line[1:].strip()
            continue
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path} holds {len(rows)} lines")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} is garbled")
    return title, data[:, 0] * 1e6, data[:, 1], data[:, 2]


# JITTER

def paired_offsets(reference, feedback, offsets):
    """Offset (2^-23 ring periods) of the feedback period that begins at the edge paired with each
    reference edge; offsets holds (time, value) logged at every feedback edge."""
    feedback = measure._increasing("feedback", feedback, minimum=1)
    times = np.array([moment for moment, _ in offsets], dtype=float)
    values = np.array([value for _, value in offsets], dtype=float)
    if times.size != feedback.size or np.any(np.abs(times - feedback) > 1e-15):
        raise MeasureError(f"{times.size} offsets logged for {feedback.size} feedback edges")
    index = np.searchsorted(feedback, reference)
    index = np.clip(index, 1, feedback.size - 1)
    nearer = np.where(np.abs(feedback[index - 1] - reference) < np.abs(feedback[index] - reference),
                      index - 1, index)
    if np.any(np.abs(feedback[nearer] - reference) > T_REF / 2):
        raise MeasureError("a reference edge has no feedback edge within half a period")
    if np.any(np.diff(nearer) != 1):
        raise MeasureError("the feedback edges do not pair one to one with the reference edges")
    return nearer, values


def jitter_ps(clock, edges, feedback, offsets, divide, latency=0):
    """Rms time interval error (ps) of the output at every reference edge of one profile period
    (edges, both ends) against the ideal spread clock, whose period that begins at each feedback
    edge is N - offset / 2^23 ring periods.

    An offset logged at a feedback edge belongs to the period that begins latency feedback edges
    later. The mean error is taken off, and the rms is divided by N x 250 MHz.
    """
    edges = measure._increasing("edges", edges, minimum=3)
    divide = measure._count("divide", divide, 1)
    latency = measure._count("latency", latency, 0)
    paired, values = paired_offsets(edges, feedback, offsets)
    source = paired[:-1] - latency
    if source[0] < 0:
        raise MeasureError(f"no offset logged {latency} feedback edges before the analysis period")
    lengths = divide - values[source] / FRACTION
    ideal = np.concatenate(([0.0], np.cumsum(lengths)))
    phase = phase_at(clock, edges)
    error = phase - phase[0] - ideal
    error = error - error.mean()
    return float(np.sqrt(np.mean(error ** 2)) / (divide * F_REF) * 1e12)


# OTHER FIGURES

def guard_trips(kills, edges):
    """Guard kills per TRIP_CYCLES reference cycles over the analysis period (edges, both ends)."""
    kills = np.asarray(kills, dtype=float)
    inside = np.count_nonzero((kills >= edges[0]) & (kills < edges[-1]))
    return TRIP_CYCLES * inside / (edges.size - 1)


def min_period_pct(clock, edges, divide):
    """Shortest output period over the analysis period against the nominal period (%)."""
    selected = clock[(clock >= edges[0]) & (clock <= edges[-1])]
    if selected.size < 2:
        raise MeasureError("no output period in the analysis period")
    return 100 * (np.diff(selected).min() * divide * F_REF - 1)


def largest_phase_error(reference, feedback, start, stop):
    """Phase error (s, signed) of largest magnitude at the reference edges from start to stop."""
    reference = measure._increasing("reference", reference)
    feedback = measure._increasing("feedback", feedback)
    chosen = reference[(reference >= start) & (reference <= stop)]
    chosen = chosen[(chosen > feedback[0] - T_REF / 2) & (chosen < feedback[-1] - T_REF / 2)]
    if chosen.size == 0:
        raise MeasureError("no reference edge to take a phase error at")
    errors = measure.phase_errors(chosen, feedback)
    return float(errors[np.argmax(np.abs(errors))])


# RUN CHECKS

def entered(events, until):
    """Time (s) of the control write that requests the mode, once the loop was locked at the write,
    stayed locked and kept the modulator running from then to until (s)."""
    writes = events["edges"].get("write")
    if writes is None or writes.size != 1:
        raise MeasureError("the run holds no single write of the control register")
    write = float(writes[0])
    locks = [change for change in events["levels"].get("lock", []) if change[0] <= write]
    if not locks or locks[-1][1] != 1:
        raise MeasureError(f"the loop is not locked at the write at {write * 1e6:.3f} us")
    lost = [moment for moment, value in events["levels"].get("lock", []) if write < moment <= until and value != 1]
    if lost:
        raise MeasureError(f"lock falls at {lost[0] * 1e6:.3f} us while spreading")
    running = events["levels"].get("spreading", [])
    starts = [moment for moment, value in running if value == 1 and moment > write]
    if not starts:
        raise MeasureError("the modulator never starts after the write")
    stops = [moment for moment, value in running if value != 1 and starts[0] < moment <= until]
    if stops:
        raise MeasureError(f"the modulator stops at {stops[0] * 1e6:.3f} us")
    return write, starts[0]


def fitted_span(params):
    """Smallest phase error magnitude (s) at either end of the model's net charge table."""
    phases = [params[f"pump_phase_{k}"] for k in range(int(params["pump_points"]))]
    return min(-min(phases), max(phases))


# RUN FIGURES

def edges_of(events, kind, minimum=2):
    times = events["edges"].get(kind)
    if times is None or times.size < minimum:
        raise MeasureError(f"fewer than {minimum} '{kind}' edges in the model run")
    return times


def run_figures(events, divide, start, span):
    """Figures of a spread run over one profile period from the first reference edge at or after
    start (s), and the line spectrum of that period.

    The largest phase error from the write to the end of the period is always given. The figures
    of the rows are left out, with the reason, when it lies beyond span (s), the fitted range of
    the model's net charge. A run that was not locked at the write, lost lock or stopped spreading
    raises.
    """
    reference = edges_of(events, "ref")
    feedback = edges_of(events, "fb")
    clock = edges_of(events, "clk")
    edges = analysis_edges(reference, start)
    write, _ = entered(events, edges[-1])
    if write >= edges[0]:
        raise MeasureError(f"the mode is requested at {write * 1e6:.3f} us, inside the analysis period")
    worst = largest_phase_error(reference, feedback, write, edges[-1])
    figures = {"spread_phase_error_ps": worst * 1e12,
               "spread_guard_trips": guard_trips(events["edges"].get("guard", []), edges),
               "spread_min_period_pct": min_period_pct(clock, edges, divide)}
    if abs(worst) > span:
        return figures, None, (f"the phase error reaches {worst * 1e12:.1f} ps, beyond the "
                               f"{span * 1e12:.0f} ps of the model's net charge table")
    figures["spread_depth_pct"], figures["spread_top_pct"] = depth_and_top(clock, edges, divide)
    frequencies, powers = spectrum(clock, edges[0], divide)
    figures["spread_reduction_db"] = reduction_db(frequencies, powers)
    figures["spread_jitter_ps"] = jitter_ps(clock, edges, feedback, events["levels"].get("offset", []), divide)
    return figures, (frequencies, powers), None


def stop_offset(events, divide):
    """Profile count r of the period in which the reference stops, from the offset logged last before it."""
    stop = edges_of(events, "stop", 1)[0]
    logged = [value for moment, value in events["levels"].get("offset", []) if moment <= stop]
    if not logged:
        raise MeasureError("no offset logged before the reference stops")
    return logged[-1] / (STEP * divide)
