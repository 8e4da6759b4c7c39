# =============================================================================
# test_sideband.py -- known answers of the merge sideband chain
# =============================================================================

import math

import numpy as np
import pytest

from model import sideband

ICP  = 35e-6
KVCO = 400e6
R    = 4.0e3
C1   = 110e-12
C2   = 8.5e-12
STEP = 10e-12

# Slot errors (a, -a/2, -a/2) put Icp * a * f_ref of peak current at f_ref / 3
ONE_SIDED = (STEP, -STEP / 2, -STEP / 2)


def db_change(first, second):
    return second.dbc - first.dbc


# -----------------------------------------------------------------------------
# Charge pattern
# -----------------------------------------------------------------------------
def test_current_of_a_known_pattern():
    amplitude = sideband.pattern_current(ONE_SIDED, ICP)
    assert amplitude == pytest.approx(ICP * STEP * 100e6, rel=1e-9)


def test_current_matches_a_sampled_pulse_train():
    # Narrow pulses carrying each cycle's charge, over 40 patterns
    width, dt = 20e-12, 1e-12
    period = 30e-9
    t = np.arange(0, 40 * period, dt)
    charges = sideband.pattern_charges((3e-12, -11e-12, 5e-12), ICP)
    current = np.zeros_like(t)
    for cycle, charge in enumerate(charges):
        start = cycle * 10e-9
        inside = ((t % period) >= start) & ((t % period) < start + width)
        current[inside] = charge / width
    component = 2 * abs(np.mean(current * np.exp(-2j * np.pi * t / period)))
    expected = sideband.pattern_current((3e-12, -11e-12, 5e-12), ICP)
    assert component == pytest.approx(expected, rel=0.01)


def test_mean_error_does_not_reach_the_filter():
    shifted = [error + 7e-12 for error in ONE_SIDED]
    assert sideband.pattern_current(shifted, ICP) == pytest.approx(
        sideband.pattern_current(ONE_SIDED, ICP), rel=1e-9)
    assert sideband.pattern_current(ONE_SIDED, ICP, harmonic=3) < 1e-20


def test_second_harmonic_of_three_samples():
    pattern = (0.0, 4e-12, -9e-12)
    assert sideband.pattern_current(pattern, ICP, harmonic=2) == pytest.approx(
        sideband.pattern_current(pattern, ICP), rel=1e-9)
    assert sideband.offset_hz(2) == pytest.approx(200e6 / 3)


def test_equal_spacing_gives_the_floor():
    result = sideband.sideband([0.0, 0.0, 0.0], ICP, KVCO, R, C1, C2)
    assert result.current_a == 0
    assert result.dbc == sideband.FLOOR_DBC
    assert math.isfinite(result.dbc)


# -----------------------------------------------------------------------------
# Filter and FM index
# -----------------------------------------------------------------------------
def test_resistor_alone():
    # C1 large and C2 tiny leave R at 33 MHz
    result = sideband.sideband(ONE_SIDED, ICP, KVCO, R, 1.0, 1e-20)
    assert result.impedance_ohm == pytest.approx(R, rel=1e-6)
    assert result.ripple_v == pytest.approx(ICP * STEP * 100e6 * R, rel=1e-6)
    beta = KVCO * result.ripple_v / (100e6 / 3)
    assert result.beta == pytest.approx(beta, rel=1e-9)
    assert result.dbc == pytest.approx(20 * math.log10(beta / 2), abs=1e-9)
    assert result.dbc == pytest.approx(-61.5, abs=0.1)


def test_design_filter_is_c2_at_the_offset():
    impedance = sideband.filter_impedance(100e6 / 3, R, C1, C2)
    assert impedance == pytest.approx(1 / (2 * np.pi * 100e6 / 3 * C2), rel=0.02)
    assert impedance < 1 / (2 * np.pi * 100e6 / 3 * C2)


def test_narrow_band_levels():
    assert sideband.sideband_dbc(2.0) == pytest.approx(0.0, abs=1e-12)
    assert sideband.sideband_dbc(0.02) == pytest.approx(-40.0, abs=1e-9)
    assert sideband.fm_index(KVCO, 1e-3, 1e6) == pytest.approx(0.4)


@pytest.mark.parametrize("name", ["icp", "kvco", "errors"])
def test_doubling_raises_six_db(name):
    values = dict(slot_errors=ONE_SIDED, icp=ICP, kvco_hz=KVCO, r=R, c1=C1, c2=C2)
    base = sideband.sideband(**values)
    if name == "errors":
        values["slot_errors"] = [2 * error for error in ONE_SIDED]
    else:
        key = "kvco_hz" if name == "kvco" else "icp"
        values[key] = 2 * values[key]
    assert db_change(base, sideband.sideband(**values)) == pytest.approx(6.02, abs=0.01)


def test_doubling_c2_lowers_about_six_db():
    base = sideband.sideband(ONE_SIDED, ICP, KVCO, R, C1, C2)
    larger = sideband.sideband(ONE_SIDED, ICP, KVCO, R, C1, 2 * C2)
    assert db_change(base, larger) == pytest.approx(-6.0, abs=0.2)


def test_second_sideband_is_twelve_db_down():
    first = sideband.sideband(ONE_SIDED, ICP, KVCO, R, C1, C2)
    second = sideband.sideband(ONE_SIDED, ICP, KVCO, R, C1, C2, harmonic=2)
    assert db_change(first, second) == pytest.approx(-12.0, abs=0.3)


def test_sign_and_order_of_the_pattern_keep_the_level():
    pattern = (0.0, 6e-12, -2e-12)
    base = sideband.sideband(pattern, ICP, KVCO, R, C1, C2).dbc
    negated = sideband.sideband([-error for error in pattern], ICP, KVCO, R, C1, C2).dbc
    swapped = sideband.sideband((0.0, -2e-12, 6e-12), ICP, KVCO, R, C1, C2).dbc
    assert negated == pytest.approx(base, abs=1e-9)
    assert swapped == pytest.approx(base, abs=1e-9)


# -----------------------------------------------------------------------------
# Worst channel
# -----------------------------------------------------------------------------
def test_worst_is_the_highest_in_either_order():
    assert sideband.worst({22: -80.0, 23: -70.5, 24: -90.0}) == (23, -70.5)
    assert sideband.worst({24: -90.0, 23: -70.5, 22: -80.0}) == (23, -70.5)
    assert sideband.worst({24: -31.0, 22: -29.0}) == (22, -29.0)


@pytest.mark.parametrize("levels", [None, {}, {22: float("nan")}, {22: "loud"}])
def test_worst_refuses_bad_levels(levels):
    with pytest.raises(ValueError):
        sideband.worst(levels)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("errors", [None, "1e-12 2e-12 3e-12", [1e-12, 2e-12],
                                    [0.0, 1e-12, 2e-12, 3e-12], [0.0, float("nan"), 1e-12],
                                    [0.0, "x", 1e-12], 5e-12])
def test_garbled_slot_errors_fail(errors):
    with pytest.raises(ValueError):
        sideband.sideband(errors, ICP, KVCO, R, C1, C2)


@pytest.mark.parametrize("change", [dict(icp=0.0), dict(icp=-ICP), dict(kvco_hz=-KVCO),
                                    dict(kvco_hz=float("inf")), dict(r=0.0), dict(c2="x"),
                                    dict(c1=None), dict(harmonic=0), dict(harmonic=1.5)])
def test_bad_block_values_fail(change):
    values = dict(slot_errors=ONE_SIDED, icp=ICP, kvco_hz=KVCO, r=R, c1=C1, c2=C2)
    values.update(change)
    with pytest.raises(ValueError):
        sideband.sideband(**values)


def test_negative_index_fails():
    with pytest.raises(ValueError):
        sideband.sideband_dbc(-0.1)
    with pytest.raises(ValueError):
        sideband.fm_index(KVCO, -1e-6, 1e6)
