# =============================================================================
# test_measure.py -- known-answer and bad-input tests of measure
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from model import measure, plan

CASES = Path(__file__).parent / "cases"
EDGE  = 50e-12
VDD   = 1.8


def square(period, duty, cycles, delay=1e-9, step=5e-12):
    """Square wave of linear edges, mid-level rises at delay + c*period."""
    corners_t, corners_v = [0.0], [0.0]
    for cycle in range(cycles):
        rise = delay + cycle * period
        fall = rise + duty * period
        corners_t += [rise - EDGE / 2, rise + EDGE / 2,
                      fall - EDGE / 2, fall + EDGE / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    t = np.arange(0.0, delay + cycles * period, step)
    return t, np.interp(t, corners_t, corners_v)


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------
def test_crossings_rise_and_fall_times():
    t, v = square(1.25e-9, 0.3, 6)
    rises = measure.crossings(t, v, VDD / 2, "rise")
    falls = measure.crossings(t, v, VDD / 2, "fall")
    expected = 1e-9 + 1.25e-9 * np.arange(6)
    assert rises == pytest.approx(expected, abs=1e-15)
    assert falls == pytest.approx(expected + 0.3 * 1.25e-9, abs=1e-15)


def test_crossings_interpolates_between_samples():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 0.4, 2.0])
    assert measure.crossings(t, v, 0.9, "rise") == pytest.approx([1.3125e-9])


@pytest.mark.parametrize("edge", ["up", "Rise", None])
def test_crossings_refuses_unknown_edge(edge):
    t, v = square(1e-9, 0.5, 3)
    with pytest.raises(ValueError):
        measure.crossings(t, v, VDD / 2, edge)


def test_crossings_needs_an_edge():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.crossings(t, np.zeros(11), VDD / 2, "rise")


@pytest.mark.parametrize("t, v", [
    (None, [0.0, 1.0]),
    ([0.0, 1.0], None),
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.8, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.8, 0.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.8, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.8]),
])
def test_crossings_refuses_bad_waveform(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, VDD / 2, "rise")


# -----------------------------------------------------------------------------
# Period and duty
# -----------------------------------------------------------------------------
def test_period_of_known_clock():
    t, v = square(1.25e-9, 0.5, 8)
    assert measure.period(t, v, VDD / 2, skip=2) == pytest.approx(
        1.25e-9, rel=1e-6)


def test_period_skips_the_first_edges():
    t, v = square(1.0e-9, 0.5, 3)
    slow_t, slow_v = square(2.0e-9, 0.5, 4, delay=4.0e-9)
    keep = slow_t > 3.9e-9
    t = np.concatenate([t[t < 3.9e-9], slow_t[keep]])
    v = np.concatenate([v[:np.count_nonzero(t < 3.9e-9)], slow_v[keep]])
    assert measure.period(t, v, VDD / 2, skip=3) == pytest.approx(
        2.0e-9, rel=1e-6)


def test_period_needs_two_edges_after_skip():
    t, v = square(1e-9, 0.5, 4)
    with pytest.raises(ValueError):
        measure.period(t, v, VDD / 2, skip=3)


def stage(t, periods, swing=0.19, middle=1.1):
    """Differential stage pair whose period steps at the given (time, period) points."""
    phase = np.zeros_like(t)
    for (start, period), (stop, _) in zip(periods, periods[1:] + [(t[-1] + 1, 0)]):
        inside = (t > start) & (t <= stop)
        phase[inside] = phase[t <= start][-1] + (t[inside] - start) / period
    wave = swing * np.sin(2 * np.pi * phase)
    return middle + wave, middle - wave


def test_stage_frequency_reads_the_settled_part():
    t = np.arange(0.0, 40e-9, 2e-12)
    plus, minus = stage(t, [(0.0, 1.0e-9), (10e-9, 0.8e-9)])
    frequency = measure.stage_frequency(t, plus, minus, 12e-9, 3)
    assert frequency == pytest.approx(1.25e9, rel=1e-4)
    assert measure.stage_frequency(t, plus, minus, 0.0, 3) == pytest.approx(1e9, rel=1e-4)


def test_stage_frequency_counts_the_periods_asked():
    t = np.arange(0.0, 40e-9, 2e-12)
    plus, minus = stage(t, [(0.0, 1.0e-9), (5.5e-9, 0.5e-9)])
    # Rises at 4, 5, 5.75, 6.25 and 6.75 ns
    assert measure.stage_frequency(t, plus, minus, 3.5e-9, 4) == pytest.approx(
        4 / 2.75e-9, rel=1e-3)


def test_stage_frequency_is_that_of_the_difference():
    t = np.arange(0.0, 20e-9, 2e-12)
    plus, _ = stage(t, [(0.0, 1.0e-9)])
    # A common-mode wave at another rate on both sides changes nothing
    common = 0.3 * np.sin(2 * np.pi * t / 0.37e-9)
    minus = 2.2 - plus
    assert measure.stage_frequency(t, plus + common, minus + common, 1e-9, 5) == \
        pytest.approx(1e9, rel=1e-4)


@pytest.mark.parametrize("change", ["short", "nan", "few", "cycles"])
def test_stage_frequency_refuses_bad_input(change):
    t = np.arange(0.0, 20e-9, 2e-12)
    plus, minus = stage(t, [(0.0, 1.0e-9)])
    after, cycles = 1e-9, 3
    if change == "short":
        minus = minus[:-1]
    elif change == "nan":
        plus[100] = np.nan
    elif change == "few":
        after = 17.5e-9
    else:
        cycles = 0
    with pytest.raises(ValueError):
        measure.stage_frequency(t, plus, minus, after, cycles)


def test_duty_of_thirty_percent_clock():
    t, v = square(1.5e-9, 0.3, 10)
    assert measure.duty_pct(t, v, VDD / 2, skip=1) == pytest.approx(
        30.0, abs=1e-6)


def test_duty_needs_a_whole_cycle():
    t, v = square(1.5e-9, 0.3, 3)
    with pytest.raises(ValueError):
        measure.duty_pct(t, v, VDD / 2, skip=2)


# -----------------------------------------------------------------------------
# Merged-edge spacing
# -----------------------------------------------------------------------------
def merged_edges(n, vco_period, count):
    return 3e-9 + np.arange(count) * n * vco_period / 3


@pytest.mark.parametrize("shift", [7e-12, -9e-12])
def test_spacing_error_of_one_late_interval(shift):
    n, vco_period = 23, 3 / 2.3e9
    edges = merged_edges(n, vco_period, 8)
    edges[5:] += shift
    error, intervals = measure.spacing_error(edges, vco_period, n)
    assert error == pytest.approx(abs(shift), abs=1e-15)
    assert intervals.size == 7
    deviation = intervals - n * vco_period / 3
    assert deviation[4] == pytest.approx(shift, abs=1e-15)
    assert np.delete(deviation, 4) == pytest.approx(np.zeros(6), abs=1e-15)


def test_spacing_error_of_a_whole_cycle_slip():
    n, vco_period = 16, 3 / 1.6e9
    edges = merged_edges(n, vco_period, 7)
    edges[2:] += vco_period
    error, _ = measure.spacing_error(edges, vco_period, n)
    assert error == pytest.approx(vco_period, rel=1e-9)


@pytest.mark.parametrize("edges, vco_period, n", [
    (None, 1.25e-9, 24),
    ([], 1.25e-9, 24),
    ([0.0, 10e-9, 20e-9], 1.25e-9, 24),
    ([0.0, 10e-9, 5e-9, 30e-9], 1.25e-9, 24),
    ([0.0, 10e-9, np.nan, 30e-9], 1.25e-9, 24),
    ([0.0, 10e-9, 20e-9, 30e-9], 0.0, 24),
    ([0.0, 10e-9, 20e-9, 30e-9], -1.25e-9, 24),
    ([0.0, 10e-9, 20e-9, 30e-9], None, 24),
    ([0.0, 10e-9, 20e-9, 30e-9], 1.25e-9, 23.5),
])
def test_spacing_error_refuses_bad_input(edges, vco_period, n):
    with pytest.raises(ValueError):
        measure.spacing_error(edges, vco_period, n)


def first_edges(n, vco_period, late=(0.0, 0.0, 0.0)):
    chan = plan.channel(n)
    return np.array([40e-9 + chan.slot(j) * vco_period + late[j]
                     for j in range(3)])


def test_first_edge_spacing_of_ideal_counters():
    n, vco_period = 17, 3 / 1.7e9
    error, intervals, slots = measure.first_edge_spacing(
        first_edges(n, vco_period), vco_period, n)
    assert error == pytest.approx(0.0, abs=1e-15)
    assert intervals == pytest.approx(np.full(3, n * vco_period / 3),
                                      abs=1e-15)
    assert slots == pytest.approx([0.0, 17 / 3, 34 / 3], abs=1e-6)


@pytest.mark.parametrize("late, deviation", [
    ((0.0, 7e-12, 0.0), [7e-12, -7e-12, 0.0]),
    ((0.0, 0.0, -9e-12), [0.0, -9e-12, 9e-12]),
    ((5e-12, 0.0, 0.0), [-5e-12, 0.0, 5e-12]),
])
def test_first_edge_spacing_follows_the_late_counter(late, deviation):
    n, vco_period = 16, 3 / 1.6e9
    error, intervals, slots = measure.first_edge_spacing(
        first_edges(n, vco_period, late), vco_period, n)
    assert error == pytest.approx(max(abs(value) for value in deviation),
                                  abs=1e-15)
    assert intervals - n * vco_period / 3 == pytest.approx(deviation,
                                                           abs=1e-15)
    assert slots[1] == pytest.approx(16 / 3 + (late[1] - late[0]) / vco_period,
                                     abs=1e-9)


@pytest.mark.parametrize("late, error", [
    ((0.0, 4e-12, 10e-12), 10e-12),
    ((0.0, 10e-12, 4e-12), 10e-12),
    ((0.0, 3e-12, -8e-12), 11e-12),
    ((0.0, -8e-12, 3e-12), 11e-12),
])
def test_first_edge_spacing_takes_the_worst_interval(late, error):
    n, vco_period = 24, 3 / 2.4e9
    found, _, _ = measure.first_edge_spacing(
        first_edges(n, vco_period, late), vco_period, n)
    assert found == pytest.approx(error, abs=1e-15)


def test_first_edge_spacing_uses_the_period_given():
    n, vco_period = 22, 3 / 2.2e9
    edges = first_edges(n, vco_period)
    error, _, _ = measure.first_edge_spacing(edges, vco_period * 1.001, n)
    assert error == pytest.approx(2 * n * vco_period * 0.001 / 3, rel=1e-6)


@pytest.mark.parametrize("edges, vco_period, n", [
    (None, 1.25e-9, 24),
    ([], 1.25e-9, 24),
    ([0.0, 10e-9], 1.25e-9, 24),
    ([0.0, 10e-9, 20e-9, 30e-9], 1.25e-9, 24),
    ([0.0, 20e-9, 10e-9], 1.25e-9, 24),
    ([0.0, 10e-9, np.nan], 1.25e-9, 24),
    ([0.0, 10e-9, 20e-9], 0.0, 24),
    ([0.0, 10e-9, 20e-9], -1.25e-9, 24),
    ([0.0, 10e-9, 20e-9], None, 24),
    ([0.0, 10e-9, 20e-9], 1.25e-9, 23.5),
    ([0.0, 10e-9, 20e-9], 1.25e-9, 16),
])
def test_first_edge_spacing_refuses_bad_input(edges, vco_period, n):
    with pytest.raises(ValueError):
        measure.first_edge_spacing(edges, vco_period, n)


# -----------------------------------------------------------------------------
# Phase error, lock spread and static error
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [120e-12, -80e-12])
def test_phase_errors_sign_follows_fb(offset):
    ref = 10e-9 * np.arange(1, 11)
    fb = np.sort(np.concatenate([ref + offset, [0.5e-9, 200e-9]]))
    errors = measure.phase_errors(ref, fb)
    assert errors == pytest.approx(np.full(10, offset), abs=1e-15)


def test_phase_errors_pick_the_nearest_edge():
    ref = np.array([10e-9, 20e-9])
    fb = np.array([9.7e-9, 10.2e-9, 19.9e-9, 20.6e-9])
    assert measure.phase_errors(ref, fb) == pytest.approx(
        [0.2e-9, -0.1e-9], abs=1e-15)


@pytest.mark.parametrize("ref, fb", [
    (None, [1.0]), ([1.0], None), ([], [1.0]), ([1.0], []),
    ([2.0, 1.0], [1.0, 2.0]), ([1.0, 2.0], [1.0, np.nan]),
])
def test_phase_errors_refuse_bad_edges(ref, fb):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


def trapezoids(rise, fall, period=10e-9, cycles=4, vdd=1.8):
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        start = cycle * period + 1e-9
        points += [(start, 0.0), (start + rise, vdd), (start + period / 2, vdd),
                   (start + period / 2 + fall, 0.0)]
    t, v = zip(*points)
    return np.array(t), np.array(v)


def test_rise_time_of_linear_edges():
    t, v = trapezoids(rise=100e-12, fall=400e-12)
    assert measure.rise_time(t, v, 0.18, 1.62) == pytest.approx(80e-12, rel=1e-9)
    t, v = trapezoids(rise=200e-12, fall=50e-12)
    assert measure.rise_time(t, v, 0.18, 1.62) == pytest.approx(160e-12, rel=1e-9)


def test_rise_time_after_a_time():
    t, v = trapezoids(rise=100e-12, fall=100e-12)
    v = np.where(t < 5e-9, v * 0.5, v)
    with pytest.raises(ValueError):
        measure.rise_time(t, v, 0.18, 1.62, after=30e-9 + 1.2e-9)
    assert measure.rise_time(t, np.where(t < 5e-9, 0.0, v), 0.18, 1.62,
                             after=5e-9) == pytest.approx(80e-12, rel=1e-9)


@pytest.mark.parametrize("low, high", [(1.62, 0.18), (0.9, 0.9), (None, 1.62), (0.18, np.nan)])
def test_rise_time_refuses_bad_levels(low, high):
    t, v = trapezoids(rise=100e-12, fall=100e-12)
    with pytest.raises(ValueError):
        measure.rise_time(t, v, low, high)


def test_rise_time_refuses_a_flat_or_garbled_waveform():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.rise_time(t, np.zeros(11), 0.18, 1.62)
    with pytest.raises(ValueError):
        measure.rise_time(t[::-1], np.linspace(0, 1.8, 11), 0.18, 1.62)


def merge_pattern(repeats, offset=0.0):
    return np.tile([10e-12, -5e-12, -5e-12], repeats) + offset


def test_lock_spread_averages_the_merge_phases():
    assert measure.lock_spread(merge_pattern(20)) == pytest.approx(
        0.0, abs=1e-18)


def test_lock_spread_of_a_late_step():
    errors = merge_pattern(20)
    errors[-3:] += 4e-12
    errors[:10] += 1e-9
    assert measure.lock_spread(errors, cycles=30) == pytest.approx(
        4e-12, abs=1e-18)


def test_lock_spread_needs_the_cycles():
    with pytest.raises(ValueError):
        measure.lock_spread(merge_pattern(9), cycles=30)
    with pytest.raises(ValueError):
        measure.lock_spread([1e-12, np.nan] * 20)


def test_static_error_is_the_mean_of_the_last_cycles():
    errors = merge_pattern(20, offset=-2e-12)
    errors[:30] += 1e-9
    assert measure.static_error(errors, cycles=30) == pytest.approx(
        -2e-12, abs=1e-18)


@pytest.mark.parametrize("errors, cycles", [
    (merge_pattern(20), 29), (merge_pattern(9), 30), ([], 30), (None, 30),
])
def test_static_error_refuses_bad_input(errors, cycles):
    with pytest.raises(ValueError):
        measure.static_error(errors, cycles)


def test_static_drift_of_a_settling_ramp():
    errors = merge_pattern(20) + 0.1e-12 * np.arange(60)
    assert measure.static_drift(errors, cycles=15) == pytest.approx(1.5e-12, rel=1e-9)
    assert measure.static_drift(errors[::-1].copy(), cycles=15) == pytest.approx(
        -1.5e-12, rel=1e-9)


def test_static_drift_of_a_settled_run_is_zero():
    errors = merge_pattern(20, offset=-40e-12)
    errors[:12] += 1e-9
    assert measure.static_drift(errors, cycles=15) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("errors, cycles", [
    (merge_pattern(9), 15), (merge_pattern(20), 14), (merge_pattern(20), 2),
    (None, 15), ([1e-12, np.nan] * 20, 15),
])
def test_static_drift_refuses_bad_input(errors, cycles):
    with pytest.raises(ValueError):
        measure.static_drift(errors, cycles)


# -----------------------------------------------------------------------------
# Worst of several figures
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("values, key, value", [
    ({"n16": 3e-12, "n23": -5e-12}, "n23", -5e-12),
    ({"n23": -5e-12, "n16": 3e-12}, "n23", -5e-12),
    ({"n22": 5e-12, "n24": 3e-12}, "n22", 5e-12),
    ({"n24": 3e-12, "n22": 5e-12}, "n22", 5e-12),
])
def test_worst_picks_largest_magnitude(values, key, value):
    assert measure.worst(values) == (key, value)


@pytest.mark.parametrize("values", [None, {}, {"a": 1.0, "b": np.nan}])
def test_worst_refuses_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst(values)


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------
def test_read_wrdata_columns():
    t, vectors = measure.read_wrdata(CASES / "wrdata_good.txt", ["a", "b"])
    assert t == pytest.approx([0.0, 1e-10, 2e-10, 3e-10])
    assert vectors["a"] == pytest.approx([0.0, 0.9, 1.8, 1.8])
    assert vectors["b"] == pytest.approx([1.8, 0.9, 0.0, 0.0])


def test_read_wrdata_keeps_the_later_of_a_repeated_time():
    t, vectors = measure.read_wrdata(CASES / "wrdata_repeated_time.txt",
                                     ["a", "b"])
    assert t == pytest.approx([0.0, 1e-10, 2e-10])
    assert vectors["a"] == pytest.approx([0.0, 0.9, 1.8])


@pytest.mark.parametrize("name, names", [
    ("wrdata_missing.txt", ["a", "b"]),
    ("wrdata_empty.txt", ["a", "b"]),
    ("wrdata_short_line.txt", ["a", "b"]),
    ("wrdata_garbled.txt", ["a", "b"]),
    ("wrdata_nan.txt", ["a", "b"]),
    ("wrdata_time_skew.txt", ["a", "b"]),
    ("wrdata_time_back.txt", ["a", "b"]),
    ("wrdata_one_vector.txt", ["a", "b"]),
    ("wrdata_good.txt", ["a"]),
    ("wrdata_good.txt", []),
])
def test_read_wrdata_refuses_bad_files(name, names):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name, names)


# -----------------------------------------------------------------------------
# Settling time
# -----------------------------------------------------------------------------
def decay(amplitude, final=-40e-12, cycles=600):
    k = np.arange(cycles)
    return k * 10e-9, final + amplitude * np.exp(-k / 50.0)


@pytest.mark.parametrize("amplitude", [1e-9, -1e-9])
def test_settle_time_of_a_known_decay(amplitude):
    times, errors = decay(amplitude)
    # 1 ns * exp(-k/50) stays above 20 ps up to k = 195
    assert measure.settle_time(times, errors, 20e-12) == pytest.approx(196 * 10e-9)


def test_settle_time_follows_the_band():
    times, errors = decay(1e-9)
    narrow = measure.settle_time(times, errors, 10e-12)
    assert narrow == pytest.approx(231 * 10e-9)
    assert narrow > measure.settle_time(times, errors, 20e-12)


def test_settle_time_of_a_settled_run_is_its_start():
    times, errors = decay(0.0)
    assert measure.settle_time(times, errors, 20e-12) == 0.0


def test_settle_time_refuses_an_unsettled_run():
    times, errors = decay(1e-9, cycles=100)
    with pytest.raises(ValueError):
        measure.settle_time(times, errors, 20e-12)


@pytest.mark.parametrize("change", ["short", "nan", "band", "none"])
def test_settle_time_refuses_bad_input(change):
    times, errors = decay(1e-9)
    band = 20e-12
    if change == "short":
        errors = errors[:-1]
    elif change == "nan":
        errors[5] = np.nan
    elif change == "band":
        band = -1.0
    else:
        errors = None
    with pytest.raises(ValueError):
        measure.settle_time(times, errors, band)


# -----------------------------------------------------------------------------
# Ring drift and control lag
# -----------------------------------------------------------------------------
def ring_edges(frequency, stop, start=0.0, points=400000):
    """Rising edges of a ring whose frequency follows frequency(t)."""
    t = np.linspace(start, stop, points)
    cycles = np.concatenate([[0.0], np.cumsum(np.diff(t) * frequency((t[1:] + t[:-1]) / 2))])
    return np.interp(np.arange(1, int(cycles[-1])), cycles, t)


def test_frequency_drift_of_a_ramp():
    rate = 2e4
    edges = ring_edges(lambda t: 700e6 * (1 + rate * t), 400e-9)
    middles, offsets = measure.frequency_drift(edges, (40e-9, 60e-9), span=8)
    later = middles > 200e-9
    expected = rate * (middles[later] - 50e-9) / (1 + rate * 50e-9)
    assert offsets[later] == pytest.approx(expected, abs=2e-5)
    assert offsets[np.argmin(abs(middles - 50e-9))] == pytest.approx(0, abs=2e-5)


@pytest.mark.parametrize("edges, reference", [
    ([], (0, 1)), ([1e-9, 2e-9, np.nan], (0, 1)), (np.arange(1, 20) * 1e-9, (40e-9, 41e-9)),
    (np.arange(1, 5) * 1e-9, (0, 1)), (np.arange(20, 1, -1) * 1e-9, (0, 1)),
])
def test_frequency_drift_refuses_bad_input(edges, reference):
    with pytest.raises(ValueError):
        measure.frequency_drift(edges, reference)


def stepped_ring(gain, lag, volts, at=100e-9, stop=300e-9):
    def frequency(t):
        moved = np.where(t > at, 1 - np.exp(-np.clip(t - at, 0, None) / lag), 0.0)
        return 750e6 + gain * volts * moved
    return ring_edges(lambda t: np.full_like(t, 750e6), stop), ring_edges(frequency, stop)


@pytest.mark.parametrize("volts", [-0.01, 0.02])
def test_control_lag_of_a_first_order_ring(volts):
    held, stepped = stepped_ring(460e6, 20e-9, volts)
    gain, lag = measure.control_lag(held, stepped, 100e-9, volts, 80e-9)
    assert gain == pytest.approx(460e6, rel=5e-3)
    assert lag == pytest.approx(20e-9, abs=0.5e-9)


def test_control_lag_refuses_swapped_runs_and_short_records():
    held, stepped = stepped_ring(460e6, 20e-9, -0.01)
    with pytest.raises(ValueError):
        measure.control_lag(stepped, held, 100e-9, -0.01, 80e-9)
    with pytest.raises(ValueError):
        measure.control_lag(held, stepped, 100e-9, 0.0, 80e-9)
    with pytest.raises(ValueError):
        measure.control_lag(held, stepped[stepped < 150e-9], 100e-9, -0.01, 80e-9)
    with pytest.raises(ValueError):
        measure.control_lag(held, stepped, 400e-9, -0.01, 80e-9)
