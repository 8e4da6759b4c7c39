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
    """The slowest clock checked is LOW_RATIO of the slowest corner's
    fastest ring (923.5 MHz at ss), and the d2s need about 4 ns to toggle."""
    slowest = 1 / (divider.LOW_RATIO * 923.5e6)
    assert divider.T_CLOCK + 4e-9 + (divider.START_CYCLES + 1) * slowest \
        < divider.T_START
