# =============================================================================
# test_vco.py -- band overlap, power-up change and lock point of the vco bench
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vco  # noqa: E402

# Three bands of a ring whose frequency rises with vctrl (Hz at 0.6 and 1.2 V)
RISING = [(600e6, 900e6), (500e6, 700e6), (450e6, 560e6)]


def falling(table):
    return [(high, low) for low, high in table]


# -----------------------------------------------------------------------------
# Band overlap
# -----------------------------------------------------------------------------
def test_overlap_of_known_bands():
    # 100 of 200 MHz, then 110 of 110 MHz
    assert vco.overlap_pct(RISING) == pytest.approx(50.0)


def test_overlap_of_a_falling_ring_is_that_of_its_mirror():
    assert vco.overlap_pct(falling(RISING)) == pytest.approx(50.0)


def test_overlap_takes_the_least_pair_in_either_order():
    table = [(600e6, 900e6), (550e6, 620e6), (450e6, 600e6)]
    # 20 of 70 MHz, then 50 of 70 MHz
    assert vco.overlap_pct(table) == pytest.approx(100 * 20 / 70)
    assert vco.overlap_pct(table[::-1]) == pytest.approx(100 * 20 / 70)


def test_bands_apart_give_a_negative_overlap():
    assert vco.overlap_pct([(600e6, 900e6), (400e6, 500e6)]) == pytest.approx(-100.0)
    assert vco.overlap_pct([(600e6, 900e6), (400e6, 550e6)]) == pytest.approx(
        -100 * 50 / 150)


def test_present_table_keeps_its_answer():
    # The rule of the former deck: shared span of the rising ends over the
    # narrower span
    table = [(681.86e6, 1039.25e6), (639.876e6, 980.815e6), (593.448e6, 914.584e6)]
    first = (980.815 - 681.86) / (980.815 - 639.876)
    second = (914.584 - 639.876) / (914.584 - 593.448)
    assert vco.overlap_pct(table) == pytest.approx(100 * min(first, second))


@pytest.mark.parametrize("table", [[(600e6, 900e6)], [(600e6, 900e6), (0.0, 700e6)],
                                   [(600e6, 900e6), (float("nan"), 700e6)],
                                   [(600e6, 900e6), (500e6,)]])
def test_overlap_refuses_a_garbled_table(table):
    with pytest.raises(ValueError):
        vco.overlap_pct(table)


# -----------------------------------------------------------------------------
# Power-up change
# -----------------------------------------------------------------------------
def test_powerup_change_against_band_zero():
    rows = vco.powerup_diff_pct([909e6, 612e6], RISING)
    assert [row[0] for row in rows] == [1.2, 0.6]
    assert rows[0][3] == pytest.approx(1.0)
    assert rows[1][3] == pytest.approx(2.0)


def test_powerup_change_is_a_magnitude():
    slow = vco.powerup_diff_pct([891e6, 612e6], RISING)
    assert max(row[3] for row in slow) == pytest.approx(2.0)
    fast = vco.powerup_diff_pct([918e6, 594e6], RISING)
    assert max(row[3] for row in fast) == pytest.approx(2.0)


def stage_pair(frequency, until, step=10e-12):
    t = np.arange(0, until, step)
    plus = 1.2 + 0.3 * np.sin(2 * np.pi * frequency * t)
    return t, plus, 2.4 - plus


def test_window_reads_the_known_frequency():
    t, plus, minus = stage_pair(224.5e6, 200e-9)
    found = vco.window_hz(t, plus, minus, 50e-9, 200e-9, vco.UP_PERIODS)
    assert found == pytest.approx(224.5e6, rel=1e-4)


def test_window_that_runs_past_its_end_fails():
    t, plus, minus = stage_pair(224.5e6, 200e-9)
    with pytest.raises(ValueError, match="needed"):
        vco.window_hz(t, plus, minus, 50e-9, 70e-9, vco.UP_PERIODS)


def test_window_ignores_the_ring_after_its_end():
    t, plus, minus = stage_pair(224.5e6, 200e-9)
    late = t > 75e-9
    plus[late] = 1.2 + 0.3 * np.sin(2 * np.pi * 110e6 * t[late])
    minus[late] = 2.4 - plus[late]
    found = vco.window_hz(t, plus, minus, 40e-9, 75e-9, vco.UP_PERIODS)
    assert found == pytest.approx(224.5e6, rel=1e-4)


def test_readings_fit_before_the_next_step_at_ss():
    """Band 0 runs 224.5 MHz at 1.2 V and 950.3 MHz at 0.6 V at ss, the
    slowest of tt, ss and ff; each reading needs a period to its first rise."""
    slowest = {1.2: 224.5e6, 0.6: 950.3e6}
    for start, end, level in vco.UP_READS:
        assert start + (vco.UP_PERIODS + 1) / slowest[level] < end
    assert vco.UP_READS[0][1] == vco.PLATES_DOWN
    assert vco.UP_READS[1][0] == pytest.approx(vco.PLATES_UP + 160e-9)
    assert vco.UP_READS[1][1] <= vco.UP_STOP


@pytest.mark.parametrize("readings", [[909e6], [909e6, 0.0], [float("nan"), 612e6]])
def test_powerup_change_refuses_a_missing_reading(readings):
    with pytest.raises(ValueError):
        vco.powerup_diff_pct(readings, RISING)


# -----------------------------------------------------------------------------
# Lock point and sensitivities
# -----------------------------------------------------------------------------
def test_lock_level_of_a_rising_band():
    points = [(0.6, 500e6), (1.2, 700e6), (0.9, 560e6)]
    assert vco.lock_level(points, 533.3e6) == pytest.approx(0.6 + 0.3 * 33.3 / 60)
    assert vco.lock_level(points, 630e6) == pytest.approx(0.9 + 0.3 * 70 / 140)


def test_lock_level_of_a_falling_band():
    points = [(0.6, 700e6), (1.2, 500e6), (0.9, 560e6)]
    assert vco.lock_level(points, 533.3e6) == pytest.approx(1.2 - 0.3 * 33.3 / 60)


def test_lock_level_outside_the_band_is_none():
    assert vco.lock_level([(0.6, 500e6), (1.2, 700e6), (0.9, 560e6)], 800e6) is None


def test_lock_level_refuses_a_bent_band():
    with pytest.raises(ValueError):
        vco.lock_level([(0.6, 500e6), (1.2, 520e6), (0.9, 560e6)], 510e6)


def test_central_difference_keeps_its_sign():
    assert vco.central_difference(534e6, 532e6, 5e-3) == pytest.approx(200e6)
    assert vco.central_difference(532e6, 534e6, 5e-3) == pytest.approx(-200e6)
    with pytest.raises(ValueError):
        vco.central_difference(float("nan"), 532e6, 5e-3)


def test_power_up_circuit_ramps_and_the_table_circuit_does_not():
    class Env:
        vdd = 1.8
    ramped = "\n".join(vco.circuit(Env(), powerup=True))
    steady = "\n".join(vco.circuit(Env()))
    assert "vrise vdd supply pwl(0 -1.8 2.0000e-08 0)" in ramped
    assert "pwl" not in steady
    for text in (ramped, steady):
        assert "vsn vbn vbn_bias dc 0" in text and "vsp vbp vbp_bias dc 0" in text
