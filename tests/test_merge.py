# =============================================================================
# test_merge.py -- ring gain and operating point of the merge bench
# =============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import merge  # noqa: E402
from benchlib import BenchError  # noqa: E402

POINTS = (0.84, 0.96)


def test_gain_and_level_between_the_points():
    gain, level = merge.operating_point(POINTS, (700e6, 730e6), 715e6)
    assert gain == pytest.approx(250e6, rel=1e-9)
    assert level == pytest.approx(0.90, abs=1e-9)
    gain, level = merge.operating_point(POINTS, (700e6, 730e6), 727e6)
    assert level == pytest.approx(0.948, abs=1e-9)


def test_level_below_the_points_is_extrapolated():
    _, level = merge.operating_point(POINTS, (700e6, 730e6), 690e6)
    assert level == pytest.approx(0.80, abs=1e-9)


@pytest.mark.parametrize("frequencies", [(730e6, 700e6), (700e6, 700e6)])
def test_no_positive_gain_fails(frequencies):
    with pytest.raises(BenchError):
        merge.operating_point(POINTS, frequencies, 715e6)


def test_gain_points_sit_around_the_guessed_lock_point():
    env = SimpleNamespace(vdd=1.8)
    low, high = merge.gain_points(env, 1 / 750e6, 800e6)
    guess = 0.9 + (800 / 750 - 1) / merge.RELATIVE_GAIN
    assert (low, high) == pytest.approx((guess - merge.GAIN_SPAN, guess + merge.GAIN_SPAN))
    low, high = merge.gain_points(env, 1 / 800e6, 750e6)
    assert (low + high) / 2 < 0.9
    low, high = merge.gain_points(env, 1 / 800e6, 800e6)
    assert (low + high) / 2 == pytest.approx(0.9)


def test_gain_points_of_a_falling_ring_lie_the_other_way():
    env = SimpleNamespace(vdd=1.8)
    low, high = merge.gain_points(env, 1 / 750e6, 800e6, polarity=-1)
    guess = 0.9 - (800 / 750 - 1) / merge.RELATIVE_GAIN
    assert (low, high) == pytest.approx((guess - merge.GAIN_SPAN, guess + merge.GAIN_SPAN))
    low, high = merge.gain_points(env, 1 / 800e6, 750e6, polarity=-1)
    assert (low + high) / 2 > 0.9


# -----------------------------------------------------------------------------
# A channel's run: ring cycles before start, then the counters' first edges
# -----------------------------------------------------------------------------
PERIOD = 1.5e-9


def channel_run(monkeypatch, ring_from, n=16):
    """tap0 a 1.8 V sine from ring_from on, fb rising at the planned slots
    through 30 ps ramps that cross mid-supply on the slot."""
    chan = merge.plan.channel(n)
    t = np.arange(0, merge.T_START + 60 * PERIOD, PERIOD / 200)
    running = t >= ring_from
    tap0 = np.where(running, 0.9 - 0.9 * np.cos(2 * np.pi * (t - ring_from) / PERIOD), 0.0)
    first = merge.T_START + 18 * PERIOD
    fb = np.zeros_like(t)
    for j in range(3):
        rise = first + chan.slot(j) * PERIOD
        ramp = np.clip((t - rise) / 30e-12 + 0.5, 0, 1) * (t < rise + PERIOD)
        fb = np.maximum(fb, 1.8 * ramp)
    monkeypatch.setattr(merge, "read_vectors",
                        lambda path, names: (t, {"tap0": tap0, "fb": fb}))
    return SimpleNamespace(vdd=1.8, folder=Path(".")), chan


def test_channel_with_a_running_ring_gives_the_planned_slots(monkeypatch):
    env, chan = channel_run(monkeypatch, ring_from=0.0)
    error, period, slots, _ = merge.measure_channel(env, chan)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert list(slots) == pytest.approx([chan.slot(j) for j in range(3)], abs=0.01)
    assert error < 0.5e-12


def test_channel_whose_ring_started_late_fails(monkeypatch):
    env, chan = channel_run(monkeypatch, ring_from=merge.T_START - 2.5 * PERIOD)
    with pytest.raises(BenchError, match="full cycles before start"):
        merge.measure_channel(env, chan)


# Ring periods of bands 0 and 5 at VDD/2 (ss, about 687 and 487 MHz).
SAMPLE_PERIODS = {0: 1 / 687e6, 5: 1 / 487e6}


def test_a_mismatch_sweep_picks_the_same_band_as_the_whole_sweep():
    whole = {**SAMPLE_PERIODS, 10: 1 / 372e6, 15: 1 / 301e6}
    for hz in (800e6, 767e6, 733e6, 600e6, 500e6):
        assert merge.pick_band(SAMPLE_PERIODS, 1 / hz) == merge.pick_band(whole, 1 / hz)
    # Bands in either order give the same choice.
    reversed_periods = dict(reversed(list(SAMPLE_PERIODS.items())))
    assert merge.pick_band(reversed_periods, 1 / 600e6) == merge.pick_band(SAMPLE_PERIODS,
                                                                            1 / 600e6)
    assert merge.pick_band(SAMPLE_PERIODS, 1 / 800e6)[0] == 0
    assert merge.pick_band(SAMPLE_PERIODS, 1 / 500e6)[0] == 5


def test_a_ring_slower_than_the_swept_bands_fails():
    with pytest.raises(BenchError):
        merge.pick_band(SAMPLE_PERIODS, 1 / 450e6)
    # With the last band of the bank swept, the slowest band is chosen.
    whole = {**SAMPLE_PERIODS, 15: 1 / 301e6}
    assert merge.pick_band(whole, 1 / 250e6)[0] == 15


def test_a_mismatch_sample_runs_the_channels_of_the_spacing_row():
    assert {22, 23, 24} <= set(merge.MISMATCH_N)
    assert set(merge.SIDEBAND_N) <= set(merge.MISMATCH_N)
