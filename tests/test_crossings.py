# =============================================================================
# test_crossings.py -- output reading and table of the crossing runs
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases"


def parse(name, bench="outbuf", crossing="ss_cold"):
    return crossings.parse_output((CASES / name).read_text(), bench, crossing)


# -----------------------------------------------------------------------------
# Printed output
# -----------------------------------------------------------------------------
def test_deck_run_known_answer():
    run = parse("crossings_outbuf.log")
    assert run.failure == ""
    assert run.figures == {"vsup": "1.71", "rise_t": "7.1213e-09..1.836e-08",
                           "fall_t": "7.7386e-09..1.898e-08", "stop_t": "1.9607e-08",
                           "duty_pct": "52.239"}
    assert run.rows == {"duty_cycle": "met"}


def test_crashed_run_is_a_failure():
    run = parse("crossings_d2s_crash.log", "d2s")
    assert run.figures == {}
    assert run.failure == "exit 1, d2s_sample1: 11 rising edges after settling, 12 needed"
    assert run.rows == {"d2s_spread": "not measured"}


def test_missed_and_unmeasured_rows():
    run = parse("crossings_pump_missed.log", "pump", "ff_hot_low")
    assert run.figures == {"mismatch_pct": "12.5", "icp_ua": "35.1"}
    assert run.rows == {"pump_mismatch": "missed", "dead_zone": "not measured"}


@pytest.mark.parametrize("name", ["crossings_garbled_row.log", "crossings_garbled_result.log",
                                  "crossings_twice.log"])
def test_garbled_output_is_a_failure(name):
    run = parse(name)
    assert run.failure
    assert run.figures == {}


@pytest.mark.parametrize("text", ["", "Traceback (most recent call last):\n  oops\n"])
def test_no_result_line_is_a_failure(text):
    assert crossings.parse_output(text, "vco", "ss_cold").failure == \
        "printed 0 result lines where one is due"


def test_other_run_heading_is_not_taken():
    text = (CASES / "crossings_outbuf.log").read_text()
    assert crossings.parse_output(text, "outbuf", "ss_hot_high").failure


# -----------------------------------------------------------------------------
# Rows, CPU and table
# -----------------------------------------------------------------------------
def test_rows_follow_the_include():
    rows = crossings.read_rows(CASES / "crossings_config.toml")
    assert rows == {"pump.mismatch_pct": ["pump_mismatch", "mismatch_tight"],
                    "pump.deadzone_ps": ["dead_zone"]}


def test_missing_config_fails():
    with pytest.raises(FileNotFoundError):
        crossings.read_rows(CASES / "crossings_none.toml")


def test_more_figures_than_printed():
    run = parse("crossings_pump_more.log", "pump")
    assert run.figures == {"q_zero0": "-3.0481e-17", "deadzone_ps": "1..3"}
    assert run.printed == 4


def test_figures_of_the_run_log():
    run = parse("crossings_pump_more.log", "pump")
    run = crossings.read_figures(run, (CASES / "crossings_pump_run.log").read_text())
    assert run.failure == ""
    assert run.figures == {"q_zero0": "-3.0481e-17", "deadzone_ps": "1..3",
                           "mismatch_pct": "4.5", "icp_ua": "35"}


@pytest.mark.parametrize("change", [
    ("icp_ua = 35\n", ""),
    ("deadzone_ps = 1\n", ""),
    ("deadzone_ps = 3\n", "deadzone_ps = 2\n"),
    ("q_zero0             =  -3.04813e-17", "q_zero0 = 3.04813e-17"),
    ("icp_ua = 35\n", "icp_ua = 35\nextra_mv = 2\n")])
def test_run_log_that_disagrees_is_a_failure(change):
    text = (CASES / "crossings_pump_run.log").read_text()
    assert change[0] in text
    run = crossings.read_figures(parse("crossings_pump_more.log", "pump"),
                                 text.replace(*change))
    assert run.failure.startswith("the run log holds")


@pytest.mark.parametrize("values, text", [
    ([3.0, 1.0], "1..3"), ([1.0, 3.0], "1..3"), ([52.2395], "52.239"), ([-100.0, -100.0], "-100")])
def test_value_text_in_both_orders(values, text):
    assert crossings.value_text(values) == text


@pytest.mark.parametrize("printed, values, answer", [
    ("1..3", [3.0, 2.0, 1.0], True), ("1..3", [1.0, 2.5], False), ("3..1", [1.0, 3.0], False),
    ("52.239", [52.2395], True), ("52.3", [52.2395], False), ("nan", [1.0], False)])
def test_agrees(printed, values, answer):
    assert crossings.agrees(printed, values) is answer


@pytest.mark.parametrize("name, text, cpu", [
    ("command.log", "note\nCPU time of the bench: 17 s\n", "17"),
    ("run.log", "Total analysis time (seconds) = 3.70101\n"
                "Total analysis time (seconds) = 3.70101\n", "3.70101"),
    ("run.log", "Error: no such vector\n", "none")])
def test_log_and_cpu_known_answers(tmp_path, name, text, cpu):
    (tmp_path / name).write_text(text)
    assert crossings.read_log(tmp_path) == (text, cpu)


def test_log_of_a_missing_folder():
    assert crossings.read_log(CASES / "no_such_run") == ("", "none")


def test_table_of_missed_run():
    run = parse("crossings_pump_missed.log", "pump", "ff_hot_low")
    rows = crossings.read_rows(CASES / "crossings_config.toml")
    lines = crossings.table_lines("ff_hot_low", "pump", run, rows, "88")
    assert lines == [
        ("ff_hot_low", "pump", "mismatch_pct", "12.5", "pump_mismatch missed"),
        ("ff_hot_low", "pump", "icp_ua", "35.1", "no row"),
        ("ff_hot_low", "pump", "deadzone_ps", "none", "dead_zone not measured"),
        ("ff_hot_low", "pump", "cpu_s", "88", "no row")]
    assert [crossings.failed(line) for line in lines] == [True, False, True, False]


def test_table_of_crashed_run():
    run = parse("crossings_d2s_crash.log", "d2s")
    lines = crossings.table_lines("ss_cold", "d2s", run, {"d2s.spread_ps": ["d2s_spread"]}, "17")
    assert lines[0][2:] == ("run", "none", f"crashed, {run.failure}")
    assert lines[1] == ("ss_cold", "d2s", "spread_ps", "none", "d2s_spread not measured")
    assert all(crossings.failed(line) for line in lines[:2])


def test_rst_table_keeps_rows_crashes_and_cpu():
    lines = [("ss_cold", "d2s", "run", "none", "crashed, exit 1, no edges after settling"),
             ("ss_cold", "outbuf", "vsup", "1.71", "no row"),
             ("ss_cold", "outbuf", "duty_pct", "52.239", "duty_cycle met"),
             ("ss_cold", "outbuf", "cpu_s", "3.7", "no row")]
    assert crossings.rst_table(lines) == [
        "========  ======  ========  ======  ==============",
        "Crossing  Bench   Figure    Value   Verdict",
        "========  ======  ========  ======  ==============",
        "ss_cold   d2s     run       none    crashed, exit 1, no edges after settling",
        "ss_cold   outbuf  duty_pct  52.239  duty_cycle met",
        "ss_cold   outbuf  cpu_s     3.7     no row",
        "========  ======  ========  ======  =============="]


def test_extracted_cells(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for name in ("bias.schematic.spice", "vco_core.spice", "d2s.schematic.spice"):
        (netlists / name).write_text("")
    assert crossings.extracted_cells(tmp_path) == {"vco_core"}
    assert crossings.extracted_cells(tmp_path / "none") == set()


@pytest.mark.parametrize("extracted, text", [
    (set(), "on the schematic of every cell"),
    ({"vco_core"}, "on the extracted vco_core and the schematic of every other cell")])
def test_netlist_text(extracted, text):
    assert crossings.netlist_text(extracted) == text


# -----------------------------------------------------------------------------
# Datasheet markers
# -----------------------------------------------------------------------------
def test_rewrite_replaces_between_markers(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"before\n{crossings.BEGIN}\nold\n{crossings.END}\nafter\n")
    crossings.rewrite(sheet, "new")
    assert sheet.read_text() == f"before\n{crossings.BEGIN}\n\nnew\n\n{crossings.END}\nafter\n"


@pytest.mark.parametrize("text", [
    "no markers\n",
    f"{crossings.END}\n{crossings.BEGIN}\n",
    f"{crossings.BEGIN}\n{crossings.BEGIN}\n{crossings.END}\n",
    f"{crossings.BEGIN}\nno end\n"])
def test_rewrite_refuses_bad_markers(tmp_path, text):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(text)
    with pytest.raises(ValueError):
        crossings.rewrite(sheet, "new")
    assert sheet.read_text() == text


def test_rerun_pairs_keep_their_order_of_naming():
    pairs = [("vco", "ss_cold"), ("d2s", "ss_cold"), ("d2s", "tt_hot")]
    assert crossings.rerun_pairs(pairs, ["tt_hot.d2s", "ss_cold.vco"]) == [
        ("d2s", "tt_hot"), ("vco", "ss_cold")]


@pytest.mark.parametrize("name", ["tt_hot.vco", "d2s.tt_hot", "nokit.d2s", ""])
def test_rerun_of_an_unknown_pair_fails(name):
    with pytest.raises(ValueError):
        crossings.rerun_pairs([("d2s", "tt_hot")], [name])
