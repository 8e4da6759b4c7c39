# =============================================================================
# test_ctrl.py -- controller synthesis, reset test and bench readers
# =============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))

import logic  # noqa: E402
import plant  # noqa: E402
import synth  # noqa: E402


# -----------------------------------------------------------------------------
# Synthesis
# -----------------------------------------------------------------------------
def test_controller_synthesises_without_latch():
    result = synth.synthesise()
    assert result.latches == 0
    assert result.problems == 0
    assert result.warnings == 0
    assert 400 < result.cells < 4000
    assert 80 < result.flops < 300


def test_latch_is_counted():
    result = synth.synthesise([CASES / "latch.sv"], "latch_case")
    assert result.latches == 2


def test_synthesis_of_garbled_source_fails():
    with pytest.raises(synth.SynthError):
        synth.synthesise([CASES / "garbled.sv"], "garbled_case")


def test_synthesis_of_missing_source_fails():
    with pytest.raises(synth.SynthError):
        synth.synthesise([CASES / "no_such_file.sv"], "jm_ctrl")


# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------
def test_controller_has_no_unknown_output_after_reset(tmp_path):
    assert logic.reset_unknown_bits(tmp_path) == 0


def test_unknown_output_bits_are_counted(tmp_path):
    assert logic.reset_unknown_bits(tmp_path, sources=[CASES / "reset_unknown.sv"]) == 13


def test_reset_test_without_its_source_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.reset_unknown_bits(tmp_path, sources=[CASES / "no_such_file.sv"])


@pytest.mark.parametrize("text", ["", "reset_unknown_bits = \n",
                                  "reset_unknown_bits = 0\nreset_unknown_bits = 0\n"])
def test_reset_figure_must_be_printed_once(text):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)


def test_reset_figure_is_read():
    assert logic.parse_reset("VCD info\nreset_unknown_bits = 7\n") == 7


# -----------------------------------------------------------------------------
# Case results
# -----------------------------------------------------------------------------
def test_passing_cases_are_read():
    assert logic.case_results(CASES / "results_pass.xml") == [
        ("cold_lock_n16", True), ("cold_lock_n20", True)]


def test_failed_and_skipped_cases_count_as_failures():
    assert logic.case_results(CASES / "results_mixed.xml") == [
        ("cold_lock_n16", True), ("ring_too_slow_fails", False), ("reset_in_search", False)]


def test_case_labels_hold_no_equals_sign():
    assert logic.label("relock/start=16/target=17") == "relock_start16_target17"


@pytest.mark.parametrize("name", ["results_empty.xml", "results_garbled.xml", "no_such_file.xml"])
def test_unusable_results_fail(name):
    with pytest.raises(logic.LogicError):
        logic.case_results(CASES / name)


# -----------------------------------------------------------------------------
# Plant
# -----------------------------------------------------------------------------
def test_band_table_is_read():
    table = plant.read_bands()
    assert sorted(table) == list(range(16))
    assert table[0] == ((0.6, 1.2), (681.86e6, 1039.25e6))
    assert table[15][1][0] == pytest.approx(318.132e6)


def test_band_table_scales():
    assert plant.read_bands(scale=0.5)[0][1][1] == pytest.approx(519.625e6)


@pytest.mark.parametrize("name", ["bands_short.csv", "bands_reversed.csv", "no_such_file.csv",
                                  "results_pass.xml"])
def test_unusable_band_table_fails(name):
    with pytest.raises(plant.PlantError):
        plant.read_bands(CASES / name)


def test_plant_maps_preset_levels_and_pump():
    macro = plant.Plant()
    outputs = plant.Outputs(en=1, preset=1, plevel=0b10, pump_en=1, pfd_rst=1,
                            div_start=1, n=20, band=5, icp=14)
    controls = macro.controls(outputs)
    assert controls.level == pytest.approx(2 / 3)
    assert controls.preset and controls.counters and not controls.pump
    outputs.plevel = 0b01
    assert macro.controls(outputs).level == pytest.approx(1 / 3)
    outputs.plevel = 0b11
    with pytest.raises(plant.PlantError):
        macro.controls(outputs)


def test_plant_gives_feedback_near_100_mhz_at_the_channel():
    macro = plant.Plant()
    band, n = 5, 20
    outputs = plant.Outputs(en=1, preset=1, plevel=0, pump_en=0, pfd_rst=1,
                            div_start=1, n=n, band=band, icp=14)
    for _ in range(100):
        macro.step(outputs)
    edges = []
    for _ in range(40):
        edges += macro.step(outputs)
    # Preset settled at VDD/2 in band 5: ring near 668.6 MHz, fb = 3 f / N
    expected = 3 * macro.ring.frequency(band, 0.9) / n
    rate = (len(edges) - 1) / (edges[-1] - edges[0])
    assert rate == pytest.approx(expected, rel=0.01)
    assert 95e6 < rate < 105e6


def test_phase_error_is_the_mean_of_the_last_cycles():
    macro = plant.Plant()
    macro.errors.extend([5e-12] * 10 + [1e-12] * 3 + [3e-12])
    assert macro.phase_error(4) == pytest.approx(1.5e-12)
    assert macro.phase_error(14) == pytest.approx(4.0e-12)


def test_phase_error_without_one_edge_a_cycle_is_nan():
    macro = plant.Plant()
    macro.errors.extend([1e-12, float("nan"), 1e-12])
    assert math.isnan(macro.phase_error(3))
    assert math.isnan(macro.phase_error(8))
