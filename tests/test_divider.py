# =============================================================================
# test_divider.py -- channel verdicts of the divider bench
# =============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
from benchlib import BenchError  # noqa: E402

PERIOD = 1.0e-9


def sine(t, start, phase=0.0):
    running = t >= start
    return np.where(running, 0.9 - 0.9 * np.cos(2 * np.pi * (t - start) / PERIOD
                                                 - phase), 0.0)


def channel_run(monkeypatch, clocks_from, n=16, slip=0.0):
    """Three taps 120 degrees apart from clocks_from, and fb rising every
    N/3 clock cycles from 20 cycles after start; slip moves every third
    edge, as a counter released on the wrong slot does."""
    chan = divider.plan.channel(n)
    stop = divider.stop_time(chan, PERIOD)
    t = np.arange(0, stop, PERIOD / 100)
    taps = {f"tap{k}": sine(t, clocks_from + k * PERIOD / 3) for k in range(3)}
    fb = np.zeros_like(t)
    first = divider.T_START + 20 * PERIOD
    for index in range(divider.USED_EDGES + 1):
        rise = first + index * chan.n / 3 * PERIOD
        if index % 3 == 1:
            rise += slip * PERIOD
        ramp = np.clip((t - rise) / 30e-12 + 0.5, 0, 1) * (t < rise + PERIOD)
        fb = np.maximum(fb, 1.8 * ramp)
    monkeypatch.setattr(divider, "read_vectors",
                        lambda path, names: (t, {**taps, "fb": fb}))
    return SimpleNamespace(vdd=1.8, folder=Path(".")), chan, stop


def test_running_clocks_and_planned_spacing_pass(monkeypatch):
    env, chan, stop = channel_run(monkeypatch, clocks_from=divider.T_CLOCK)
    ok, why, due = divider.check_channel(env, chan, PERIOD, "run", stop)
    assert ok, why
    assert not due


def test_counter_on_the_wrong_slot_fails(monkeypatch):
    env, chan, stop = channel_run(monkeypatch, clocks_from=divider.T_CLOCK,
                                  slip=-4.0)
    ok, why, _ = divider.check_channel(env, chan, PERIOD, "run", stop)
    assert not ok
    assert "spacing off" in why


def test_clocks_that_start_late_fail(monkeypatch):
    env, chan, stop = channel_run(monkeypatch,
                                  clocks_from=divider.T_START - 2.5 * PERIOD)
    with pytest.raises(BenchError, match="cycles before start"):
        divider.check_channel(env, chan, PERIOD, "run", stop)


def test_start_waits_for_three_cycles_of_the_slowest_clock():
    """The slowest clock checked lies above LOW_RATIO of the slowest corner's
    fastest ring (951 MHz at ss), and the d2s need about 4 ns to toggle."""
    slowest = 1 / (divider.LOW_RATIO * 951e6)
    assert divider.T_CLOCK + 4e-9 + (divider.START_CYCLES + 1) * slowest \
        < divider.T_START


# -----------------------------------------------------------------------------
# Clock search
# -----------------------------------------------------------------------------
def divider_up_to(limit):
    return lambda ratio: ratio <= limit


@pytest.mark.parametrize("limit, passing, tried", [
    (1.30, 1.20, [1.0, 1.2, 1.6, 1.4]),
    (1.50, 1.40, [1.0, 1.2, 1.6, 1.4]),
    (1.70, 1.60, [1.0, 1.2, 1.6, 1.8]),
    (3.00, 1.80, [1.0, 1.2, 1.6, 1.8]),
    (1.12, 1.10, [1.0, 1.2, 1.1, 1.15]),
    (1.06, 1.05, [1.0, 1.2, 1.1, 1.05]),
    (1.00, 1.00, [1.0, 1.2, 1.1, 1.05]),
    (0.90, 0.85, [1.0, 0.7, 0.85, 0.925])])
def test_search_finds_the_known_ratio_in_four_runs(limit, passing, tried):
    found, runs = divider.search(divider_up_to(limit))
    assert found == pytest.approx(passing, abs=1e-9)
    assert [ratio for ratio, _ in runs] == pytest.approx(tried, abs=1e-9)
    assert all(ok == (ratio <= limit) for ratio, ok in runs)


def test_search_asks_the_row_ratio_right_after_the_ring():
    _, runs = divider.search(divider_up_to(1.3))
    assert [ratio for ratio, _ in runs[:2]] == [1.0, divider.ROW_RATIO]
    assert divider.ROW_RATIO == pytest.approx(1.2)


def test_divider_failing_just_under_the_row_reads_under_it():
    found, _ = divider.search(divider_up_to(1.199))
    assert divider.margin_pct(found) == pytest.approx(15.0)
    assert divider.margin_pct(found) < 20


def test_divider_failing_between_steps_reads_the_step_below():
    found, runs = divider.search(divider_up_to(1.39))
    assert divider.margin_pct(found) == 20
    assert (1.4, False) in [(round(ratio, 6), ok) for ratio, ok in runs]


def test_margin_at_the_row_ratio_is_not_lost_to_rounding():
    assert (1.2 - 1) * 100 < 20
    assert divider.margin_pct(1.2) == 20


def test_divider_failing_at_the_ring_reads_negative():
    found, runs = divider.search(divider_up_to(0.8))
    assert runs[0] == (1.0, False)
    assert all(ratio < 1.0 for ratio, _ in runs[1:])
    assert divider.margin_pct(found) == pytest.approx(-22.5)


def test_divider_failing_everywhere_fails():
    with pytest.raises(BenchError, match="fails down to"):
        divider.search(divider_up_to(0.1))


def test_search_stops_on_a_bench_failure():
    def broken(ratio):
        raise BenchError("ngspice exited with 1")
    with pytest.raises(BenchError, match="exited"):
        divider.search(broken)
