# =============================================================================
# test_pll.py -- edge-by-edge loop model against known answers
# =============================================================================

import dataclasses
import math

import numpy as np
import pytest

from model import pll

R, C1, C2 = 4.0e3, 110e-12, 8.5e-12
LPF = pll.Filter(R, C1, C2)
CENTRES = {band: 1100e6 * 0.93 ** band for band in range(16)}
RING = pll.Ring.linear(CENTRES, 0.64)
DIVIDER = pll.Divider(latency=30)


def pump(up=35e-6, down=35e-6, overlap=150e-12):
    return pll.Pump(up=up, down=down, overlap=overlap)


# -----------------------------------------------------------------------------
# Ring
# -----------------------------------------------------------------------------
def test_ring_interpolates_measured_points():
    ring = pll.Ring.from_points([(3, 0.6, 600e6), (3, 0.9, 700e6), (3, 1.2, 760e6)])
    assert ring.frequency(3, 0.75) == pytest.approx(650e6)
    assert ring.frequency(3, 1.05) == pytest.approx(730e6)
    assert ring.gain(3, 0.8) == pytest.approx(100e6 / 0.3)
    assert ring.tune(3, 730e6) == pytest.approx(1.05)


def test_ring_extrapolates_along_its_end_segments():
    ring = pll.Ring.from_points([(0, 0.9, 700e6), (0, 0.6, 600e6), (0, 1.2, 760e6)])
    assert ring.frequency(0, 0.5) == pytest.approx(600e6 - 100e6 / 3)
    assert ring.frequency(0, 1.5) == pytest.approx(820e6)
    assert ring.tune(0, 820e6) == pytest.approx(1.5)


def test_ring_linear_has_its_relative_gain():
    assert RING.frequency(5, 0.9) == pytest.approx(CENTRES[5])
    assert RING.gain(5, 0.9) / CENTRES[5] == pytest.approx(0.64)
    assert RING.frequency(0, 0.9) > RING.frequency(1, 0.9)


@pytest.mark.parametrize("table", [
    {},
    {2: ((0.6,), (600e6,))},
    {2: ((0.6, 1.2), (600e6, 700e6)), 3: ((0.6, 1.2), (700e6, 600e6))},
    {2: ((0.6, 0.9, 1.2), (600e6, 700e6, 650e6))},
    {2: ((0.6, 0.6), (600e6, 700e6))},
    {2: ((0.6, float("nan")), (600e6, 700e6))},
    {2: ((0.6, 1.2), (600e6, -1.0))},
    {16: ((0.6, 1.2), (600e6, 700e6))},
    {2: ((0.6, "x"), (600e6, 700e6))},
])
def test_ring_refuses_garbled_tables(table):
    with pytest.raises(ValueError):
        pll.Ring(table)


def test_ring_refuses_unknown_band_and_bad_vctrl():
    ring = pll.Ring({2: ((0.6, 1.2), (600e6, 700e6))})
    with pytest.raises(ValueError):
        ring.frequency(3, 0.9)
    with pytest.raises(ValueError):
        ring.frequency(2, float("inf"))


# -----------------------------------------------------------------------------
# Pump and detector
# -----------------------------------------------------------------------------
def test_charge_of_an_edge_pair_in_both_orders():
    unequal = pump(up=40e-6, down=36e-6)
    assert unequal.charge(0.0, 1e-9, 0.9) == pytest.approx(40e-6 * 1.15e-9 - 36e-6 * 0.15e-9)
    assert unequal.charge(1e-9, 0.0, 0.9) == pytest.approx(40e-6 * 0.15e-9 - 36e-6 * 1.15e-9)


def test_static_error_sign_follows_the_larger_current():
    assert pump(40e-6, 36e-6).static_error(0.9) == pytest.approx(-150e-12 * 4 / 36)
    assert pump(36e-6, 40e-6).static_error(0.9) == pytest.approx(150e-12 * 4 / 36)


def test_pump_currents_over_w_and_code():
    measured = pll.Pump(up=(36e-6, 35e-6, 33e-6), down=(33e-6, 35e-6, 36e-6),
                        overlap=150e-12, code=14, vctrl=(0.6, 0.9, 1.2))
    assert measured.currents(0.75) == pytest.approx((35.5e-6, 34e-6))
    assert measured.currents(1.5) == pytest.approx((33e-6, 36e-6))
    assert measured.currents(0.9, code=28) == pytest.approx((70e-6, 70e-6))


@pytest.mark.parametrize("values", [
    dict(up=-35e-6, down=35e-6, overlap=150e-12),
    dict(up=35e-6, down=0.0, overlap=150e-12),
    dict(up=35e-6, down=35e-6, overlap=-1e-12),
    dict(up=35e-6, down=35e-6, overlap=6e-9),
    dict(up=35e-6, down=float("nan"), overlap=150e-12),
    dict(up=(35e-6, 36e-6), down=(35e-6, 36e-6), overlap=150e-12),
    dict(up=(35e-6, 36e-6), down=(35e-6,), overlap=150e-12, vctrl=(0.6, 1.2)),
    dict(up=(35e-6, 36e-6), down=(35e-6, 36e-6), overlap=150e-12, vctrl=(1.2, 0.6)),
    dict(up=35e-6, down=35e-6, overlap=150e-12, code=0),
    dict(up=35e-6, down=35e-6, overlap=150e-12, code=32),
])
def test_pump_refuses_garbled_values(values):
    with pytest.raises(ValueError):
        pll.Pump(**values)


# -----------------------------------------------------------------------------
# Filter
# -----------------------------------------------------------------------------
def analytic_step(current, t):
    # Inverse Laplace transform of Z(s) I / s from rest
    tau = R * C1 * C2 / (C1 + C2)
    difference = current * R * C1 / (C1 + C2) * (1 - math.exp(-t / tau))
    vctrl = current / (C1 + C2) * (t + R * C1 ** 2 / (C1 + C2) * (1 - math.exp(-t / tau)))
    return vctrl - difference, vctrl


@pytest.mark.parametrize("t", [100e-12, 30e-9, 400e-9])
def test_filter_update_matches_the_analytic_step(t):
    vc1, vctrl = LPF.advance(0.0, 0.0, 35e-6, t)
    assert (vc1, vctrl) == pytest.approx(analytic_step(35e-6, t), rel=1e-9, abs=1e-15)


def test_filter_update_in_unequal_pieces_is_exact():
    whole = LPF.advance(0.9, 0.9, -35e-6, 40e-9)
    state = (0.9, 0.9)
    for piece in (1e-9, 17e-9, 0.15e-9, 21.85e-9):
        state = LPF.advance(*state, -35e-6, piece)
    assert state == pytest.approx(whole, rel=1e-12)
    assert whole[1] < whole[0] < 0.9


def test_filter_mean_vctrl_is_the_integral():
    segment = LPF.segment(0.9, 0.95, 35e-6)
    times = np.linspace(0, 20e-9, 20001)
    values = [segment.at(t)[1] for t in times]
    assert segment.at(20e-9)[2] == pytest.approx(np.trapezoid(values, times) / 20e-9, rel=1e-9)


def test_preset_against_small_steps():
    segment = LPF.segment(0.0, 0.2, 0.0, preset=0.6, preset_r=1e3)
    vc1, vctrl, dt = 0.0, 0.2, 1e-12
    for _ in range(50000):
        into_c1 = (vctrl - vc1) / R + (0.6 - vc1) / 1e3
        into_c2 = -(vctrl - vc1) / R + (0.6 - vctrl) / 1e3
        vc1, vctrl = vc1 + dt * into_c1 / C1, vctrl + dt * into_c2 / C2
    assert segment.at(50e-9)[:2] == pytest.approx((vc1, vctrl), abs=2e-4)
    assert LPF.advance(0.0, 0.2, 0.0, 3e-6, preset=0.6) == pytest.approx((0.6, 0.6), abs=1e-9)


@pytest.mark.parametrize("values", [(0, C1, C2), (R, -C1, C2), (R, C1, float("nan"))])
def test_filter_refuses_garbled_values(values):
    with pytest.raises(ValueError):
        pll.Filter(*values)


# -----------------------------------------------------------------------------
# Divider and merge
# -----------------------------------------------------------------------------
def test_divider_slots_follow_the_plan():
    assert DIVIDER.slots_at(16) == pytest.approx((0, 16 / 3, 32 / 3))
    assert DIVIDER.slots_at(24) == pytest.approx((0, 8, 16))
    assert DIVIDER.edge_phases(16, 4) == pytest.approx([30, 30 + 16 / 3, 30 + 32 / 3, 46])


@pytest.mark.parametrize("slots", [{24: (0, 8.01)}, {24: (1, 8, 16)}, {24: (0, 16, 8)},
                                   {24: (0, 8, 25)}, {25: (0, 8, 16)}])
def test_divider_refuses_garbled_slots(slots):
    with pytest.raises(ValueError):
        pll.Divider(latency=30, slots=slots)


def open_loop(divider, n, band=6, vctrl=0.9):
    loop = pll.EdgeLoop(RING, pump(), LPF, divider, state=pll.LoopState(vctrl, vctrl, 0.0))
    controls = pll.Controls(band=band, n=n, pump=False)
    edges = np.concatenate([loop.step(controls) for _ in range(30)])
    return edges, RING.frequency(band, vctrl)


def test_spacing_pattern_edge_times():
    divider = pll.Divider(latency=30, slots={24: (0, 8.010, 16)})
    edges, f = open_loop(divider, 24)
    expected = (30 + np.array([0, 8.010, 16, 24, 32.010, 40, 48, 56.010, 64])) / f
    assert edges[:9] == pytest.approx(expected, abs=1e-15)

    edges, f = open_loop(divider, 16)
    assert np.diff(edges[:7]) == pytest.approx(np.full(6, 16 / 3 / f), abs=1e-15)


def test_counters_start_on_the_reference_edge():
    loop = pll.EdgeLoop(RING, pump(), LPF, DIVIDER, state=pll.LoopState(0.9, 0.9, 0.3))
    held = pll.Controls(band=6, n=18, pump=False, counters=False)
    assert loop.step(held).size == 0
    assert loop.step(held).size == 0
    edges = np.concatenate([loop.step(held.__class__(band=6, n=18, pump=False))
                            for _ in range(8)])
    f = RING.frequency(6, 0.9)
    assert edges[0] == pytest.approx(2 * pll.REF_PERIOD + 30 / f, abs=1e-15)


# -----------------------------------------------------------------------------
# Edge loop
# -----------------------------------------------------------------------------
def settled_error(up, down, cycles=2500):
    loop = pll.EdgeLoop.in_lock(RING, pump(up, down), LPF, DIVIDER, band=4, n=23)
    loop.shift_reference(300e-12)
    controls = pll.Controls(band=4, n=23)
    errors = []
    for _ in range(cycles):
        fb = loop.step(controls)
        errors.append(fb[0] - loop.reference_edges[0])
    return np.array(errors)


@pytest.mark.parametrize("up, down, expected", [
    (40e-6, 36e-6, -150e-12 * 4 / 36),
    (36e-6, 40e-6, 150e-12 * 4 / 36),
])
def test_loop_settles_to_the_static_error(up, down, expected):
    errors = settled_error(up, down)
    assert errors[0] == pytest.approx(expected - 300e-12, abs=1e-12)
    assert errors[-50:] == pytest.approx(np.full(50, expected), abs=0.3e-12)


def test_step_response_corrects_toward_the_reference():
    errors = pll.step_response(RING, pump(), LPF, DIVIDER, band=4, n=23, step=1e-9,
                               cycles=400, settle=50)
    assert errors[0] == pytest.approx(-1e-9, abs=2e-12)
    assert -1e-9 < errors[2] < errors[3] < 0
    assert abs(errors[-1]) < 2e-12


def test_missing_feedback_pumps_up():
    loop = pll.EdgeLoop(RING, pump(), LPF, DIVIDER, state=pll.LoopState(0.9, 0.9, 0.0))
    controls = pll.Controls(band=4, n=23, counters=False)
    loop.step(controls)
    before = loop.state
    loop.step(controls)
    charge = C1 * (loop.state.vc1 - before.vc1) + C2 * (loop.state.vctrl - before.vctrl)
    assert charge == pytest.approx(35e-6 * pll.REF_PERIOD, rel=1e-9)


def test_preset_drives_both_nodes_to_its_level():
    loop = pll.EdgeLoop(RING, pump(), LPF, DIVIDER, vdd=1.8, state=pll.LoopState(0.0, 0.0))
    controls = pll.Controls(band=4, n=23, pump=False, counters=False, preset=True, level=1 / 3)
    for _ in range(300):
        loop.step(controls)
    assert (loop.state.vc1, loop.state.vctrl) == pytest.approx((0.6, 0.6), abs=1e-6)


@pytest.mark.parametrize("controls", [
    pll.Controls(band=16, n=23),
    pll.Controls(band=4, n=25),
    pll.Controls(band=4, n=23, level=0.4),
    pll.Controls(band=4, n=23, icp=32),
    pll.Controls(band=4, n=23.0),
    pll.Controls(band=4.0, n=23),
    pll.Controls(band=4, n=23, level="half"),
])
def test_loop_refuses_garbled_controls(controls):
    loop = pll.EdgeLoop(RING, pump(), LPF, DIVIDER)
    with pytest.raises(ValueError):
        loop.step(controls)


# -----------------------------------------------------------------------------
# Linear form and pump table
# -----------------------------------------------------------------------------
def test_loop_figures_of_the_first_cut():
    bandwidth, margin = pll.loop_figures(24, 45e-6, 45e-6, 400e6, 800e6, R, C1, C2)
    assert bandwidth == pytest.approx(2.18, abs=0.02)
    assert margin == pytest.approx(57.6, abs=0.3)


def test_open_loop_by_hand_at_the_first_cut_crossover():
    # G(j w) of the first cut at 1.33 MHz, written out without the model's code
    w = 2 * math.pi * 1.33e6
    z = (1 + 1j * w * R * C1) / (1j * w * (C1 + C2) * (1 + 1j * w * R * C1 * C2 / (C1 + C2)))
    gain = 45e-6 * 2 * math.pi * 400e6 * 3 * z / (2 * math.pi * 24 * 1j * w)
    gain *= np.exp(-1j * w * pll.REF_PERIOD / 2)
    assert abs(gain) == pytest.approx(1.0, abs=0.01)
    assert 180 + math.degrees(np.angle(gain)) == pytest.approx(57.6, abs=0.3)
    assert pll.loop_figures(24, 45e-6, 45e-6, 400e6, 800e6, R, C1, C2)[1] == pytest.approx(
        180 + math.degrees(np.angle(gain)), abs=0.3)


def test_loop_figures_use_both_currents():
    low = pll.loop_figures(24, 30e-6, 60e-6, 400e6, 800e6, R, C1, C2)[0]
    high = pll.loop_figures(24, 60e-6, 30e-6, 400e6, 800e6, R, C1, C2)[0]
    assert low == pytest.approx(high)
    assert low > pll.loop_figures(24, 40e-6, 40e-6, 400e6, 800e6, R, C1, C2)[0]


@pytest.mark.parametrize("values", [
    (24, 45e-6, 45e-6, 400e6, 533.3e6, R, C1, C2),
    (25, 45e-6, 45e-6, 400e6, 833.3e6, R, C1, C2),
    (24, -45e-6, 45e-6, 400e6, 800e6, R, C1, C2),
    (24, 45e-6, 45e-6, float("nan"), 800e6, R, C1, C2),
])
def test_loop_figures_refuse_garbled_inputs(values):
    with pytest.raises(ValueError):
        pll.loop_figures(*values)


def test_pump_codes_hold_the_loop_gain():
    proportional = {n: 0.64 * n * 100e6 / 3 for n in range(16, 25)}
    assert set(pll.pump_codes(proportional).values()) == {14}
    flat = {n: 480e6 for n in range(16, 25)}
    codes = pll.pump_codes(flat)
    assert codes[16] == round(14 * 16 / 24)
    assert codes[24] == 14


def test_pump_codes_refuse_out_of_range():
    with pytest.raises(ValueError):
        pll.pump_codes({16: 480e6, 24: 480e6}, reference_code=31, reference_n=16)
    with pytest.raises(ValueError):
        pll.pump_codes({16: 480e6})


def test_step_response_follows_the_averaged_loop():
    channel_hz = 23 * 100e6 / 3
    kvco = RING.gain(4, RING.tune(4, channel_hz))
    edges = pll.step_response(RING, pump(), LPF, DIVIDER, band=4, n=23, step=1e-9,
                              cycles=300, settle=50)
    times = np.arange(300) * pll.REF_PERIOD
    averaged = pll.loopfilter.step_response(35e-6, kvco, 23, R, C1, C2, [-1e-9, 0, 0], times)
    assert np.max(np.abs(edges - averaged)) < 0.05e-9


# -----------------------------------------------------------------------------
# Idle charge, control lag and drift
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("target", [-48e-12, 31e-12])
def test_idle_current_sets_the_static_error(target):
    base = pump(36e-6, 35e-6)
    shifted = dataclasses.replace(base, idle=base.idle_for(0.9, target))
    assert shifted.static_error(0.9) == pytest.approx(target, rel=1e-9)
    loop = pll.EdgeLoop.in_lock(RING, shifted, LPF, DIVIDER, band=4, n=23)
    controls = pll.Controls(band=4, n=23)
    for _ in range(1500):
        fb = loop.step(controls)
    assert fb[0] - loop.reference_edges[0] == pytest.approx(target, abs=0.3e-12)


def test_idle_for_refuses_an_error_over_half_a_period():
    with pytest.raises(ValueError):
        pump().idle_for(0.9, 6e-9)


def lagged_by_steps(segment, lag, x0, t, steps=200000):
    dt = t / steps
    x, total = x0, 0.0
    for k in range(steps):
        vctrl = segment.at((k + 0.5) * dt)[1]
        total += (x + 0.5 * dt * (vctrl - x) / lag) * dt
        x += dt * (vctrl - x) / lag
    return x, total / t


@pytest.mark.parametrize("preset", [None, 0.6])
def test_lagged_control_against_small_steps(preset):
    ring = pll.Ring.linear(CENTRES, 0.64)
    ring.lag, ring.lagged = 23e-9, 1.0
    inner = LPF.segment(0.85, 0.95, -30e-6, preset)
    segment = pll._LaggedSegment(inner, ring, 0.97)
    x, mean = lagged_by_steps(inner, 23e-9, 0.97, 12e-9)
    assert segment.lagged(12e-9) == pytest.approx(x, abs=2e-7)
    assert segment.at(12e-9)[2] == pytest.approx(mean, abs=2e-7)
    assert segment.at(12e-9)[1] == pytest.approx(inner.at(12e-9)[1])


def test_lag_slows_the_step_response():
    plain = pll.step_response(RING, pump(), LPF, DIVIDER, band=4, n=23, step=1e-9,
                              cycles=40, settle=50)
    slow = pll.Ring.linear(CENTRES, 0.64)
    slow.lag = 30e-9
    lagged = pll.step_response(slow, pump(), LPF, DIVIDER, band=4, n=23, step=1e-9,
                               cycles=40, settle=50)
    assert lagged[0] == pytest.approx(plain[0], abs=1e-12)
    assert lagged[8] < plain[8] - 20e-12


def test_ring_refuses_a_bad_lag():
    for options in ({"lag": -1e-9}, {"lagged": 1.5}, {"lag": float("nan")}):
        with pytest.raises(ValueError):
            pll.Ring({3: ((0.6, 1.2), (600e6, 800e6))}, **options)


def test_drift_speeds_the_free_ring():
    channel_hz = 23 * 100e6 / 3
    intervals = {}
    for offset in (0.0, 2e-3):
        loop = pll.EdgeLoop.in_lock(RING, pump(), LPF, DIVIDER, band=4, n=23,
                                    drift=((0.0, 1e-6), (offset, offset)))
        controls = pll.Controls(band=4, n=23, pump=False)
        edges = np.concatenate([loop.step(controls) for _ in range(12)])
        intervals[offset] = (edges[9] - edges[0]) / 3
    assert intervals[0.0] == pytest.approx(23 / channel_hz, rel=1e-6)
    assert intervals[0.0] / intervals[2e-3] == pytest.approx(1.002, rel=1e-6)


@pytest.mark.parametrize("drift", [((0.0,), (0.2,)), ((1.0, 0.0), (0.0, 0.0)), ((0.0, 1.0), (0.0,)),
                                   ((0.0, float("nan")), (0.0, 0.0)), "garbled"])
def test_drift_refuses_garbled_tables(drift):
    with pytest.raises(ValueError):
        pll.EdgeLoop(RING, pump(), LPF, DIVIDER, drift=drift)


# -----------------------------------------------------------------------------
# Step run from a given start
# -----------------------------------------------------------------------------
def test_step_run_from_lock_matches_the_settled_response():
    settled = pll.step_response(RING, pump(), LPF, DIVIDER, band=4, n=23, step=1e-9,
                                cycles=30, settle=300)
    vctrl = RING.tune(4, 23 * 100e6 / 3)
    start = pll.StepStart(vctrl=vctrl, vc1=vctrl, error=0.0)
    errors = pll.step_run(RING, pump(), LPF, DIVIDER, 4, 23, 1e-9, start, 12, 30)
    assert errors[:12] == pytest.approx(np.zeros(12), abs=0.2e-12)
    assert errors[12:] == pytest.approx(settled, abs=0.5e-12)


def test_step_run_keeps_its_start_error_and_drifts_with_the_ring():
    vctrl = RING.tune(4, 23 * 100e6 / 3)
    start = pll.StepStart(vctrl=vctrl, vc1=vctrl, error=-40e-12)
    plain = pll.step_run(RING, pump(), LPF, DIVIDER, 4, 23, 1e-9, start, 12, 5)
    fast = pll.step_run(RING, pump(), LPF, DIVIDER, 4, 23, 1e-9, start, 12, 5,
                        drift=((0.0, 120e-9), (0.0, 1e-3)))
    assert plain[0] == pytest.approx(-40e-12, abs=0.5e-12)
    assert fast[0] == pytest.approx(-40e-12, abs=0.5e-12)
    assert fast[11] < plain[11] - 10e-12
    assert plain[12] == pytest.approx(plain[11] - 1e-9, abs=5e-12)


@pytest.mark.parametrize("values", [
    dict(start=(0.9, 0.9, 0.0)), dict(before=0), dict(after=2.5),
    dict(start=pll.StepStart(0.9, 0.9, 6e-9)), dict(start=pll.StepStart(0.9, None, 0.0)),
])
def test_step_run_refuses_garbled_inputs(values):
    vctrl = RING.tune(4, 23 * 100e6 / 3)
    arguments = dict(start=pll.StepStart(vctrl, vctrl, 0.0), before=12, after=5)
    arguments.update(values)
    with pytest.raises(ValueError):
        pll.step_run(RING, pump(), LPF, DIVIDER, 4, 23, 1e-9, **arguments)
