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


# BLOCK BENCHES

def settle_time(time, currents, tolerance=0.05, floor=1e-6):
    """Latest time at which any current enters for good the band of tolerance about its own
    last value, keyed by the name of that current.

    A current that ends below floor is a dead reference, and one that still moves by more than a
    fifth of tolerance over the last tenth of the run has no final value. Both raise.
    """
    time = _increasing("time", time)
    tolerance = _number("tolerance", tolerance, positive=True)
    floor = _number("floor", floor, positive=True)
    if not isinstance(currents, Mapping) or not currents:
        raise MeasureError("settle_time needs a mapping of at least one current")

    entered = {}
    for name, values in currents.items():
        time, values = _waveform(time, values)
        final = values[-1]
        if abs(final) < floor:
            raise MeasureError(f"{name} ends at {final:.4g} A, under {floor:.4g} A, so the reference is dead")
        error = values / final - 1
        tail = time >= time[-1] - (time[-1] - time[0]) / 10
        if np.max(np.abs(error[tail])) > tolerance / 5:
            raise MeasureError(f"{name} still moves by more than {100 * tolerance / 5:.3g}% over the last tenth of the run")

        outside = np.flatnonzero(np.abs(error) > tolerance)
        if outside.size == 0:
            entered[name] = float(time[0])
            continue

        # edge of the band between the last sample outside and the next
        last = int(outside[-1])
        edge = math.copysign(tolerance, error[last])
        fraction = (edge - error[last]) / (error[last + 1] - error[last])
        entered[name] = float(time[last] + fraction * (time[last + 1] - time[last]))
    return worst_of(entered)


def mean_power(time, voltage, current, start, stop):
    """Mean power delivered by a supply from start to stop (W for V and A).

    current is the ngspice branch current of the source, which flows into its positive terminal, so
    a source that delivers power has a negative current.
    """
    time, voltage = _waveform(time, voltage)
    _, current = _waveform(time, current)
    span_time, power = _span(time, -voltage * current, start, stop)
    mean = _integral(span_time, power) / (span_time[-1] - span_time[0])
    if mean <= 0:
        raise MeasureError(f"the supply absorbs {-mean:.4g} W on average, so its current has the wrong sign")
    return mean


class Clock(NamedTuple):
    frequency: float  # Hz, mean from first to last edge
    edges: int
    longest: float  # s, longest interval from start through the edges to stop


def steady_clock(edges, start, stop, frequency, tolerance):
    """Edges between start and stop, checked to run at frequency within tolerance (a fraction)
    with no interval, the ends of the span included, longer than one and a half periods."""
    edges = _increasing("edges", edges, minimum=1)
    frequency = _number("frequency", frequency, positive=True)
    tolerance = _number("tolerance", tolerance, positive=True)
    selected = _within(edges, start, stop)
    if selected.size < 2:
        raise MeasureError(f"{selected.size} clock edges between {start:.6g} and {stop:.6g} s, so the clock is stopped")

    gaps = np.diff(np.concatenate(([start], selected, [stop])))
    longest = worst_of(gaps)
    if longest.value > 1.5 / frequency:
        raise MeasureError(f"the clock stops for {longest.value:.4g} s, over 1.5 periods at {frequency:.6g} Hz")

    mean = (selected.size - 1) / (selected[-1] - selected[0])
    if abs(mean / frequency - 1) > tolerance:
        raise MeasureError(f"the clock runs at {mean:.6g} Hz, more than {100 * tolerance:.3g}% from {frequency:.6g} Hz")
    return Clock(float(mean), int(selected.size), float(longest.value))


def tristate_leakage(sweeps, supply, vctrl_points, off_fraction=0.05, match=1e-6):
    """Largest current into vctrl with the pump tri-stated, keyed by (state, vctrl).

    sweeps maps each input state to (vctrl, current, enable) arrays of one DC sweep. Every voltage
    of vctrl_points must have exactly one point with enable under off_fraction of supply, because a
    point that was never measured tri-stated is not a zero.
    """
    supply = _number("supply", supply, positive=True)
    points = _vector("vctrl_points", vctrl_points)
    if points.size == 0:
        raise MeasureError("vctrl_points is empty")
    if not isinstance(sweeps, Mapping) or not sweeps:
        raise MeasureError("tristate_leakage needs a mapping of at least one sweep")

    leaks = {}
    for state, sweep in sweeps.items():
        if not isinstance(sweep, (list, tuple)) or len(sweep) != 3:
            raise MeasureError(f"sweep {state!r} needs vctrl, current and enable")
        vctrl, current, enable = (_vector(f"{state} {name}", values) for name, values in zip(("vctrl", "current", "enable"), sweep))
        if not vctrl.size == current.size == enable.size:
            raise MeasureError(f"sweep {state!r} has vectors of different lengths")
        off = enable < off_fraction * supply
        for point in points:
            found = np.flatnonzero(off & (np.abs(vctrl - point) <= match))
            if found.size != 1:
                raise MeasureError(f"sweep {state!r} has {found.size} tri-state points at vctrl {point:.4g} V, exactly one needed")
            leaks[(state, float(point))] = float(current[found[0]])
    worst = worst_of(leaks)
    return Worst(worst.key, worst.magnitude)


# LOOP
#
# The output's phase is read from its rising edges against an ideal clock, the
# least-squares line through the edge times, so neither a phase offset nor a
# small frequency error reads as modulation. The phase deviation of each edge,
# windowed by Hann, is taken at every frequency of a grid a sixteenth of a bin
# apart, which keeps the scalloping loss of an off-bin tone under 0.01 dB. A
# peak phase deviation beta gives narrowband-FM sidebands 20*log10(beta/2)
# below the carrier, as for the reference spur above. The Hann main lobe is two
# bins wide, so a window of span T resolves sidebands from 2/T up. A lower
# limit under that raises, and no limit (None) searches from 2/T.

class Sideband(NamedTuple):
    level_dbc: float
    frequency: float  # Hz
    deviation: float  # peak phase deviation, rad
    low: float  # lowest frequency searched, Hz


SIDEBAND_GRID = 16


def phase_error_pp(reference_edges, feedback_edges, cycles):
    """Peak-to-peak phase error (s) over the last cycles reference edges."""
    reference = _increasing("reference_edges", reference_edges)
    feedback = _increasing("feedback_edges", feedback_edges, minimum=1)
    cycles = _count("cycles", cycles, 2)
    if reference.size < cycles:
        raise MeasureError(f"need {cycles} reference edges, got {reference.size}")
    _, errors = _phase_errors(reference, feedback, reference.size - cycles)
    return float(np.max(errors) - np.min(errors))


def phase_sideband(edges, start, stop, low, high, multiple=1):
    """Largest sideband of a clock's phase modulation between low and high (Hz), from its rising edges in start to stop.

    With multiple, the edges are those of a clock divided down from the one
    whose sideband is wanted, and its phase deviation is that many times theirs.
    """
    edges = _increasing("edges", edges)
    multiple = _count("multiple", multiple, 1)
    selected = _within(edges, start, stop)
    if selected.size < 16:
        raise MeasureError(f"need at least 16 edges between {start} and {stop}, found {selected.size}")

    # one clock, no missing or extra edge
    intervals = np.diff(selected)
    mean_period = float(np.mean(intervals))
    spread = float(np.max(np.abs(intervals - mean_period))) / mean_period
    if spread > 0.25:
        raise MeasureError(f"edge spacing strays {100 * spread:.0f}% from the mean period, so the edges are not one clock")
    span = selected[-1] - selected[0]
    low = 2 / span if low is None else _number("low", low, positive=True)
    high = _number("high", high, positive=True)
    if high <= low:
        raise MeasureError(f"high ({high:.6g} Hz) must be above low ({low:.6g} Hz)")
    if low < 2 / span:
        raise MeasureError(f"a window of {span * 1e9:.4g} ns resolves sidebands from {2e-6 / span:.4g} MHz, "
                           f"not from {low * 1e-6:.4g} MHz")
    if high > 0.5 / mean_period:
        raise MeasureError(f"high ({high:.6g} Hz) lies above the edges' Nyquist rate")

    # phase against the ideal clock
    index = np.arange(selected.size)
    slope, intercept = np.polyfit(index, selected - selected[0], 1)
    deviation = 2 * math.pi * multiple * (selected - selected[0] - intercept - slope * index) / slope

    # windowed spectrum on a fine grid
    window = 0.5 - 0.5 * np.cos(2 * math.pi * index / (selected.size - 1))
    grid = np.arange(low, high + 1 / (SIDEBAND_GRID * span), 1 / (SIDEBAND_GRID * span))
    grid = grid[grid <= high]
    moments = selected - selected[0]
    amplitude = np.empty(grid.size)
    for block in range(0, grid.size, 256):
        frequencies = grid[block:block + 256]
        turns = np.exp(-2j * math.pi * np.outer(frequencies, moments))
        amplitude[block:block + 256] = 2 * np.abs(turns @ (window * deviation)) / np.sum(window)
    peak = int(np.argmax(amplitude))
    return Sideband(_spur_dbc(float(amplitude[peak])), float(grid[peak]), float(amplitude[peak]), low)


def response_error_pct(measured, model, step):
    """Largest difference of two phase-step responses, cycle by cycle, in percent of the step."""
    measured = _vector("measured", measured)
    model = _vector("model", model)
    step = _number("step", step)
    if step == 0:
        raise MeasureError("step must not be zero")
    if measured.size < 2 or measured.size != model.size:
        raise MeasureError(f"responses need the same length of at least 2, got {measured.size} and {model.size}")
    return float(100 * np.max(np.abs(model - measured)) / abs(step))


# MODEL
#
# Figures of the real-number model runs: output frequency drift taken from every
# output period, the time from which a phase error stays settled, and the
# crossover and phase margin of the linearised loop.

def output_drift(edges, locked_frequency, start, stop):
    """Largest deviation (%) from locked_frequency of any period whose both edges lie in [start, stop].

    Keyed by the time of the period's first edge. Every period counts on its own,
    so a short dip is never averaged away.
    """
    edges = _increasing("edges", edges)
    locked_frequency = _number("locked_frequency", locked_frequency, positive=True)
    selected = _within(edges, start, stop)
    if selected.size < 2:
        raise MeasureError(f"need at least 2 edges between {start} and {stop}, found {selected.size}")
    deviation = 100.0 * (1.0 / np.diff(selected) / locked_frequency - 1.0)
    worst = worst_of(deviation)
    return Worst(float(selected[worst.key]), worst.value)


def settled_time(times, errors, tolerance, cycles):
    """Time of the first entry from which cycles consecutive errors lie within tolerance in magnitude."""
    times = _increasing("times", times, minimum=1)
    errors = _vector("errors", errors)
    if errors.size != times.size:
        raise MeasureError(f"{times.size} times but {errors.size} errors")
    tolerance = _number("tolerance", tolerance, positive=True)
    cycles = _count("cycles", cycles, 1)
    inside = np.abs(errors) <= tolerance
    run = 0
    for index, ok in enumerate(inside):
        run = run + 1 if ok else 0
        if run == cycles:
            return float(times[index - cycles + 1])
    raise MeasureError(f"the error never stays within {tolerance:g} for {cycles} cycles")


def open_loop_gain(frequency, icp, kvco, r, c1, c2, divide, delay):
    """Open-loop gain of the charge-pump loop at frequency (Hz): icp (A), kvco (Hz/V), the filter
    R from vctrl to vc1 with C1 on vc1 and C2 on vctrl, the divide ratio and a sampling delay (s)."""
    frequency = np.asarray(frequency, dtype=float)
    for name, value in (("icp", icp), ("kvco", kvco), ("r", r), ("c1", c1), ("c2", c2), ("divide", divide)):
        _number(name, value, positive=True)
    if _number("delay", delay) < 0:
        raise MeasureError("delay must not be negative")
    s = 2j * math.pi * frequency
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp / (2 * math.pi) * impedance * (2 * math.pi * kvco / s) / divide * np.exp(-s * delay)


def crossover_margin(icp, kvco, r, c1, c2, divide, delay, low=1e3, high=1e10):
    """Unity-gain frequency (Hz) and phase margin (degrees) of open_loop_gain, found by bisection on a log scale."""
    def magnitude(frequency):
        return abs(complex(open_loop_gain(frequency, icp, kvco, r, c1, c2, divide, delay)))

    low = _number("low", low, positive=True)
    high = _number("high", high, positive=True)
    if not magnitude(low) > 1 > magnitude(high):
        raise MeasureError("loop gain does not fall through unity between the search limits")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    phase = math.degrees(np.angle(open_loop_gain(crossover, icp, kvco, r, c1, c2, divide, delay)))
    # the open-loop phase starts at -180 degrees, so the margin is the phase above it
    margin = (phase % 360.0) - 180.0
    return crossover, margin


# RING
#
# A tuning point is (code, vctrl, frequency). Bands are ordered by their centre frequency
# before neighbours are compared, so the overlap holds whichever way the code moves the
# frequency. The overlap of two bands is the part of the window range they share, over the
# bottom of the faster band, and it is negative where they leave a gap.

class Band(NamedTuple):
    code: int
    low: float  # lowest frequency over the window
    high: float  # highest frequency over the window


def ring_bands(points, window):
    """Frequency span of every band over the control window (low, high), keyed by code.

    Every band must have a point at each end of the window and no point outside it.
    """
    low, high = (_number("window end", value) for value in window)
    if high <= low:
        raise MeasureError(f"window must rise, got {low} to {high} V")
    if not points:
        raise MeasureError("no tuning points")

    grouped = {}
    for point in points:
        if len(point) != 3:
            raise MeasureError(f"tuning point {point!r} is not (code, vctrl, frequency)")
        code, vctrl, frequency = point
        code = _count("code", code, 0)
        vctrl = _number(f"vctrl of code {code}", vctrl)
        frequency = _number(f"frequency of code {code} at {vctrl} V", frequency, positive=True)
        if not low - 1e-9 <= vctrl <= high + 1e-9:
            raise MeasureError(f"code {code} has a point at {vctrl} V, outside {low} to {high} V")
        grouped.setdefault(code, []).append((vctrl, frequency))

    bands = {}
    for code, pairs in grouped.items():
        voltages = [vctrl for vctrl, _ in pairs]
        if min(voltages) > low + 1e-9 or max(voltages) < high - 1e-9:
            raise MeasureError(f"code {code} is not measured at both ends of the window")
        frequencies = [frequency for _, frequency in pairs]
        bands[code] = Band(code, min(frequencies), max(frequencies))
    return bands


def ring_range(bands, codes):
    """Lowest and highest frequency over every band. Each of codes must be present."""
    missing = sorted(set(codes) - set(bands))
    if missing:
        raise MeasureError(f"no measured point for codes {missing}")
    return min(band.low for band in bands.values()), max(band.high for band in bands.values())


def band_overlap(slower, faster):
    """Shared part of two bands over the bottom of the faster one, in percent."""
    bottom = max(slower.low, faster.low)
    top = min(slower.high, faster.high)
    return 100 * (top - bottom) / bottom


def smallest_overlap(bands):
    """Smallest overlap of bands adjacent in frequency, as a Worst keyed by the two codes."""
    if len(bands) < 2:
        raise MeasureError("at least two bands are needed for an overlap")
    ordered = sorted(bands.values(), key=lambda band: math.sqrt(band.low * band.high))
    overlaps = {(slower.code, faster.code): band_overlap(slower, faster)
                for slower, faster in zip(ordered, ordered[1:])}
    key = min(overlaps, key=overlaps.get)
    return Worst(key, overlaps[key])


def frequency_drift(edges, early, late):
    """Change (%) of the mean frequency over the late window against the early one.

    Each window is (start, stop) in s. Its edges must reach within two mean periods of both
    ends, so a clock that starts late or stops inside a window fails instead of reading a
    shorter span.
    """
    edges = _increasing("edges", edges)
    windows = []
    for name, window in (("early", early), ("late", late)):
        try:
            start, stop = window
        except (TypeError, ValueError):
            raise MeasureError(f"{name} window must be (start, stop), got {window!r}") from None
        start, stop = _number(f"{name} start", start), _number(f"{name} stop", stop)
        if stop <= start:
            raise MeasureError(f"{name} window stops ({stop:.6g} s) before it starts ({start:.6g} s)")
        windows.append((start, stop))
    if windows[1][0] < windows[0][1]:
        raise MeasureError("the late window must start after the early one ends")

    means = []
    for name, (start, stop) in zip(("early", "late"), windows):
        selected = edges[(edges >= start) & (edges <= stop)]
        if selected.size < 3:
            raise MeasureError(f"{selected.size} edges in the {name} window, at least 3 needed")
        period = (selected[-1] - selected[0]) / (selected.size - 1)
        if selected[0] - start > 2 * period or stop - selected[-1] > 2 * period:
            raise MeasureError(f"the clock does not fill the {name} window {start:.6g} to {stop:.6g} s")
        means.append(mean_frequency(selected))
    return 100.0 * (means[1] / means[0] - 1.0)


def start_time(edges, stop, tolerance=0.1, periods=4):
    """First rising edge from which the clock runs steadily to the end of the run, or None.

    Steady means every later period lies within tolerance of the median of the last periods
    and the last edge is within two periods of stop. A run with fewer than periods + 1
    edges never started.
    """
    edges = _vector("edges", edges)
    stop = _number("stop", stop)
    if edges.size and np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not strictly increasing")
    if edges.size < periods + 1:
        return None
    intervals = np.diff(edges)
    final = float(np.median(intervals[-periods:]))
    if stop - edges[-1] > 2 * final:
        return None
    off = np.flatnonzero(np.abs(intervals / final - 1) > tolerance)
    first = 0 if off.size == 0 else int(off[-1]) + 1
    if edges.size - first < periods + 1:
        return None
    return float(edges[first])


def smallest_rise(pairs):
    """Smallest rise from the first value of a pair to the second, as a Worst keyed like pairs.

    The ring bench gives each run nbf from its shunted solve and from the start of the run.
    """
    if not isinstance(pairs, Mapping):
        raise MeasureError(f"smallest_rise needs a mapping, got {type(pairs).__name__}")
    if not pairs:
        raise MeasureError("smallest_rise got no pairs")

    rises = {}
    for key, pair in pairs.items():
        try:
            before, after = pair
        except (TypeError, ValueError):
            raise MeasureError(f"entry {key!r} is not a pair: {pair!r}") from None
        rises[key] = _number(f"second value of {key!r}", after) - _number(f"first value of {key!r}", before)
    key = min(rises, key=rises.get)
    return Worst(key, rises[key])
