# =============================================================================
# test_merge.py -- ring gain and operating point of the merge bench
# =============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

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
