# =============================================================================
# test_settling.py -- lock-time criterion and the plant parameter file
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import plant  # noqa: E402
import settling  # noqa: E402
from benchlib import BenchError  # noqa: E402
from model import pll  # noqa: E402

PERIOD = 10e-9
FIRST  = 2e-6


def run(errors):
    return [FIRST + k * PERIOD for k in range(len(errors))]


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("early", [200e-12, -200e-12])
def test_lock_time_of_a_step_into_the_band(early):
    # The window of cycles 100 to 102 is the first all at 5 ps.
    errors = [early] * 100 + [5e-12] * 400
    seconds, final = settling.lock_time(run(errors), errors, FIRST - 0.5e-6)
    assert seconds == pytest.approx(0.5e-6 + 102 * PERIOD)
    assert final == pytest.approx(5e-12)


def test_lock_time_is_taken_against_the_final_value():
    errors = [400e-12] * 50 + [60e-12] * 400
    seconds, final = settling.lock_time(run(errors), errors, FIRST)
    assert seconds == pytest.approx(52 * PERIOD)
    assert final == pytest.approx(60e-12)


def test_lock_time_of_an_exponential_settling():
    # 1 ns decaying with 40 cycles reaches 10 ps after 40 ln(100) = 184.2 cycles;
    # the mean over three lags by one cycle.
    errors = [1e-9 * math.exp(-k / 40) for k in range(800)]
    seconds, _ = settling.lock_time(run(errors), errors, FIRST)
    assert seconds / PERIOD == pytest.approx(186, abs=1)


def test_merge_pattern_is_averaged_over_three_edges():
    pattern = [15e-12, -5e-12, -10e-12]
    errors = [300e-12] * 30 + pattern * 150
    seconds, final = settling.lock_time(run(errors), errors, FIRST)
    assert seconds == pytest.approx(32 * PERIOD)
    assert abs(final) < 1e-12


def test_missing_edges_before_settling_count_as_outside():
    errors = [math.nan] * 60 + [2e-12] * 400
    seconds, _ = settling.lock_time(run(errors), errors, FIRST)
    assert seconds == pytest.approx(62 * PERIOD)


# -----------------------------------------------------------------------------
# Runs that do not settle
# -----------------------------------------------------------------------------
def test_drifting_phase_never_settles():
    errors = [k * 1e-12 for k in range(1000)]
    with pytest.raises(settling.SettlingError):
        settling.lock_time(run(errors), errors, FIRST)


def test_settling_too_near_the_end_fails():
    errors = [100e-12] * 400 + [0.0] * 200
    with pytest.raises(settling.SettlingError):
        settling.lock_time(run(errors), errors, FIRST)


def test_a_late_excursion_restarts_the_settling():
    errors = [0.0] * 300 + [50e-12] * 3 + [0.0] * 100
    with pytest.raises(settling.SettlingError):
        settling.lock_time(run(errors), errors, FIRST)


def test_missing_edges_at_the_end_fail():
    errors = [0.0] * 500 + [math.nan]
    with pytest.raises(settling.SettlingError):
        settling.lock_time(run(errors), errors, FIRST)


# -----------------------------------------------------------------------------
# Unusable input
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("change", ["short", "text", "length", "order", "start"])
def test_unusable_traces_fail(change):
    errors = [0.0] * 500
    times = run(errors)
    start = FIRST
    if change == "short":
        errors, times = errors[:100], times[:100]
    elif change == "text":
        errors[10] = "garbled"
    elif change == "length":
        times = times[:-1]
    elif change == "order":
        times[20], times[21] = times[21], times[20]
    elif change == "start":
        start = FIRST + 1e-6
    with pytest.raises(settling.SettlingError):
        settling.lock_time(times, errors, start)


# -----------------------------------------------------------------------------
# Worst case of the bench
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_worst_lock_times_in_both_orders(order):
    times = dict(list({"cold_16": 6.0, "cold_24": 7.5, "relock_16_17": 2.0,
                       "relock_17_16": 3.5}.items())[::order])
    assert loop.worst_lock_times(times) == [("cold_24", 7.5), ("relock_17_16", 3.5)]


def test_worst_lock_times_need_both_kinds():
    with pytest.raises(BenchError):
        loop.worst_lock_times({"cold_16": 6.0})


# -----------------------------------------------------------------------------
# Plant parameter file
# -----------------------------------------------------------------------------
def test_plant_parameters_round_trip(tmp_path):
    pump = pll.Pump(up=[30e-6, 40e-6], down=[41e-6, 31e-6], overlap=120e-12, code=14,
                    vctrl=[0.6, 1.2])
    lpf = pll.Filter(4e3, 110e-12, 9e-12)
    latency = {n: 10.0 + n / 10 for n in range(16, 25)}
    path = tmp_path / "plant.json"
    plant.write_parameters(path, plant.BAND_TABLE, pump, lpf, latency, 1.71)
    macro = plant.Plant.from_file(path)
    assert macro.loop.pump.currents(0.6) == pytest.approx((30e-6, 41e-6))
    assert macro.loop.pump.currents(1.2) == pytest.approx((40e-6, 31e-6))
    assert macro.loop.filter.c2 == pytest.approx(9e-12)
    assert macro.loop.divider.latency_at(24) == pytest.approx(12.4)
    assert macro.loop.vdd == pytest.approx(1.71)


@pytest.mark.parametrize("text", ["", "{", '{"pump": {}}', "[1, 2]"])
def test_unusable_plant_parameters_fail(tmp_path, text):
    path = tmp_path / "plant.json"
    path.write_text(text)
    with pytest.raises(plant.PlantError):
        plant.Plant.from_file(path)


def test_missing_plant_parameters_fail(tmp_path):
    with pytest.raises(plant.PlantError):
        plant.Plant.from_file(tmp_path / "none.json")


# -----------------------------------------------------------------------------
# Ring fit of the macro points
# -----------------------------------------------------------------------------
class Supply:
    vdd = 1.71


def test_fit_points_bracket_the_lock_estimate():
    assert loop.fit_points(Supply, 1.08) == pytest.approx([0.855, 1.08, 1.13625])
    assert loop.fit_points(Supply, 0.87) == pytest.approx([0.805, 0.905])


def test_ring_fit_solves_a_bent_curve():
    def curve(v):
        return 600e6 + 450e6 * (v - 0.9) + 200e6 * (v - 0.9) ** 2

    levels = [0.855, 1.08, 1.136]
    fit = loop.RingFit(levels, [curve(v) for v in levels])
    level = fit.level_for(curve(1.05), 1.08)
    assert level == pytest.approx(1.05, abs=1e-6)
    assert fit.gain(1.05) == pytest.approx(450e6 + 400e6 * 0.15)


def test_ring_fit_without_the_target_fails():
    fit = loop.RingFit([0.8, 1.0], [500e6, 600e6])
    assert fit.level_for(550e6, 0.9) == pytest.approx(0.9)
    flat = loop.RingFit([0.8, 0.9, 1.0], [500e6, 510e6, 500e6])
    with pytest.raises(BenchError, match="never reaches"):
        flat.level_for(700e6, 0.9)


# -----------------------------------------------------------------------------
# Ring edges on the stage nodes
# -----------------------------------------------------------------------------
def test_stage_edges_are_the_rises_of_s0p_over_s0n(tmp_path):
    t = np.arange(0.0, 10e-9, 5e-12)
    wave = 0.19 * np.sin(2 * np.pi * (t - 0.25e-9) / 1e-9)
    path = tmp_path / "held.txt"
    path.write_text("".join(f" {a:.9e} {1.1 + w:.9e} {a:.9e} {1.1 - w:.9e}\n"
                            for a, w in zip(t, wave)))
    edges = loop.stage_edges(path)
    assert edges[:3] == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9], abs=1e-13)
    # s0n over s0p would give the falls, half a period on
    path.write_text("".join(f" {a:.9e} {1.1 - w:.9e} {a:.9e} {1.1 + w:.9e}\n"
                            for a, w in zip(t, wave)))
    assert loop.stage_edges(path)[0] == pytest.approx(0.75e-9, abs=1e-13)


def test_stage_edges_fail_on_a_flat_or_missing_stage(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("".join(f" {a:.9e} 1.1 {a:.9e} 1.0\n" for a in np.arange(0, 1e-9, 1e-11)))
    with pytest.raises(BenchError):
        loop.stage_edges(path)
    with pytest.raises(BenchError):
        loop.stage_edges(tmp_path / "none.txt")
    with pytest.raises(BenchError):
        loop.stage_edges(ROOT / "tests" / "cases" / "wrdata_one_vector.txt")
