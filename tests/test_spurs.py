# =============================================================================
# test_spurs.py -- merge log reading and tables of the spur cost generator
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import spurs  # noqa: E402

GOOD = (ROOT / "tests" / "cases" / "spurs_tt.log").read_text()
CELLS = "* The cells of bench merge\n* vco_core, extracted by Magic\n* bias\n"


def run_folder(tmp_path, corner="tt", log=GOOD, cells=CELLS):
    folder = tmp_path / "spec" / "merge" / corner
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "command.log").write_text(log)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    return folder


def replaced(old, new):
    assert old in GOOD
    return GOOD.replace(old, new)


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def test_known_log():
    overlap, cpu, channels = spurs.parse_log(GOOD, "tt")
    assert (overlap, cpu) == (150.0, 11.2)
    assert [channel.n for channel in channels] == [22, 24]
    first = channels[0]
    assert (first.up_ua, first.down_ua) == (30.27, 31.13)
    assert (first.sideband_dbc, first.merged_dbc, first.plain_dbc) == (-78.7, -117.2, -117.6)
    assert (first.sideband_at, first.merged_at, first.plain_at) == (33.3, 100.0, 33.3)
    assert (first.merged_mhz, first.plain_mhz) == (1.913, 0.790)
    assert (first.merged_deg, first.plain_deg) == (65.9, 50.1)
    assert first.cost_db == 38.9


def test_corner_folder_names_its_extracted_cells(tmp_path):
    result = spurs.read_corner(run_folder(tmp_path), "tt")
    assert result.extracted == ("vco_core",)
    assert spurs.netlist_text(result.extracted) == "extracted vco_core, schematic elsewhere"
    assert spurs.netlist_text(()) == "schematic"


@pytest.mark.parametrize("missing", ["log", "cells"])
def test_missing_files_fail(tmp_path, missing):
    folder = run_folder(tmp_path, **{missing: None})
    with pytest.raises(ValueError, match="missing"):
        spurs.read_corner(folder, "tt")


@pytest.mark.parametrize("log", [
    "",
    replaced("merging costs 38.9 dB", "merging costs nan dB"),
    replaced("divide-by-N loop 0.790 MHz 50.1 deg, ", ""),
    replaced("spur cost against divide-by-N at tt: detector overlap 150.0 ps, 11.2 s CPU\n", ""),
    GOOD + "spur cost against divide-by-N at tt: detector overlap 150.0 ps, 11.2 s CPU\n",
    replaced("at tt: detector", "at ss: detector"),
    replaced("up 30.27 uA dn 31.13 uA", "up 30.27 uA"),
    replaced("sideband N 24:", "sideband N 23:"),
    replaced("merging costs 38.9 dB", "merging costs 39.9 dB"),
    replaced("-117.6 dBc at 33.3 MHz", "-117.6 dBc at 100.0 MHz"),
    GOOD + GOOD.splitlines()[4] + "\n",
    GOOD + "error: N 23: fb never rises\n"])
def test_garbled_or_failed_logs_fail(log):
    with pytest.raises(ValueError):
        spurs.parse_log(log, "tt")


def test_cost_within_rounding_passes():
    log = replaced("merging costs 38.9 dB", "merging costs 39.0 dB")
    assert spurs.parse_log(log, "tt")[2][0].cost_db == 39.0


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------
def test_table_of_a_corner(tmp_path):
    result = spurs.read_corner(run_folder(tmp_path), "tt")
    lines = spurs.corner_lines(result, "a test run")
    sentence = " ".join(lines[:lines.index("")])
    assert sentence.startswith("The table below gives the model's figures on the blocks that "
                               "the merge bench simulated at tt in a test run (extracted "
                               "vco_core, schematic elsewhere).")
    assert "150.0 ps" in sentence and "11.2 s of CPU" in sentence
    assert all(len(line) <= spurs.WIDTH for line in lines[:lines.index("")])
    rules = [index for index, line in enumerate(lines) if line.startswith("==")]
    assert len(rules) == 3 and lines[rules[0]] == lines[rules[1]] == lines[rules[2]]
    row = lines[rules[1] + 1].split("  ")
    cells = [cell.strip() for cell in row if cell.strip()]
    assert cells == ["22", "30.27, 31.13 uA", "-78.7 dBc", "-117.2 dBc", "-117.6 dBc",
                     "38.9 dB", "1.913, 0.790 MHz", "65.9°, 50.1°"]
    assert lines[rules[0] + 2].split()[:3] == ["33.3", "MHz", "100.0"]


def test_rows_stay_inside_their_columns():
    table = spurs.rst_table([["N", "Value"]], [["22", "a long cell"], ["100", "b"]])
    assert table[0] == "===  ==========="
    assert table[3] == "22   a long cell"
    assert table[4] == "100  b"


def test_datasheet_rewritten_between_markers(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run_folder(run)
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"before\n{spurs.BEGIN}\nold\n{spurs.END}\nafter\n")
    monkeypatch.setattr(sys, "argv", ["spurs.py", "--run", str(run), "--corners", "tt",
                                      "--name", "a test run", "--datasheet", str(sheet)])
    assert spurs.main() == 0
    text = sheet.read_text()
    assert "old" not in text and "a test run" in text
    assert text.startswith(f"before\n{spurs.BEGIN}\n\nThe table") and text.endswith(
        f"{spurs.END}\nafter\n")


def test_missing_corner_fails_and_leaves_the_datasheet(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run_folder(run)
    sheet = tmp_path / "sheet.rst"
    text = f"before\n{spurs.BEGIN}\nold\n{spurs.END}\nafter\n"
    sheet.write_text(text)
    monkeypatch.setattr(sys, "argv", ["spurs.py", "--run", str(run),
                                      "--datasheet", str(sheet)])
    assert spurs.main() == 1
    assert sheet.read_text() == text
