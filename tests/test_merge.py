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
WARM   = 27.0
COLD   = -40.0


def channel_run(monkeypatch, ring_from, n=16, latency=16.6, handover=None, temp=WARM,
                end=None):
    """tap0 a 1.8 V sine from ring_from on, fb rising latency cycles after start
    and then at the planned slots through 30 ps ramps that cross mid-supply on
    the slot, read as a coarse run up to handover and a run resumed from there,
    or in one part at a cold corner, up to end."""
    chan = merge.plan.channel(n)
    if end is None:
        end = merge.stop_time(chan, PERIOD)
    t = np.arange(0, end, PERIOD / 200)
    running = t >= ring_from
    tap0 = np.where(running, 0.9 - 0.9 * np.cos(2 * np.pi * (t - ring_from) / PERIOD), 0.0)
    first = merge.T_START + latency * PERIOD
    fb = np.zeros_like(t)
    for j in range(3):
        rise = first + chan.slot(j) * PERIOD
        ramp = np.clip((t - rise) / 30e-12 + 0.5, 0, 1) * (t < rise + PERIOD)
        fb = np.maximum(fb, 1.8 * ramp)

    if handover is None:
        handover = merge.handover_time(PERIOD)
    split = int(np.searchsorted(t, handover))
    parts = {"early": (t[:split + 1], {"tap0": tap0[:split + 1], "fb": fb[:split + 1]}),
             "late": (t[split:] - t[split], {"tap0": tap0[split:], "fb": fb[split:]}),
             f"n{n}": (t, {"tap0": tap0, "fb": fb})}
    read = []

    def read_vectors(path, names):
        read.append(Path(path).name)
        return parts[Path(path).stem.rsplit("_", 1)[1]]

    monkeypatch.setattr(merge, "read_vectors", read_vectors)
    return SimpleNamespace(vdd=1.8, temp=temp, folder=Path("."), read=read), chan


def test_channel_with_a_running_ring_gives_the_planned_slots(monkeypatch):
    env, chan = channel_run(monkeypatch, ring_from=0.0)
    error, period, slots, _, latency = merge.measure_channel(env, chan)
    assert env.read == ["channel_n16_early.txt", "channel_n16_late.txt"]
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert list(slots) == pytest.approx([chan.slot(j) for j in range(3)], abs=0.01)
    assert error < 0.5e-12
    assert latency == pytest.approx(16.6, abs=0.01)


def test_a_cold_channel_is_read_from_its_one_part(monkeypatch):
    env, chan = channel_run(monkeypatch, ring_from=0.0, n=24, latency=17.2, temp=COLD)
    error, period, slots, _, latency = merge.measure_channel(env, chan)
    assert env.read == ["channel_n24.txt"]
    assert list(slots) == pytest.approx([chan.slot(j) for j in range(3)], abs=0.01)
    assert error < 0.5e-12
    assert latency == pytest.approx(17.2, abs=0.01)


def test_channel_whose_ring_started_late_fails(monkeypatch):
    env, chan = channel_run(monkeypatch, ring_from=merge.T_START - 2.5 * PERIOD)
    with pytest.raises(BenchError, match="full cycles before start"):
        merge.measure_channel(env, chan)


# -----------------------------------------------------------------------------
# Hand-over and stop: counter 0's edge early or late against them
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("latency", [11.8, 13.0, 13.5])
def test_counter_0_before_or_just_after_the_handover_fails(monkeypatch, latency):
    env, chan = channel_run(monkeypatch, ring_from=0.0, latency=latency)
    with pytest.raises(BenchError, match="after the fine part began"):
        merge.measure_channel(env, chan)


def test_a_handover_after_counter_0_fails(monkeypatch):
    env, chan = channel_run(monkeypatch, ring_from=0.0,
                            handover=merge.T_START + 17 * PERIOD)
    with pytest.raises(BenchError, match="after the fine part began"):
        merge.measure_channel(env, chan)


def test_counter_2_after_the_run_ends_fails(monkeypatch):
    chan = merge.plan.channel(16)
    env, chan = channel_run(monkeypatch, ring_from=0.0, latency=19.0,
                            end=merge.stop_time(chan, PERIOD))
    with pytest.raises(BenchError, match="2 fb edges between start and the run's end"):
        merge.measure_channel(env, chan)


def test_the_guard_takes_the_edge_and_the_handover_in_either_order():
    into = merge.check_handover(40e-9, 40e-9 - 2.5 * PERIOD, PERIOD, "N = 16")
    assert into == pytest.approx(2.5)
    with pytest.raises(BenchError, match="-2.50 cycles"):
        merge.check_handover(40e-9 - 2.5 * PERIOD, 40e-9, PERIOD, "N = 16")
    with pytest.raises(BenchError, match="\\+0.50 cycles"):
        merge.check_handover(40e-9, 40e-9 - 0.5 * PERIOD, PERIOD, "N = 16")


def test_the_handover_and_stop_hold_the_recorded_latencies():
    assert merge.handover_time(PERIOD) == pytest.approx(merge.T_START + 13 * PERIOD)
    assert merge.stop_time(merge.plan.channel(16), PERIOD) == pytest.approx(
        merge.T_START + 1.02 * (17.5 + 32 / 3 + 0.5) * PERIOD)
    # A ring 2 % faster than its estimate, against 16.13 to 17.37 cycles
    for n in range(16, 25):
        chan = merge.plan.channel(n)
        fast = PERIOD / 1.02
        assert merge.handover_time(PERIOD) + merge.GUARD * fast < merge.T_START + 16.13 * fast
        assert merge.T_START + (17.37 + chan.slot(2) + 0.1) * PERIOD < merge.stop_time(chan, PERIOD)


def test_only_a_cold_corner_runs_in_one_part():
    assert not merge.two_parts(SimpleNamespace(temp=COLD))
    assert merge.two_parts(SimpleNamespace(temp=WARM))
    assert merge.two_parts(SimpleNamespace(temp=125.0))


# -----------------------------------------------------------------------------
# Coarse run and the run resumed from its end
# -----------------------------------------------------------------------------
def run(t, tap0, fb=None):
    return np.asarray(t, float), {"tap0": np.asarray(tap0, float),
                                  "fb": np.asarray(tap0 if fb is None else fb, float)}


def test_resumed_run_follows_the_coarse_run():
    t, vectors, handover = merge.joined_run(run([0, 1e-9, 3e-9], [0.0, 0.5, 0.9]),
                                            run([0, 2e-9, 5e-9], [0.9, 1.2, 1.8]))
    assert handover == 3e-9
    assert list(t) == pytest.approx([0, 1e-9, 3e-9, 5e-9, 8e-9], abs=1e-18)
    assert list(vectors["tap0"]) == [0.0, 0.5, 0.9, 1.2, 1.8]


@pytest.mark.parametrize("late", [
    run([1e-12, 2e-9], [0.4, 1.0]),
    run([0], [0.4]),
    (np.array([0, 1e-9]), {"tap0": np.array([0.4, 1.0])}),
])
def test_a_resumed_run_that_does_not_fit_fails(late):
    with pytest.raises(BenchError):
        merge.joined_run(run([0, 4e-9], [0.0, 0.4]), late)


@pytest.mark.parametrize("temp, written", [(WARM, "channel_n16_early.txt"),
                                           (WARM, "channel_n16.txt"),
                                           (COLD, "channel_n16_late.txt")])
def test_a_missing_part_fails(tmp_path, temp, written):
    env = SimpleNamespace(vdd=1.8, temp=temp, folder=tmp_path)
    (tmp_path / written).write_text("0 0 0 0\n1e-9 0.9 1e-9 0\n")
    with pytest.raises(BenchError, match="no result"):
        merge.measure_channel(env, merge.plan.channel(16))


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


def test_a_resumed_channel_holds_start_high_without_a_kick():
    env = SimpleNamespace(vdd=1.8)
    chan = merge.plan.channel(16)
    first = merge.circuit(env, 0, chan)
    resumed = merge.circuit(env, 0, chan, resumed=True)
    assert any(line.startswith("ikick") for line in first)
    assert not any(line.startswith(("ikick", ".ic")) for line in resumed)
    assert "vstart start_source 0 dc {vdd}" in resumed
    assert not any(line.startswith("vstart") and "dc" in line for line in first)
    kept = [line for line in first if not line.startswith(("ikick", ".ic", "vstart"))]
    assert kept == [line for line in resumed if not line.startswith("vstart")]
