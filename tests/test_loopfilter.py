# =============================================================================
# test_loopfilter.py -- loop equations against the plan's first-cut values
# =============================================================================

import numpy as np
import pytest

from model import loopfilter

PLAN = dict(icp=45e-6, kvco_hz=400e6, n=24, r=4.0e3, c1=110e-12, c2=8.5e-12)


def test_plan_values():
    assert loopfilter.crossover(**PLAN) == pytest.approx(1.33e6, rel=0.01)
    assert loopfilter.bandwidth(**PLAN) == pytest.approx(2.18e6, rel=0.01)
    assert loopfilter.phase_margin(**PLAN) == pytest.approx(57.6, abs=0.3)


def test_bandwidth_scales_with_pump_current():
    double = dict(PLAN, icp=2 * PLAN["icp"])
    assert loopfilter.bandwidth(**double) > 1.5 * loopfilter.bandwidth(**PLAN)


def test_control_lag_takes_its_phase_at_crossover():
    lag = 25e-9
    fc = loopfilter.crossover(**PLAN, lag=lag)
    lost = loopfilter.phase_margin(**PLAN) - loopfilter.phase_margin(**PLAN, lag=lag)
    # The crossover moves a little, so the loss is the lag's phase within a degree
    assert lost == pytest.approx(np.degrees(np.arctan(2 * np.pi * fc * lag)), abs=1.0)
    assert 9 < lost < 13


def test_control_lag_must_be_a_time():
    for lag in (-1e-9, float("nan")):
        with pytest.raises(ValueError):
            loopfilter.phase_margin(**PLAN, lag=lag)


def test_no_gain_fails():
    with pytest.raises(ValueError):
        loopfilter.crossover(**dict(PLAN, icp=1e-15))


def test_step_response_starts_at_the_step_and_decays():
    times = np.array([0.0, 3e-6])
    lag = loopfilter.step_response(**PLAN, state=[1e-9, 0.0, 0.0], times=times)
    assert lag[0] == pytest.approx(1e-9, rel=1e-9)
    assert abs(lag[1]) < 1e-12


def test_preset_removes_the_slow_tail():
    times = np.array([1.0e-6])
    offset = loopfilter.slow_mode_preset(**PLAN, lag=1e-9)
    plain = loopfilter.step_response(**PLAN, state=[1e-9, 0.0, 0.0], times=times)[0]
    shaped = loopfilter.step_response(**PLAN, state=[1e-9, offset, offset], times=times)[0]
    assert abs(shaped) < 0.1 * abs(plain)


def test_preset_sign_and_scale():
    one = loopfilter.slow_mode_preset(**PLAN, lag=1e-9)
    two = loopfilter.slow_mode_preset(**PLAN, lag=2e-9)
    assert one < 0
    assert two == pytest.approx(2 * one, rel=1e-9)
    assert loopfilter.slow_mode_preset(**PLAN, lag=-1e-9) == pytest.approx(-one, rel=1e-9)
