# =============================================================================
# test_results.py -- worst figure and table of the README generator
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import results  # noqa: E402

UPPER = {"name": "lock_tt", "max": 10}
LOWER = {"name": "band_overlap", "min": 15}
BOTH = {"name": "duty_cycle", "min": 45, "max": 55}


def test_worst_of_upper_limit_is_largest_in_both_orders():
    values = [("tt", 3.0, "schematic"), ("ss", 8.0, "schematic")]
    assert results.worst(UPPER, values)[:2] == ("ss", 8.0)
    assert results.worst(UPPER, values[::-1])[:2] == ("ss", 8.0)


def test_worst_of_lower_limit_is_smallest_in_both_orders():
    values = [("tt", 40.0, "schematic"), ("ff", 20.0, "schematic")]
    assert results.worst(LOWER, values)[:2] == ("ff", 20.0)
    assert results.worst(LOWER, values[::-1])[:2] == ("ff", 20.0)


def test_worst_of_window_is_nearest_edge():
    values = [("tt", 50.0, "schematic"), ("ss", 46.0, "schematic"), ("ff", 53.0, "schematic")]
    assert results.worst(BOTH, values)[:2] == ("ss", 46.0)
    assert results.worst(BOTH, values[::-1])[:2] == ("ss", 46.0)


def test_margin_sign_outside_limit():
    assert results.margin(UPPER, 12.0) == pytest.approx(-2.0)
    assert results.margin(LOWER, 20.0) == pytest.approx(5.0)


def test_missing_values_give_none_and_nan_fails():
    assert results.worst(UPPER, []) is None
    with pytest.raises(ValueError):
        results.worst(UPPER, [("tt", float("nan"), "schematic")])


def test_values_file_must_exist_and_parse(tmp_path):
    with pytest.raises(ValueError):
        results.read_values(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nlock_tt,tt,abc,ps,schematic\n")
    with pytest.raises(ValueError):
        results.read_values(garbled)
    short = tmp_path / "short.csv"
    short.write_text("row,value\nlock_tt,3\n")
    with pytest.raises(ValueError):
        results.read_values(short)


def test_table_marks_pending_and_met():
    rows = [UPPER, LOWER]
    values = {"lock_tt": [("tt", 4.0, "schematic")], "band_overlap": [("tt", 9.0, "schematic")]}
    items = {"lock_tt": {"status": "pass"}, "band_overlap": {"status": "fail"}}
    lines = results.table(rows, values, items, {"jujumerge:spec:band_overlap"})
    assert "| lock_tt | at most 10 | 4 |" in lines[2] and "| met |" in lines[2]
    assert "| pending |" in lines[3]


def test_extracted_cells_named_from_the_run(tmp_path):
    row = {"name": "band_high", "figure": "vco.fmax_mhz", "min": 800}
    run = tmp_path / "spec" / "vco" / "ss"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* bias, schematic\n* vco_core, extracted by Magic\n")
    assert results.extracted_cells(tmp_path, row, "ss") == ["vco_core"]
    lines = results.table([row], {"band_high": [("ss", 825.0, "schematic")]}, {}, set(), tmp_path)
    assert lines[-1].endswith("| schematic, vco_core extracted |")


def test_extracted_cells_need_the_run_listing(tmp_path):
    row = {"name": "band_high", "figure": "vco.fmax_mhz", "min": 800}
    (tmp_path / "spec" / "vco").mkdir(parents=True)
    with pytest.raises(ValueError, match="missing"):
        results.extracted_cells(tmp_path, row, "tt")
    area = {"name": "area", "figure": "vco_core.area_um2"}
    assert results.extracted_cells(tmp_path, area, "tt") == []


def test_sample_places_name_their_run_folders():
    assert results.run_folder("ss sample 26") == "ss_sample_26"
    assert results.run_folder("ss, 3sigma of 30 samples") == "ss_sample_1"
    assert results.run_folder("ff") == "ff"


def test_extracted_cells_of_a_sampled_row(tmp_path):
    row = {"name": "spacing_error", "figure": "merge.spacing_ps", "max": 25}
    run = tmp_path / "spec" / "merge" / "ss_sample_1"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* vco_core, extracted by Magic\n")
    assert results.extracted_cells(tmp_path, row, "ss, 3sigma of 30 samples") == ["vco_core"]
    with pytest.raises(ValueError, match="missing"):
        results.extracted_cells(tmp_path, row, "ss sample 2")
