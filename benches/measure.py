import math
from collections.abc import Mapping
from pathlib import Path
from typing import NamedTuple

import numpy as np


class MeasureError(Exception):
    pass


class Worst(NamedTuple):
    key: object  # mapping key, list index or reference edge time
    value: float  # signed

    @property
    def magnitude(self):
        return abs(self.value)


# INPUT CHECKS

def _vector(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array


def _increasing(name, values, minimum=2):
    array = _vector(name, values)
    if array.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} values, got {array.size}")
    if np.any(np.diff(array) <= 0):
        index = int(np.argmax(np.diff(array) <= 0)) + 1
        raise MeasureError(f"{name} is not strictly increasing at index {index}")
    return array


def _waveform(time, values):
    time = _increasing("time", time)
    values = _vector("signal", values)
    if values.size != time.size:
        raise MeasureError(f"time has {time.size} samples but the signal has {values.size}")
    return time, values


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive, got {number!r}")
    return number


def _count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise MeasureError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


# NGSPICE WRDATA

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file into a dict of arrays, keyed "time" (or the
    header's scale name) and then one name per vector.

    Without a header line, which is the wrdata default, the columns must come
    in scale and value pairs and names must be given. After `set wr_vecnames`
    the header gives the names, and names (if given) replace them. A header
    with one scale column marks `set wr_singlescale` output.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # header line
    single_scale = False
    header = None
    first = lines[0].split()
    if not _is_number(first[0]):
        if any(_is_number(field) for field in first):
            raise MeasureError(f"{path}: first line mixes names and numbers")
        paired = len(first) % 2 == 0 and all(field == first[0] for field in first[0::2])
        if paired:
            header = [first[0]] + first[1::2]
        else:
            header = first
            single_scale = True
        if len(header) < 2 or len(set(header)) != len(header):
            raise MeasureError(f"{path}: header line has no vector or a repeated name: {lines[0]!r}")
        lines = lines[1:]
        if not lines:
            raise MeasureError(f"{path} has a header but no data")

    if names is None:
        if header is None:
            raise MeasureError(f"{path} has no header line, so the vector names must be given")
        keys = header
    else:
        names = [str(name) for name in names]
        scale = header[0] if header else "time"
        keys = [scale] + names
        if header is not None and len(header) != len(keys):
            raise MeasureError(f"{path} holds {len(header) - 1} vectors but {len(names)} names were given")
        if len(set(keys)) != len(keys) or not names:
            raise MeasureError(f"names must be distinct, non-empty and not {scale!r}: {names}")

    vectors = len(keys) - 1
    width = vectors + 1 if single_scale else 2 * vectors

    # data rows
    try:
        data = np.loadtxt(lines, dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != width:
        raise MeasureError(f"{path}: rows have {data.shape[1]} fields, expected {width} for {vectors} vectors")
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1))) + 1
        raise MeasureError(f"{path}: NaN or infinite value in data row {row}")

    scale = data[:, 0]
    if single_scale:
        columns = [data[:, 1 + index] for index in range(vectors)]
    else:
        for index in range(1, vectors):
            if not np.array_equal(data[:, 2 * index], scale):
                raise MeasureError(f"{path}: scale column of vector {keys[index + 1]!r} differs from the first")
        columns = [data[:, 2 * index + 1] for index in range(vectors)]

    try:
        scale = _increasing(keys[0], scale, minimum=1)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    result = {keys[0]: scale}
    for key, column in zip(keys[1:], columns):
        result[key] = column.copy()
    return result


# EDGES

def crossings(time, values, threshold, edge="rising", hysteresis=0.0, min_spacing=0.0):
    """Times at which the signal crosses threshold, linearly interpolated.

    With hysteresis, a rising edge counts only after the signal has been below
    threshold - hysteresis/2 and then reaches threshold + hysteresis/2 (falling
    edges mirror this). The time reported is the last threshold crossing before
    the upper level is reached, so ringing around the threshold gives one edge.
    Edges closer than min_spacing to the previous kept edge are dropped.
    """
    time, values = _waveform(time, values)
    threshold = _number("threshold", threshold)
    hysteresis = _number("hysteresis", hysteresis)
    min_spacing = _number("min_spacing", min_spacing)
    if hysteresis < 0 or min_spacing < 0:
        raise MeasureError("hysteresis and min_spacing must not be negative")
    if edge == "rising":
        sign = 1.0
    elif edge == "falling":
        sign = -1.0
    else:
        raise MeasureError(f"edge must be 'rising' or 'falling', got {edge!r}")

    # falling edges are rising edges of the negated signal
    signal = sign * values
    level = sign * threshold
    low = level - hysteresis / 2
    high = level + hysteresis / 2

    # arm below low, fire at high
    zone = np.where(signal < low, -1, np.where(signal >= high, 1, 0))
    marked = np.flatnonzero(zone)
    steps = np.flatnonzero((zone[marked[:-1]] == -1) & (zone[marked[1:]] == 1))
    fired = marked[steps + 1]

    upward = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level)) + 1
    chosen = upward[np.searchsorted(upward, fired, side="right") - 1]

    before = chosen - 1
    fraction = (level - signal[before]) / (signal[chosen] - signal[before])
    edges = time[before] + fraction * (time[chosen] - time[before])

    if min_spacing > 0 and edges.size > 1:
        kept = [edges[0]]
        for moment in edges[1:]:
            if moment - kept[-1] >= min_spacing:
                kept.append(moment)
        edges = np.array(kept)
    return edges


def _within(edges, start, stop):
    start = -math.inf if start is None else _number("start", start)
    stop = math.inf if stop is None else _number("stop", stop)
    if stop <= start:
        raise MeasureError(f"stop ({stop}) must be after start ({start})")
    return edges[(edges >= start) & (edges <= stop)]


# PERIODS AND FREQUENCY

def periods(edges):
    """Intervals between successive edges."""
    return np.diff(_increasing("edges", edges))


def frequencies(edges):
    """Frequency of each period between successive edges."""
    return 1.0 / periods(edges)


def mean_frequency(edges, start=None, stop=None):
    """Mean frequency from the first to the last edge between start and stop (both included)."""
    selected = _within(_increasing("edges", edges), start, stop)
    if selected.size < 2:
        raise MeasureError(f"need at least 2 edges between {start} and {stop}, found {selected.size}")
    return (selected.size - 1) / (selected[-1] - selected[0])


# PHASE ERROR

def _phase_errors(reference, feedback, first):
    intervals = np.diff(reference)
    local = np.minimum(np.append(intervals, intervals[-1]), np.insert(intervals, 0, intervals[0]))
    reference = reference[first:]
    half = local[first:] / 2

    lower = np.searchsorted(feedback, reference - half, side="right")
    upper = np.searchsorted(feedback, reference + half, side="left")
    found = upper - lower
    if np.any(found == 0):
        index = int(np.argmax(found == 0))
        raise MeasureError(f"no feedback edge within half a period of the reference edge at {reference[index]:.6g} s")
    if np.any(found > 1):
        index = int(np.argmax(found > 1))
        raise MeasureError(f"{found[index]} feedback edges within half a period of the reference edge at {reference[index]:.6g} s")
    return reference, feedback[lower] - reference


def phase_errors(reference_edges, feedback_edges):
    """Feedback minus reference time for every reference edge (positive when feedback lags).

    Each reference edge takes the feedback edges within half its local reference
    period (the shorter neighbouring interval). Exactly one must be found,
    because none means a missing edge and two mean the feedback clock runs at
    the wrong rate. Pass only reference edges whose feedback edge lies inside
    the simulated span.
    """
    reference = _increasing("reference_edges", reference_edges)
    feedback = _increasing("feedback_edges", feedback_edges, minimum=1)
    return _phase_errors(reference, feedback, 0)[1]


def worst_phase_error(reference_edges, feedback_edges, cycles):
    """Largest-magnitude phase error over the last cycles reference edges, keyed by that reference edge time."""
    reference = _increasing("reference_edges", reference_edges)
    feedback = _increasing("feedback_edges", feedback_edges, minimum=1)
    cycles = _count("cycles", cycles, 1)
    if reference.size < cycles:
        raise MeasureError(f"need {cycles} reference edges, got {reference.size}")
    times, errors = _phase_errors(reference, feedback, reference.size - cycles)
    worst = worst_of(errors)
    return Worst(float(times[worst.key]), worst.value)


# WORST CASE

def worst_of(values):
    """Entry of largest magnitude from a mapping (keyed) or a sequence (indexed); the first wins a tie."""
    if isinstance(values, Mapping):
        items = list(values.items())
    elif isinstance(values, np.ndarray):
        items = list(enumerate(values.ravel()))
    elif isinstance(values, (list, tuple)):
        items = list(enumerate(values))
    else:
        raise MeasureError(f"worst_of needs a mapping or a sequence, got {type(values).__name__}")
    if not items:
        raise MeasureError("worst_of got no values")

    best = None
    for key, value in items:
        value = _number(f"entry {key!r}", value)
        if best is None or abs(value) > abs(best.value):
            best = Worst(key, value)
    return best


# CHARGE

def _span(time, values, start, stop):
    start = _number("start", start)
    stop = _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"interval {start:.6g} to {stop:.6g} s is empty or outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    span_time = np.concatenate(([start], time[inside], [stop]))
    span_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return span_time, span_values


def _integral(time, values):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def charge(time, current, start, stop):
    """Trapezoidal integral of current from start to stop (C for A and s)."""
    time, current = _waveform(time, current)
    return _integral(*_span(time, current, start, stop))


def on_time(charge_value, nominal_current):
    """Charge over nominal current, so the equivalent time at full current (signed)."""
    charge_value = _number("charge", charge_value)
    nominal_current = _number("nominal_current", nominal_current)
    if nominal_current == 0:
        raise MeasureError("nominal_current must not be zero")
    return charge_value / nominal_current


# REFERENCE SPUR
#
# Both functions estimate the first reference sideband of the output as
# narrowband phase modulation. A peak phase deviation beta (rad) at f_ref puts
# each sideband J1(beta)/J0(beta) below the carrier, which is beta/2 for beta
# well under 0.3, so spur_dBc = 20*log10(beta/2). Only the component at f_ref
# is taken. Harmonics of f_ref give the spurs further out and are ignored.
#
# From edge times, the rising edges over a whole number of reference cycles
# are compared with an ideal clock drawn through the first and last edge of the
# span. Both sit at the same point of any modulation periodic in f_ref, so the
# ideal clock carries none of it. The time error times the carrier angular
# frequency is the phase deviation, and its Fourier component at f_ref gives
# beta. The clock must be settled at an integer multiple N of f_ref with N of
# at least 3 (so f_ref lies below the edges' Nyquist rate), or the call raises.
#
# From vctrl ripple, the amplitude A of the ripple's Fourier component at f_ref
# and the oscillator gain Kvco (Hz/V) at the operating point give a peak
# frequency deviation Kvco*A, so beta = Kvco*A/f_ref. This ignores coupling
# into the ring by any path other than vctrl. A linear drift is removed first,
# using the means of the first and last reference cycle, because over whole
# cycles a ramp leaks into the component at f_ref. Curvature of the drift (a
# loop still settling) is not removed and reads as extra spur.

def _spur_dbc(beta):
    if beta <= 0:
        raise MeasureError("phase deviation at the reference frequency is exactly zero, so no spur level exists")
    return 20 * math.log10(beta / 2)


def reference_spur_from_edges(edges, reference_frequency, start, cycles):
    """Reference spur in dBc from a settled clock's rising edges over cycles reference periods from start."""
    edges = _increasing("edges", edges)
    reference_frequency = _number("reference_frequency", reference_frequency, positive=True)
    start = _number("start", start)
    cycles = _count("cycles", cycles, 1)

    first = int(np.searchsorted(edges, start, side="left"))
    stop = start + cycles / reference_frequency
    selected = edges[first:]
    if selected.size < 2 or selected[-1] < stop:
        raise MeasureError(f"edges do not cover {cycles} reference cycles from {start:.6g} s")
    ratio = mean_frequency(selected, stop=stop) / reference_frequency
    divide = round(ratio)
    if divide < 3 or abs(ratio - divide) > 0.01:
        raise MeasureError(f"clock runs at {ratio:.4f} times the reference, not a settled integer multiple of at least 3")

    count = divide * cycles
    if selected.size < count + 1:
        raise MeasureError(f"need {count + 1} edges from {start:.6g} s, found {selected.size}")
    span = selected[:count + 1]
    carrier_period = (span[-1] - span[0]) / count
    index = np.arange(count)
    deviation = 2 * math.pi * (span[:-1] - span[0] - index * carrier_period) / carrier_period
    component = 2 / count * np.sum(deviation * np.exp(-2j * math.pi * index / divide))
    return _spur_dbc(abs(component))


def reference_spur_from_ripple(time, vctrl, reference_frequency, oscillator_gain, start, cycles):
    """Reference spur in dBc from vctrl ripple over cycles reference periods from start, with oscillator_gain in Hz/V."""
    time, vctrl = _waveform(time, vctrl)
    reference_frequency = _number("reference_frequency", reference_frequency, positive=True)
    oscillator_gain = _number("oscillator_gain", oscillator_gain)
    if oscillator_gain == 0:
        raise MeasureError("oscillator_gain must not be zero")
    start = _number("start", start)
    cycles = _count("cycles", cycles, 2)

    period = 1 / reference_frequency
    stop = start + cycles * period
    span_time, span_values = _span(time, vctrl, start, stop)

    # drift from first and last cycle means
    first_mean = _integral(*_span(span_time, span_values, start, start + period)) / period
    last_mean = _integral(*_span(span_time, span_values, stop - period, stop)) / period
    slope = (last_mean - first_mean) / ((cycles - 1) * period)
    ripple = span_values - slope * (span_time - start)

    phase = 2 * math.pi * reference_frequency * (span_time - start)
    cosine = _integral(span_time, ripple * np.cos(phase))
    sine = _integral(span_time, ripple * np.sin(phase))
    amplitude = 2 / (cycles * period) * math.hypot(cosine, sine)
    beta = abs(oscillator_gain) * amplitude / reference_frequency
    return _spur_dbc(beta)
