# =============================================================================
# measure.py -- edge, period, spacing and phase measures
# =============================================================================

import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------
def _vector(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _increasing(values, name):
    array = _vector(values, name)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _waveform(t, v):
    t = _increasing(t, "t")
    v = _vector(v, "v")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points and v has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    return t, v


def _number(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}")
    return int(value)


# -----------------------------------------------------------------------------
# Edges, period and duty
# -----------------------------------------------------------------------------
def crossings(t, v, level, edge):
    """Interpolated times where v crosses level on the given edge."""
    t, v = _waveform(t, v)
    level = _number(level, "level")
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        raise ValueError(f"no {edge} crossing of {level}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def rise_time(t, v, low, high, after=0.0):
    """Median time from low to high over the rising edges that start after a time.

    Falling edges are never counted, and a rise that does not reach high
    before v next rises through low is left out.
    """
    t, v = _waveform(t, v)
    low, high, after = _number(low, "low"), _number(high, "high"), _number(after, "after")
    if not low < high:
        raise ValueError(f"low {low} must lie below high {high}")
    starts = crossings(t, v, low, "rise")
    ends = crossings(t, v, high, "rise")
    starts = starts[starts > after]
    times = []
    for index, start in enumerate(starts):
        following = starts[index + 1] if index + 1 < starts.size else np.inf
        reached = ends[(ends > start) & (ends < following)]
        if reached.size:
            times.append(reached[0] - start)
    if not times:
        raise ValueError(f"no rise from {low} to {high} after {after}")
    return float(np.median(times))


def _rises_after(t, v, level, skip, least):
    skip = _count(skip, "skip", 0)
    rises = crossings(t, v, level, "rise")[skip:]
    if rises.size < least:
        raise ValueError(f"{rises.size} rising edges after skipping {skip}, "
                         f"{least} needed")
    return rises


def period(t, v, level, skip=0):
    """Mean period of the rising crossings after the first skip."""
    rises = _rises_after(t, v, level, skip, 2)
    return (rises[-1] - rises[0]) / (rises.size - 1)


def stage_frequency(t, plus, minus, after, cycles):
    """Frequency of a differential stage over cycles periods.

    The periods run from the first rising crossing of plus over minus after
    the given time, so a converter that follows the stage plays no part.
    """
    t, plus = _waveform(t, plus)
    minus = _vector(minus, "minus")
    if minus.size != t.size:
        raise ValueError(f"t has {t.size} points and minus has {minus.size}")
    after = _number(after, "after")
    cycles = _count(cycles, "cycles", 1)
    rises = crossings(t, plus - minus, 0.0, "rise")
    rises = rises[rises > after]
    if rises.size < cycles + 1:
        raise ValueError(f"{rises.size} rising stage crossings after {after:.4g} s, "
                         f"{cycles + 1} needed")
    return cycles / (rises[cycles] - rises[0])


def duty_pct(t, v, level, skip=0):
    """High time over period in percent, over the whole cycles after skip."""
    rises = _rises_after(t, v, level, skip, 2)
    falls = crossings(t, v, level, "fall")

    # Between two rises there is exactly one fall, the first after the rise.
    first_fall = falls[np.searchsorted(falls, rises[:-1])]
    high = np.sum(first_fall - rises[:-1])
    return 100.0 * high / (rises[-1] - rises[0])


# -----------------------------------------------------------------------------
# Merged-edge spacing
# -----------------------------------------------------------------------------
def spacing_error(fb_edges, vco_period, n):
    """Largest |interval - n*vco_period/3| of consecutive merged edges.

    Returns the error in seconds and the intervals themselves. At least one
    whole merge cycle (three intervals) is needed.
    """
    edges = _increasing(fb_edges, "fb_edges")
    vco_period = _number(vco_period, "vco_period")
    if vco_period <= 0:
        raise ValueError("vco_period must be positive")
    n = _count(n, "n", 1)
    if edges.size < 4:
        raise ValueError(f"{edges.size} merged edges, 4 needed for three "
                         "intervals")

    intervals = np.diff(edges)
    error = np.max(np.abs(intervals - n * vco_period / 3.0))
    return float(error), intervals


def first_edge_spacing(first_edges, vco_period, n):
    """Spacing error of one merge cycle from each counter's first edge.

    first_edges holds the first merged edge of counters 0, 1 and 2. Counter
    0's next edge falls exactly n VCO cycles after its first, which closes
    the third interval. Returns the error in seconds, the three intervals
    and the slot of each counter after counter 0 in VCO cycles.
    """
    edges = _increasing(first_edges, "first_edges")
    if edges.size != 3:
        raise ValueError(f"{edges.size} first edges, one for each of the "
                         "three counters needed")
    vco_period = _number(vco_period, "vco_period")
    if vco_period <= 0:
        raise ValueError("vco_period must be positive")
    n = _count(n, "n", 3)

    cycle = n * vco_period
    if edges[2] - edges[0] >= cycle:
        raise ValueError("counter 2's first edge lies a whole merge cycle "
                         "after counter 0's")
    intervals = np.append(np.diff(edges), cycle - (edges[2] - edges[0]))
    error = np.max(np.abs(intervals - cycle / 3.0))
    return float(error), intervals, (edges - edges[0]) / vco_period


# -----------------------------------------------------------------------------
# Phase error in lock
# -----------------------------------------------------------------------------
def phase_errors(ref_edges, fb_edges):
    """Nearest fb edge minus each ref edge, positive when fb lags."""
    ref = _increasing(ref_edges, "ref_edges")
    fb = _increasing(fb_edges, "fb_edges")

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    return np.where(np.abs(early) < np.abs(late), early, late)


def _last_cycles(errors, cycles):
    errors = _vector(errors, "errors")
    cycles = _count(cycles, "cycles", 3)
    if errors.size < cycles:
        raise ValueError(f"{errors.size} phase errors, {cycles} needed")
    return errors[-cycles:], cycles


def lock_spread(errors, cycles=30):
    """Max minus min of the three-edge mean error over the last cycles.

    Only the running means whose three errors all lie in the last cycles
    are taken, so a settling tail before the window cannot leak in.
    """
    window, _ = _last_cycles(errors, cycles)
    means = np.convolve(window, np.ones(3) / 3.0, mode="valid")
    return float(np.max(means) - np.min(means))


def static_error(errors, cycles=30):
    """Mean phase error over the last cycles, a whole number of merges."""
    window, cycles = _last_cycles(errors, cycles)
    if cycles % 3:
        raise ValueError("cycles must be a multiple of three")
    return float(np.mean(window))


def static_drift(errors, cycles=15):
    """Mean error over the last cycles less the mean over the cycles before them.

    Both windows hold a whole number of merges, so the merge pattern cancels
    and what is left is the loop still moving toward its static error.
    """
    errors = _vector(errors, "errors")
    cycles = _count(cycles, "cycles", 3)
    if errors.size < 2 * cycles:
        raise ValueError(f"{errors.size} phase errors, {2 * cycles} needed")
    return static_error(errors, cycles) - static_error(errors[:-cycles], cycles)


def settle_time(times, errors, band, cycles=30):
    """Time of the first edge after which every error stays within band of the final mean.

    The final mean is taken over the last cycles, which must all lie inside
    the band, so a run that ends before it settles is refused.
    """
    times = _increasing(times, "times")
    errors = _vector(errors, "errors")
    if times.size != errors.size:
        raise ValueError(f"{times.size} times and {errors.size} errors")
    band = _number(band, "band")
    if band <= 0:
        raise ValueError("band must be positive")
    final = static_error(errors, cycles)

    outside = np.flatnonzero(np.abs(errors - final) > band)
    if outside.size == 0:
        return float(times[0])
    last = int(outside[-1])
    if last >= errors.size - cycles:
        raise ValueError("the phase error leaves the band within the last cycles")
    return float(times[last + 1])


# -----------------------------------------------------------------------------
# Ring drift and control lag
# -----------------------------------------------------------------------------
def frequency_drift(edges, reference, span=8):
    """Frequency over span-cycle windows relative to its mean inside reference.

    Returns the window middles and the relative offsets.  reference is a
    (start, stop) time pair that must hold whole windows.
    """
    edges = _increasing(edges, "edges")
    span = _count(span, "span", 1)
    if edges.size < span + 1:
        raise ValueError(f"{edges.size} edges, {span + 1} needed")
    start, stop = (_number(value, "reference time") for value in reference)
    middles = (edges[span:] + edges[:-span]) / 2
    frequencies = span / (edges[span:] - edges[:-span])
    inside = (edges[:-span] >= start) & (edges[span:] <= stop)
    if not np.any(inside):
        raise ValueError("no whole window inside the reference times")
    return middles, frequencies / np.mean(frequencies[inside]) - 1


def control_lag(held, stepped, at, volts, tail, sign=1):
    """Gain (Hz/V) and lag (s) of a ring's frequency after a step of its control.

    held and stepped are the rising edges of two runs that differ only by a
    control step of volts at time at.  The cycles that the stepped ring gains
    on the held one grow as gain volts (t - lag) once the lag has passed, so
    a line is fitted to them from tail after the step on.  sign is the
    ring's direction, +1 where it runs faster as its control rises.
    """
    held = _increasing(held, "held edges")
    stepped = _increasing(stepped, "stepped edges")
    at, tail = _number(at, "step time"), _number(tail, "tail")
    volts = _number(volts, "step")
    if volts == 0:
        raise ValueError("the step is zero")
    if not held[0] < at < held[-1] or not stepped[0] < at:
        raise ValueError("the edges do not cover the step")
    stepped = stepped[stepped <= held[-1]]
    late = stepped > at + tail
    if np.count_nonzero(late) < 3:
        raise ValueError("fewer than three stepped edges after the tail")
    cycles = np.arange(stepped.size) - np.interp(stepped, held, np.arange(held.size))
    cycles -= np.interp(at, stepped, cycles)
    slope, intercept = np.polyfit(stepped[late] - at, cycles[late], 1)
    gain = slope / volts
    if sign not in (1, -1) or isinstance(sign, bool):
        raise ValueError(f"the ring's direction {sign!r} is not +1 or -1")
    if not gain * sign > 0:
        raise ValueError(f"the ring gains {slope:.4g} Hz for a {volts:+.4g} V step, "
                         f"against its direction {sign:+d}")
    lag = -intercept / slope
    return float(gain), float(lag)


# -----------------------------------------------------------------------------
# Worst of several figures
# -----------------------------------------------------------------------------
def worst(values):
    """Key and value of the largest absolute value of a mapping."""
    if values is None:
        raise ValueError("values are missing")
    items = list(dict(values).items())
    if not items:
        raise ValueError("values are empty")

    best_key, best_value = None, None
    for key, value in items:
        value = _number(value, f"value of {key!r}")
        if best_value is None or abs(value) > abs(best_value):
            best_key, best_value = key, value
    return best_key, best_value


# -----------------------------------------------------------------------------
# ngspice wrdata
# -----------------------------------------------------------------------------
def read_wrdata(path, names):
    """Time and named vectors of a wrdata file, one time column per vector."""
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(names)) != len(names):
        raise ValueError("vector names repeat")

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")

    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number} has {len(fields)} columns, "
                             f"{columns} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number} is not numeric") from None
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds NaN or infinite values")

    # ngspice can place two time points closer than the nine digits that
    # wrdata prints, which reads as a repeated time, so the later is kept.
    repeated = np.flatnonzero(np.diff(data[:, 0]) == 0)
    data = np.delete(data, repeated, axis=0)
    t = _increasing(data[:, 0], f"time of {path}")
    for column in range(2, columns, 2):
        if not np.array_equal(data[:, column], t):
            raise ValueError(f"{path}: time column {column + 1} differs "
                             "from the first")
    return t, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
