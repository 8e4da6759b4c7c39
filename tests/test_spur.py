# =============================================================================
# test_spur.py -- known answers of the reference spur and the plain loop
# =============================================================================

import math

import numpy as np
import pytest

from model import loopfilter, pll, sideband, spur

UP      = 30e-6
DOWN    = 25e-6
OVERLAP = 200e-12
KVCO    = 400e6
R       = 4.0e3
C1      = 110e-12
C2      = 8.5e-12
F_CMP   = 100e6

# Short pulses: amplitude 2 pi f^2 |up - dn| overlap (overlap + advance), with a
# 40 ps advance this is 15.08 nA at 100 MHz
ADVANCE  = 40e-12
SHORT = 2 * math.pi * F_CMP ** 2 * (UP - DOWN) * OVERLAP * (OVERLAP + ADVANCE)


# -----------------------------------------------------------------------------
# Pump current in lock
# -----------------------------------------------------------------------------
def test_advance_is_the_loop_models_static_error():
    assert spur.advance_time(UP, DOWN, OVERLAP) == pytest.approx(ADVANCE, rel=1e-9)
    for up, down in ((UP, DOWN), (DOWN, UP)):
        pump = pll.Pump(up=up, down=down, overlap=OVERLAP)
        assert spur.advance_time(up, down, OVERLAP) == pytest.approx(
            abs(pump.static_error(0.9)), rel=1e-9)


def test_current_of_short_pulses_by_hand():
    assert SHORT == pytest.approx(15.08e-9, rel=1e-3)
    assert spur.pump_current(UP, DOWN, OVERLAP, F_CMP) == pytest.approx(SHORT, rel=2e-3)


def test_current_matches_a_sampled_period():
    dt = 0.05e-12
    t = np.arange(0, 1 / F_CMP, dt)
    current = np.where(t < ADVANCE, -DOWN, 0.0)
    current[(t >= ADVANCE) & (t < ADVANCE + OVERLAP)] = UP - DOWN
    assert abs(current.sum() * dt) < 1e-20
    component = 2 * abs(np.sum(current * np.exp(-2j * np.pi * F_CMP * t)) * dt * F_CMP)
    assert spur.pump_current(UP, DOWN, OVERLAP, F_CMP) == pytest.approx(component, rel=1e-3)


def test_swapped_mismatch_gives_the_same_spur():
    one = spur.reference_spur(UP, DOWN, OVERLAP, KVCO, R, C1, C2, F_CMP)
    other = spur.reference_spur(DOWN, UP, OVERLAP, KVCO, R, C1, C2, F_CMP)
    assert other.current_a == pytest.approx(one.current_a, rel=1e-12)
    assert other.dbc == pytest.approx(one.dbc, abs=1e-9)


def test_matched_pump_or_no_overlap_gives_the_floor():
    assert spur.reference_spur(UP, UP, OVERLAP, KVCO, R, C1, C2, F_CMP).dbc == sideband.FLOOR_DBC
    assert spur.reference_spur(UP, DOWN, 0.0, KVCO, R, C1, C2, F_CMP).dbc == sideband.FLOOR_DBC


def test_doubled_mismatch_raises_about_six_db():
    base = spur.reference_spur(UP, DOWN, OVERLAP, KVCO, R, C1, C2, F_CMP)
    wider = spur.reference_spur(DOWN + 2 * (UP - DOWN), DOWN, OVERLAP, KVCO, R, C1, C2, F_CMP)
    assert wider.dbc - base.dbc == pytest.approx(20 * math.log10(2 * 280 / 240), abs=0.05)


# -----------------------------------------------------------------------------
# Through filter and ring
# -----------------------------------------------------------------------------
def test_design_filter_by_hand():
    # |Z| about 1 / (2 pi f C2) at 100 MHz: 187 Ohm, 2.82 uV, -105.0 dBc
    result = spur.reference_spur(UP, DOWN, OVERLAP, KVCO, R, C1, C2, F_CMP)
    assert result.impedance_ohm == pytest.approx(187.2, rel=0.01)
    assert result.ripple_v == pytest.approx(2.82e-6, rel=0.01)
    assert result.beta == pytest.approx(KVCO * result.ripple_v / F_CMP, rel=1e-9)
    assert result.dbc == pytest.approx(-105.0, abs=0.1)


def test_a_third_of_the_rate_through_a_resistor_is_nine_db_down():
    # Current falls as f^2 and the index rises as 1 / f
    fast = spur.reference_spur(UP, DOWN, OVERLAP, KVCO, R, 1.0, 1e-20, F_CMP)
    slow = spur.reference_spur(UP, DOWN, OVERLAP, KVCO, R, 1.0, 1e-20, F_CMP / 3)
    assert slow.offset_hz == pytest.approx(F_CMP / 3)
    assert slow.current_a == pytest.approx(fast.current_a / 9, rel=2e-3)
    assert slow.dbc - fast.dbc == pytest.approx(-20 * math.log10(3), abs=0.02)


def test_a_third_of_the_rate_through_c2_keeps_the_level():
    fast = spur.reference_spur(UP, DOWN, OVERLAP, KVCO, 1e6, 1.0, C2, F_CMP)
    slow = spur.reference_spur(UP, DOWN, OVERLAP, KVCO, 1e6, 1.0, C2, F_CMP / 3)
    assert slow.dbc == pytest.approx(fast.dbc, abs=0.02)


def test_plain_loop_spur_lands_at_a_third_of_the_reference():
    merged = spur.loop_spur(UP, DOWN, OVERLAP, KVCO, R, C1, C2, phases=3)
    plain = spur.loop_spur(UP, DOWN, OVERLAP, KVCO, R, C1, C2, phases=1)
    assert merged.offset_hz == pytest.approx(100e6)
    assert plain.offset_hz == pytest.approx(100e6 / 3)
    assert spur.loop_spur(UP, DOWN, OVERLAP, KVCO, R, C1, C2, phases=1, harmonic=2).offset_hz \
        == pytest.approx(200e6 / 3)


# -----------------------------------------------------------------------------
# Plain divide-by-N loop
# -----------------------------------------------------------------------------
LOOP = dict(kvco_hz=KVCO, n=24, r=R, c1=C1, c2=C2)


def test_plain_loop_has_a_third_of_the_gain():
    merged = loopfilter.bandwidth(icp=45e-6, delay=False, **LOOP)
    plain = loopfilter.bandwidth(icp=135e-6, delay=False, phases=1, **LOOP)
    assert plain == pytest.approx(merged, rel=1e-3)
    assert loopfilter.bandwidth(icp=45e-6, delay=False, phases=1, **LOOP) < 0.6 * merged


def test_plain_loop_delay_is_half_its_longer_period():
    # Equal gain: the margins differ by 360 fc (15 ns - 5 ns)
    fc = loopfilter.crossover(icp=45e-6, **LOOP)
    merged = loopfilter.phase_margin(icp=45e-6, **LOOP)
    plain = loopfilter.phase_margin(icp=135e-6, phases=1, **LOOP)
    assert merged - plain == pytest.approx(360 * fc * 10e-9, abs=0.05)


def test_loop_figures_of_the_plain_loop():
    f_out = 800e6
    merged = pll.loop_figures(24, 44e-6, 46e-6, KVCO, f_out, R, C1, C2)
    assert pll.loop_figures(24, 44e-6, 46e-6, KVCO, f_out, R, C1, C2, phases=3) == merged
    plain = pll.loop_figures(24, 44e-6, 46e-6, KVCO, f_out, R, C1, C2, phases=1)
    assert plain[0] < 0.6 * merged[0]
    assert plain[1] != pytest.approx(merged[1], abs=1.0)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("change", [dict(up=None), dict(up=-UP), dict(down=0.0),
                                    dict(down="x"), dict(overlap=-1e-12),
                                    dict(overlap=float("nan")), dict(overlap=6e-9),
                                    dict(kvco_hz=-KVCO), dict(c2=None),
                                    dict(f_compare=0.0), dict(f_compare="fast"),
                                    dict(harmonic=0), dict(harmonic=1.5)])
def test_bad_values_fail(change):
    values = dict(up=UP, down=DOWN, overlap=OVERLAP, kvco_hz=KVCO, r=R, c1=C1, c2=C2,
                  f_compare=F_CMP)
    values.update(change)
    with pytest.raises(ValueError):
        spur.reference_spur(**values)


def test_negative_overlap_has_no_advance():
    with pytest.raises(ValueError):
        spur.advance_time(UP, DOWN, -OVERLAP)


@pytest.mark.parametrize("phases", [0, 2, 4, True, 3.0, None])
def test_phases_other_than_one_or_three_fail(phases):
    with pytest.raises(ValueError):
        spur.loop_spur(UP, DOWN, OVERLAP, KVCO, R, C1, C2, phases=phases)
    with pytest.raises(ValueError):
        loopfilter.bandwidth(icp=45e-6, phases=phases, **LOOP)
