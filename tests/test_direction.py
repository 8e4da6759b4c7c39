# =============================================================================
# test_direction.py -- ring direction, pump polarity and the loop code
# =============================================================================

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

from model import direction, loopfilter, measure, plan, pll

ROOT    = Path(__file__).resolve().parents[1]
CROSSED = ROOT / "tests" / "cases" / "jujumerge_crossed.spice"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))

import divider  # noqa: E402
import jitter  # noqa: E402
import merge  # noqa: E402
import plant  # noqa: E402
from benchlib import BenchError  # noqa: E402

CENTRES = {band: 1100e6 * 0.93 ** band for band in range(16)}
RISING  = pll.Ring.linear(CENTRES, 0.64)
FALLING = pll.Ring.linear(CENTRES, -0.64)
LPF     = pll.Filter(4.0e3, 110e-12, 8.5e-12)
DIVIDER = pll.Divider(latency=30)


# -----------------------------------------------------------------------------
# Ring direction
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("points, sign", [
    ([(0.6, 600e6), (0.9, 700e6), (1.2, 760e6)], direction.RISING),
    ([(1.2, 760e6), (0.6, 600e6), (0.9, 700e6)], direction.RISING),
    ([(0.6, 1274.6e6), (0.9, 784.1e6), (1.2, 278.8e6)], direction.FALLING),
    ([(0.9, 784.1e6), (0.6, 1274.6e6)], direction.FALLING),
])
def test_ring_direction_from_its_points(points, sign):
    assert direction.ring_direction(points) == sign


@pytest.mark.parametrize("points", [
    [],
    [(0.6, 600e6)],
    [(0.6, 600e6), (0.9, 700e6), (1.2, 650e6)],
    [(0.6, 600e6), (0.6, 700e6)],
    [(0.6, 600e6), (1.2, 600e6)],
    [(0.6, 600e6), (1.2, float("nan"))],
    [(0.6, 600e6), (1.2, -1.0)],
    [(0.6, 600e6), (1.2, "x")],
    [(0.6,), (1.2, 700e6)],
])
def test_ring_direction_refuses_garbled_points(points):
    with pytest.raises(ValueError):
        direction.ring_direction(points)


def test_table_direction_needs_every_band_the_same_way():
    rising = {0: ((0.6, 1.2), (700e6, 1000e6)), 1: ((0.6, 1.2), (650e6, 950e6))}
    falling = {band: (v, hz[::-1]) for band, (v, hz) in rising.items()}
    assert direction.table_direction(rising) == direction.RISING
    assert direction.table_direction(falling) == direction.FALLING
    with pytest.raises(ValueError, match="bands \\[0\\] rise"):
        direction.table_direction({0: rising[0], 1: falling[1]})
    with pytest.raises(ValueError):
        direction.table_direction({})


@pytest.mark.parametrize("sign, fast, slow, level", [
    (direction.RISING, 1.2, 0.6, 0b01),
    (direction.FALLING, 0.6, 1.2, 0b10),
])
def test_edges_and_controller_level_follow_the_direction(sign, fast, slow, level):
    assert direction.fast_edge(sign, (0.6, 1.2)) == fast
    assert direction.slow_edge(sign, (0.6, 1.2)) == slow
    assert direction.slower_level(sign) == level


@pytest.mark.parametrize("value", [0, 2, True, None, "1"])
def test_edges_refuse_a_garbled_direction(value):
    with pytest.raises(ValueError):
        direction.fast_edge(value, (0.6, 1.2))
    with pytest.raises(ValueError):
        direction.slower_level(value)


# -----------------------------------------------------------------------------
# Pump polarity from the macro netlist
# -----------------------------------------------------------------------------
def test_macro_pump_is_straight_today():
    assert direction.macro_polarity() == direction.STRAIGHT


def test_crossed_pump_reads_crossed():
    assert direction.macro_polarity(CROSSED) == direction.CROSSED


def macro(old, new):
    text = direction.MACRO.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new", [
    ("xcp  vdd vss pump_en up upb dn dnb", "xcp  vdd vss pump_en up upb up upb"),
    ("xcp  vdd vss pump_en up upb dn dnb", "xcp  vdd vss pump_en dn upb up dnb"),
    ("xcp  vdd vss pump_en up upb dn dnb", "xcp  vdd vss pump_en up dnb dn upb"),
    ("xpfd vdd vss pfd_rst ref fb up upb dn dnb pfd", "xpfd vdd vss pfd_rst ref fb up upb dn dnb nopfd"),
    ("xpfd vdd vss pfd_rst ref fb up upb dn dnb pfd", "xpfd vdd vss pfd_rst ref fb up pfd"),
    (".subckt jujumerge", ".subckt nomacro"),
])
def test_garbled_macro_fails(old, new):
    with pytest.raises(ValueError):
        direction.pump_polarity(macro(old, new))


def test_second_pump_fails():
    text = macro("xlpf vctrl vc1 vss lpf", "xlpf vctrl vc1 vss lpf\nxcp2 vdd vss pump_en up upb dn "
                 "dnb icp[4] icp[3] icp[2] icp[1] icp[0] ib_cp vctrl vc1 preset plevel[1] "
                 "plevel[0] cpump")
    with pytest.raises(ValueError, match="2 cpump"):
        direction.pump_polarity(text)


def test_missing_macro_fails(tmp_path):
    with pytest.raises(ValueError, match="no macro netlist"):
        direction.macro_polarity(tmp_path / "none.spice")


@pytest.mark.parametrize("ring, pump, sign", [
    (direction.RISING, direction.STRAIGHT, 1),
    (direction.FALLING, direction.CROSSED, 1),
])
def test_loop_sign_of_matched_pumps(ring, pump, sign):
    assert direction.loop_sign(ring, pump) == sign


@pytest.mark.parametrize("ring, pump", [
    (direction.RISING, direction.CROSSED),
    (direction.FALLING, direction.STRAIGHT),
])
def test_pump_set_against_the_ring_is_refused(ring, pump):
    with pytest.raises(ValueError, match="positive feedback"):
        direction.loop_sign(ring, pump)


# -----------------------------------------------------------------------------
# Band search's level for the target
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("points, target, level, sign", [
    ([(0.6, 600e6), (0.9, 700e6), (1.2, 760e6)], 730e6, 1.05, direction.RISING),
    ([(0.6, 760e6), (0.9, 700e6), (1.2, 600e6)], 730e6, 0.75, direction.FALLING),
    ([(1.2, 600e6), (0.6, 760e6), (0.9, 700e6)], 650e6, 1.05, direction.FALLING),
])
def test_tune_level_in_both_directions(points, target, level, sign):
    assert plan.tune_level(points, target) == (pytest.approx(level), sign)


@pytest.mark.parametrize("target", [590e6, 770e6, 0.0, float("inf")])
def test_tune_level_refuses_a_target_outside_the_band(target):
    for points in ([(0.6, 600e6), (1.2, 760e6)], [(0.6, 760e6), (1.2, 600e6)]):
        with pytest.raises(ValueError):
            plan.tune_level(points, target)


def test_tune_level_refuses_a_band_that_turns():
    with pytest.raises(ValueError, match="one way"):
        plan.tune_level([(0.6, 600e6), (0.9, 800e6), (1.2, 700e6)], 650e6)


# -----------------------------------------------------------------------------
# Linear loop and averaged loop with the product of gain and polarity
# -----------------------------------------------------------------------------
FIRST_CUT = dict(icp=45e-6, n=24, r=4e3, c1=110e-12, c2=8.5e-12)


def test_falling_ring_with_crossed_pump_has_the_rising_loop():
    rising = loopfilter.phase_margin(kvco_hz=400e6, **FIRST_CUT)
    falling = loopfilter.phase_margin(kvco_hz=-400e6, polarity=-1, **FIRST_CUT)
    assert falling == rising
    assert loopfilter.bandwidth(kvco_hz=-400e6, polarity=-1, **FIRST_CUT) == \
        loopfilter.bandwidth(kvco_hz=400e6, **FIRST_CUT)
    assert loopfilter.loop_gain(-400e6, -1) == 400e6


@pytest.mark.parametrize("kvco, polarity", [(-400e6, 1), (400e6, -1), (0.0, 1), (400e6, 0),
                                            (400e6, True)])
def test_loop_of_the_wrong_sign_is_refused(kvco, polarity):
    with pytest.raises(ValueError):
        loopfilter.open_loop(1e6, FIRST_CUT["icp"], kvco, 24, 4e3, 110e-12, 8.5e-12,
                             polarity=polarity)
    with pytest.raises(ValueError):
        loopfilter.state_matrix(FIRST_CUT["icp"], kvco, 24, 4e3, 110e-12, 8.5e-12, polarity)


def test_averaged_step_is_the_same_for_a_mirrored_loop():
    times = np.arange(200) * 10e-9
    rising = loopfilter.step_response(35e-6, 400e6, 23, 4e3, 110e-12, 8.5e-12,
                                      [1e-9, 0, 0], times)
    falling = loopfilter.step_response(35e-6, -400e6, 23, 4e3, 110e-12, 8.5e-12,
                                       [1e-9, 0, 0], times, polarity=-1)
    assert falling == pytest.approx(rising, abs=1e-18)
    up = loopfilter.slow_mode_preset(35e-6, 400e6, 23, 4e3, 110e-12, 8.5e-12, 1e-9)
    down = loopfilter.slow_mode_preset(35e-6, -400e6, 23, 4e3, 110e-12, 8.5e-12, 1e-9, -1)
    assert down == pytest.approx(-up, rel=1e-9)


def test_loop_figures_and_pump_codes_take_the_polarity():
    args = (24, 35e-6, 35e-6)
    rest = (800e6, 4e3, 110e-12, 8.5e-12)
    assert pll.loop_figures(*args, -500e6, *rest, polarity=-1) == \
        pll.loop_figures(*args, 500e6, *rest)
    with pytest.raises(ValueError):
        pll.loop_figures(*args, -500e6, *rest)
    assert pll.pump_codes({16: -400e6, 24: -500e6}, polarity=-1) == \
        pll.pump_codes({16: 400e6, 24: 500e6})
    with pytest.raises(ValueError):
        pll.pump_codes({16: -400e6, 24: -500e6})


def test_jitter_loop_takes_the_polarity():
    common = dict(n=24, icp=32.8e-6, r=4e3, c1=110.9e-12, c2=3.64e-12, lag=3e-9)
    f = np.logspace(4, 8, 20)
    rising = jitter.Loop(kvco_hz=563e6, **common)
    falling = jitter.Loop(kvco_hz=-563e6, polarity=-1, **common)
    assert falling.high_pass(f) == pytest.approx(rising.high_pass(f), rel=1e-12)
    assert falling.resistor(f, 300.0) == pytest.approx(rising.resistor(f, 300.0), rel=1e-12)
    with pytest.raises(ValueError):
        jitter.Loop(kvco_hz=-563e6, **common).high_pass(f)


# -----------------------------------------------------------------------------
# Edge model: a falling ring with the pump crossed mirrors the rising loop
# -----------------------------------------------------------------------------
def test_falling_ring_tunes_and_extrapolates():
    assert FALLING.direction == direction.FALLING
    assert RISING.direction == direction.RISING
    assert FALLING.frequency(5, 0.7) == pytest.approx(RISING.frequency(5, 1.1))
    assert FALLING.tune(5, RISING.frequency(5, 1.1)) == pytest.approx(0.7)
    assert FALLING.tune(5, RISING.frequency(5, 1.3)) == pytest.approx(0.5)
    assert FALLING.gain(5, 0.9) == pytest.approx(-RISING.gain(5, 0.9))
    assert FALLING.frequency(5, 9.0) == pytest.approx(FALLING.frequency(5, 1.2) / 10)


def test_crossed_pump_swaps_the_detector_currents():
    straight = pll.Pump(up=40e-6, down=36e-6, overlap=150e-12, idle=2e-9)
    crossed = pll.Pump(up=36e-6, down=40e-6, overlap=150e-12, idle=-2e-9,
                       polarity=direction.CROSSED)
    assert crossed.detector_currents(0.9) == (40e-6, 36e-6)
    assert crossed.static_error(0.9) == pytest.approx(straight.static_error(0.9), rel=1e-12)
    assert crossed.charge(0.0, 1e-9, 0.9) == pytest.approx(-straight.charge(0.0, 1e-9, 0.9))
    assert crossed.idle_for(0.9, 30e-12) == pytest.approx(-straight.idle_for(0.9, 30e-12))
    with pytest.raises(ValueError):
        pll.Pump(up=36e-6, down=40e-6, overlap=150e-12, polarity=0)


@pytest.mark.parametrize("ring, polarity", [(RISING, direction.CROSSED),
                                            (FALLING, direction.STRAIGHT)])
def test_edge_loop_refuses_a_pump_against_the_ring(ring, polarity):
    pump = pll.Pump(up=35e-6, down=35e-6, overlap=150e-12, polarity=polarity)
    with pytest.raises(ValueError, match="positive feedback"):
        pll.EdgeLoop(ring, pump, LPF, DIVIDER)


def test_mirrored_loop_gives_the_same_step_response():
    straight = pll.Pump(up=40e-6, down=36e-6, overlap=150e-12)
    crossed = pll.Pump(up=36e-6, down=40e-6, overlap=150e-12, polarity=direction.CROSSED)
    rising = pll.step_response(RISING, straight, LPF, DIVIDER, band=4, n=23, step=1e-9,
                               cycles=200, settle=50)
    falling = pll.step_response(FALLING, crossed, LPF, DIVIDER, band=4, n=23, step=1e-9,
                                cycles=200, settle=50)
    assert rising[0] == pytest.approx(-1e-9, abs=30e-12)
    assert falling == pytest.approx(rising, abs=1e-15)


def test_falling_loop_pulls_vctrl_up_after_a_later_reference():
    crossed = pll.Pump(up=35e-6, down=35e-6, overlap=150e-12, polarity=direction.CROSSED)
    loop = pll.EdgeLoop.in_lock(FALLING, crossed, LPF, DIVIDER, band=4, n=23)
    controls = pll.Controls(band=4, n=23)
    for _ in range(50):
        loop.step(controls)
    before = loop.vctrl
    loop.shift_reference(1e-9)
    for _ in range(5):
        loop.step(controls)
    assert loop.vctrl > before + 1e-3


# -----------------------------------------------------------------------------
# Lag fit, divider's fastest ring, merge operating point, plant file
# -----------------------------------------------------------------------------
def lag_runs(gain, lag=5e-9, at=100e-9, volts=-0.01):
    base = 700e6
    held = np.arange(1, 300) / base
    stepped = []
    phase, t, dt = 0.0, 0.0, 1e-12
    while t < held[-1]:
        hz = base + (gain * volts * (1 - np.exp(-(t - at) / lag)) if t > at else 0.0)
        phase += hz * dt
        t += dt
        if phase >= len(stepped) + 1:
            stepped.append(t)
    return held, np.array(stepped)


@pytest.mark.parametrize("gain, sign", [(400e6, 1), (-400e6, -1)])
def test_control_lag_follows_the_direction(gain, sign):
    held, stepped = lag_runs(gain)
    found, lag = measure.control_lag(held, stepped, 100e-9, -0.01, 80e-9, sign)
    assert found == pytest.approx(gain, rel=0.02)
    assert lag == pytest.approx(5e-9, abs=0.5e-9)
    with pytest.raises(ValueError, match="against its direction"):
        measure.control_lag(held, stepped, 100e-9, -0.01, 80e-9, -sign)
    with pytest.raises(ValueError):
        measure.control_lag(held, stepped, 100e-9, -0.01, 80e-9, 0)


def run(period):
    return (period, None, None, None)


@pytest.mark.parametrize("runs, edge", [
    ({1.2: run(1 / 1039e6), 0.6: run(1 / 682e6)}, 1.2),
    ({1.2: run(1 / 279e6), 0.6: run(1 / 1275e6)}, 0.6),
    ({1.2: run(None), 0.6: run(1 / 1275e6)}, 0.6),
    ({1.2: run(1 / 1039e6), 0.6: run(None)}, 1.2),
])
def test_divider_fastest_ring_is_at_the_fast_edge(runs, edge):
    assert divider.fast_edge(runs) == edge


@pytest.mark.parametrize("runs", [
    {1.2: run(None), 0.6: run(None)},
    {1.2: run(1 / 700e6), 0.6: run(1 / 700e6)},
])
def test_divider_fastest_ring_fails_without_a_direction(runs):
    with pytest.raises(BenchError):
        divider.fast_edge(runs)


def test_merge_operating_point_of_the_rising_ring():
    gain, vctrl = merge.operating_point((0.84, 0.96), (760e6, 790e6), 770e6)
    assert gain == pytest.approx(250e6)
    assert vctrl == pytest.approx(0.88)


def test_merge_operating_point_refuses_a_falling_ring_on_a_straight_pump():
    with pytest.raises(BenchError, match="positive feedback"):
        merge.operating_point((0.84, 0.96), (790e6, 760e6), 770e6)
    with pytest.raises(BenchError):
        merge.operating_point((0.84, 0.96), (790e6, 790e6), 770e6)


def test_plant_file_keeps_the_polarity(tmp_path):
    falling = tmp_path / "bands.csv"
    lines = []
    for line in plant.BAND_TABLE.read_text().splitlines():
        fields = line.split(",")
        if len(fields) == 5 and fields[0].isdigit():
            fields = [fields[0], fields[1], fields[4], fields[3], fields[2]]
        lines.append(",".join(fields))
    falling.write_text("\n".join(lines) + "\n")
    pump = pll.Pump(up=35e-6, down=35e-6, overlap=150e-12, polarity=direction.CROSSED)
    path = tmp_path / "plant.json"
    plant.write_parameters(path, falling, pump, LPF, {n: 20.0 for n in range(16, 25)}, 1.8)
    built = plant.Plant.from_file(path)
    assert built.ring.direction == direction.FALLING
    assert built.loop.pump.polarity == direction.CROSSED
    straight = dataclasses.replace(pump, polarity=direction.STRAIGHT)
    plant.write_parameters(path, falling, straight, LPF, {n: 20.0 for n in range(16, 25)}, 1.8)
    with pytest.raises(plant.PlantError, match="positive feedback"):
        plant.Plant.from_file(path)
    path.write_text(path.read_text().replace('"polarity": 1', '"polarity": "up"'))
    with pytest.raises(plant.PlantError):
        plant.Plant.from_file(path)


# -----------------------------------------------------------------------------
# Read windows for a slow ring
# -----------------------------------------------------------------------------
def test_vco_second_read_is_sized_from_the_first():
    import vco

    assert vco.long_stop(np.array([31e-9, 36e-9, 41e-9])) == pytest.approx(57e-9)
    assert vco.long_stop(np.array([31e-9])) == pytest.approx(30e-9 + 4.5 * 1.2 / 150e6)
    assert vco.long_stop(np.array([])) == pytest.approx(30e-9 + 4.5 * 1.2 / 150e6)


def test_loop_reads_a_slow_point_again_only_when_short():
    import loop

    lines = loop.longer_read(3, 10, 40e-9, "2e-11")
    assert "rise=last" in lines[2] and lines[2].startswith("meas tran final_3")
    assert lines[4] == "let stop_3 = 4.0000e-08 + 12.5 * spacing_3"
    assert lines[5] == "if final_3 - probe_3 < 9.5 * spacing_3"
    assert lines[-2:] == ["tran 5p $&stop_3 0 2e-11", "end"]
