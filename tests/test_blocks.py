# =============================================================================
# test_blocks.py -- pump, detector and filter readings of the model's benches
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from benchlib import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Ports by name
# -----------------------------------------------------------------------------
def test_instance_follows_the_port_order():
    nets = {"vdd": "vdd", "vss": "0", "en": "vdd", "up": "u", "upb": "ub", "dn": "d",
            "dnb": "db", "icp": ["b4", "b3", "b2", "b1", "b0"], "ib": "ib", "vctrl": "v",
            "vc1": "v", "preset": "0"}
    line = blocks.instance(CASES / "blocks_cells.spice", "cpump", "xcp", nets)
    assert line == "xcp vdd 0 vdd u ub d db b4 b3 b2 b1 b0 ib v v 0 cpump"
    line = blocks.instance(CASES / "blocks_cells.spice", "lpf", "xf",
                           {"vctrl": "a", "vc1": "b", "vss": "0"})
    assert line == "xf a b 0 lpf"


def test_instance_refuses_a_missing_port_or_cell():
    with pytest.raises(BenchError):
        blocks.instance(CASES / "blocks_cells.spice", "lpf", "xf", {"vctrl": "a", "vss": "0"})
    with pytest.raises(BenchError):
        blocks.instance(CASES / "blocks_cells.spice", "pfd", "xp", {})


# -----------------------------------------------------------------------------
# Pump currents
# -----------------------------------------------------------------------------
def test_pump_currents_from_the_charges():
    points, up, down = blocks.read_currents(case("blocks_pump_good.log"), blocks.WINDOW_POINTS)
    assert points == list(blocks.WINDOW_POINTS)
    assert up == pytest.approx([36e-6] * 5, rel=1e-5)
    assert down == pytest.approx([34e-6] * 5, rel=1e-5)


@pytest.mark.parametrize("name", ["blocks_pump_swapped.log", "blocks_pump_short.log"])
def test_pump_currents_refuse_garbled_logs(name):
    with pytest.raises(BenchError):
        blocks.read_currents(case(name), blocks.WINDOW_POINTS)


# -----------------------------------------------------------------------------
# Detector overlap
# -----------------------------------------------------------------------------
def test_overlap_at_each_offset():
    overlaps = blocks.read_overlaps(case("blocks_overlap_good.log"))
    assert overlaps[0.0] == pytest.approx(140e-12, abs=0.01e-12)
    assert overlaps[1e-9] == pytest.approx(130e-12, abs=0.01e-12)
    assert overlaps[-1e-9] == pytest.approx(170e-12, abs=0.01e-12)


@pytest.mark.parametrize("name", ["blocks_overlap_swapped.log", "blocks_overlap_nan.log",
                                  "blocks_pump_good.log"])
def test_overlap_refuses_garbled_logs(name):
    with pytest.raises(BenchError):
        blocks.read_overlaps(case(name))


# -----------------------------------------------------------------------------
# Filter values
# -----------------------------------------------------------------------------
def test_filter_values_from_the_admittances():
    r, c1, c2 = blocks.read_filter(case("blocks_lpf_good.log"))
    assert r == pytest.approx(4.0e3, rel=1e-6)
    assert c1 == pytest.approx(110e-12, rel=1e-6)
    assert c2 == pytest.approx(8.5e-12, rel=1e-6)


@pytest.mark.parametrize("name", ["blocks_lpf_sign.log", "blocks_lpf_short.log",
                                  "blocks_overlap_good.log"])
def test_filter_refuses_garbled_logs(name):
    with pytest.raises(BenchError):
        blocks.read_filter(case(name))


def test_filter_refuses_values_that_move_with_frequency():
    lines = case("blocks_lpf_good.log").splitlines()
    moved = lines[1].replace("-6.911503838e-04", "-7.2e-04")
    with pytest.raises(BenchError):
        blocks.read_filter("\n".join([lines[0], moved]))


def test_filter_copies_apart_only_under_mismatch():
    # The second copy's R is 1 % lower, as a mismatch sample can draw it
    text = case("blocks_lpf_good.log").replace(
        "-5.340707511e-06 2.500000000e-04", "-5.340707511e-06 2.525000000e-04").replace(
        "-5.340707511e-05 2.500000000e-04", "-5.340707511e-05 2.525000000e-04")
    with pytest.raises(BenchError):
        blocks.read_filter(text)
    r, c1, c2 = blocks.read_filter(text, same_device=False)
    assert r == pytest.approx(4.0e3, rel=1e-6)
    assert c2 == pytest.approx(8.5e-12, rel=1e-6)


def test_pump_code_is_the_controllers():
    # The model and loop benches run one pump code, so the table must be flat
    import loop
    codes = set(blocks.benchlib.pump_codes().values())
    assert codes == {blocks.ICP_CODE} == {loop.ICP_CODE}
