# =============================================================================
# test_d2s.py -- sample headers, edge skew and spread of the d2s bench
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import d2s  # noqa: E402
from benchlib import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 1.875e-9
LEVEL = 0.9


def clock(t, delay, period=PERIOD, edge=20e-12):
    """Trapezoid clock from 0 to 1.8 V whose rising edges cross LEVEL at
    k*period + delay."""
    phase = np.mod(t - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return 1.8 * (rise - fall)


def sine(t, delay, period=PERIOD, amplitude=0.3):
    return amplitude * np.sin(2 * np.pi * (t - delay) / period)


TIME = np.arange(0, 30e-9, 1e-12)


# -----------------------------------------------------------------------------
# Sample headers
# -----------------------------------------------------------------------------
def test_sample_header_switches_mismatch_on_with_its_seed():
    text = d2s.sample_header((CASES / "d2s_header_nominal.spice").read_text(), 17)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=17" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1 " not in text
    assert ".param MC_PR_SWITCH=0" in text and ".param vdd=1.71" in text


def test_sample_header_refuses_a_header_without_the_switch():
    with pytest.raises(BenchError):
        d2s.sample_header((CASES / "d2s_header_no_switch.spice").read_text(), 3)


def test_sample_header_refuses_a_repeated_seed_line():
    text = (CASES / "d2s_header_nominal.spice").read_text() + ".option seed=4\n"
    with pytest.raises(BenchError):
        d2s.sample_header(text, 3)


@pytest.mark.parametrize("seed", [0, -2, 1.5, "3", True])
def test_sample_header_refuses_a_bad_seed(seed):
    with pytest.raises(BenchError):
        d2s.sample_header((CASES / "d2s_header_nominal.spice").read_text(), seed)


# -----------------------------------------------------------------------------
# Edge skew and delay
# -----------------------------------------------------------------------------
def test_edge_skew_known_answer_in_both_orders():
    early = clock(TIME, 300e-12)
    late = clock(TIME, 307e-12)
    assert d2s.edge_skew(TIME, late, early, LEVEL, 5e-9) == pytest.approx(7e-12, abs=0.05e-12)
    assert d2s.edge_skew(TIME, early, late, LEVEL, 5e-9) == pytest.approx(-7e-12, abs=0.05e-12)


def test_edge_skew_ignores_edges_before_settling():
    first = clock(TIME, 300e-12)
    second = np.where(TIME < 5e-9, clock(TIME, 700e-12), clock(TIME, 302e-12))
    assert d2s.edge_skew(TIME, first, second, LEVEL, 5e-9) == pytest.approx(-2e-12, abs=0.05e-12)


def test_edge_skew_refuses_outputs_on_different_edges():
    with pytest.raises(ValueError):
        d2s.edge_skew(TIME, clock(TIME, 300e-12), clock(TIME, 300e-12 + PERIOD / 2),
                      LEVEL, 5e-9)


def test_edge_skew_refuses_a_stuck_output():
    with pytest.raises(ValueError):
        d2s.edge_skew(TIME, clock(TIME, 300e-12), np.zeros_like(TIME), LEVEL, 5e-9)


def test_edge_skew_refuses_too_few_cycles():
    with pytest.raises(ValueError):
        d2s.edge_skew(TIME, clock(TIME, 300e-12), clock(TIME, 301e-12), LEVEL, 25e-9)


def test_edge_delay_known_answer_and_sign():
    stage = sine(TIME, 0.0)
    assert d2s.edge_delay(TIME, clock(TIME, 350e-12), stage, LEVEL, 5e-9) \
        == pytest.approx(350e-12, abs=0.2e-12)
    # An output in antiphase is a half period later, not earlier.
    assert d2s.edge_delay(TIME, clock(TIME, 350e-12 + PERIOD / 2), stage, LEVEL, 5e-9) \
        == pytest.approx(350e-12 + PERIOD / 2, abs=0.2e-12)


# -----------------------------------------------------------------------------
# Spread
# -----------------------------------------------------------------------------
def test_spread_known_answer():
    values = np.tile([-1e-12, 1e-12], 15)
    assert d2s.spread(values) == pytest.approx(3 * np.sqrt(30 / 29) * 1e-12, rel=1e-9)
    assert d2s.spread(values * 2) == pytest.approx(2 * d2s.spread(values), rel=1e-9)
    assert d2s.spread(values + 5e-12) == pytest.approx(d2s.spread(values), rel=1e-9)


@pytest.mark.parametrize("values", [[], [1e-12, 2e-12], [1e-12, np.nan, 2e-12],
                                    [[1e-12, 2e-12, 3e-12]]])
def test_spread_refuses_too_few_or_garbled_samples(values):
    with pytest.raises(ValueError):
        d2s.spread(values)


# -----------------------------------------------------------------------------
# Band choice
# -----------------------------------------------------------------------------
def test_pick_band_interpolates_in_either_order():
    periods = {0: 1 / 700e6, 5: 1 / 500e6, 10: 1 / 380e6, 15: 1 / 300e6}
    band, estimate = d2s.pick_band(periods, 533.3e6)
    assert band == 4 and estimate == pytest.approx(540e6, rel=1e-9)
    reversed_periods = dict(reversed(list(periods.items())))
    assert d2s.pick_band(reversed_periods, 533.3e6) == (band, estimate)
    assert d2s.pick_band(periods, 300e6)[0] == 15


# -----------------------------------------------------------------------------
# Power-up
# -----------------------------------------------------------------------------
LONG = np.arange(0, 200e-9, 2e-12)


def settling_clock(t, settled, start, tau):
    """Clock whose delay after sine(t, 0) falls from settled + start to settled."""
    delay = settled + start * np.exp(-t / tau)
    return clock(t, delay)


def test_follow_time_of_a_known_decay():
    # 80 ps falls under 5 ps in tau * ln(16), 27.7 ns for tau 10 ns
    output = settling_clock(LONG, 300e-12, 80e-12, 10e-9)
    settled, since = d2s.follow_time(LONG, output, sine(LONG, 0.0), LEVEL)
    assert settled == pytest.approx(300e-12, abs=0.2e-12)
    assert since == pytest.approx(10e-9 * np.log(16), abs=PERIOD)
    faster = d2s.follow_time(LONG, settling_clock(LONG, 300e-12, 80e-12, 5e-9),
                             sine(LONG, 0.0), LEVEL)[1]
    assert faster == pytest.approx(since / 2, abs=PERIOD)


def test_follow_time_of_a_delay_that_grows():
    output = settling_clock(LONG, 300e-12, -80e-12, 10e-9)
    assert d2s.follow_time(LONG, output, sine(LONG, 0.0), LEVEL)[1] == \
        pytest.approx(10e-9 * np.log(16), abs=PERIOD)


def test_follow_time_counts_a_dropped_edge():
    stage = sine(LONG, 0.0)
    output = clock(LONG, 300e-12)
    # The converter misses the ring edge at 100 ns: its delay there is a period longer
    gap = (LONG > 100e-9 - PERIOD / 4) & (LONG < 100e-9 + PERIOD / 2)
    output[gap] = 0.0
    inputs, delays = d2s.stage_delays(LONG, output, stage, LEVEL)
    assert np.max(delays) == pytest.approx(300e-12 + PERIOD, abs=0.2e-12)
    assert d2s.follow_time(LONG, output, stage, LEVEL)[1] > 100e-9


def test_follow_time_refuses_an_unsettled_run():
    output = settling_clock(LONG, 300e-12, 80e-12, 80e-9)
    with pytest.raises(ValueError):
        d2s.follow_time(LONG, output, sine(LONG, 0.0), LEVEL)
    with pytest.raises(ValueError):
        d2s.follow_time(LONG, np.zeros_like(LONG), sine(LONG, 0.0), LEVEL)


def test_startup_wait_of_the_controller():
    assert d2s.startup_wait() == pytest.approx(480e-9)


@pytest.mark.parametrize("text", ["module m; endmodule\n",
                                  "localparam logic [7:0] STARTUP_CYCLES = 8'd48;\n" * 2,
                                  "localparam logic [7:0] STARTUP_CYCLES = 8'd0;\n"])
def test_startup_wait_refuses_a_garbled_controller(tmp_path, text):
    path = tmp_path / "ctrl.sv"
    path.write_text(text)
    with pytest.raises(BenchError):
        d2s.startup_wait(path)
    with pytest.raises(BenchError):
        d2s.startup_wait(tmp_path / "missing.sv")


def test_converter_pairs_of_the_vco_level():
    pairs = d2s.converter_pairs((ROOT / "spice" / "vco.spice").read_text())
    assert pairs == [("tap0", "s0"), ("tap1", "s2"), ("tap2", "s1"), ("clk", "s0"),
                     ("xvco.dummy1", "s1"), ("xvco.dummy2", "s2")]


@pytest.mark.parametrize("change", [("s0p s0n ib_d2s0", "s0n s0p ib_d2s0"),
                                    ("xtap0  vdd vss", "xtap0 vss"),
                                    (".subckt vco ", ".subckt ring ")])
def test_converter_pairs_refuse_a_garbled_level(change):
    text = (ROOT / "spice" / "vco.spice").read_text().replace(*change)
    with pytest.raises(BenchError):
        d2s.converter_pairs(text)
