# =============================================================================
# test_flow.py -- report reading of the controller's flow bench
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------
def test_setup_known_answer_is_the_violated_path():
    assert run.worst_slack(case("flow_setup_slow.rpt"), "max") == pytest.approx(-1.5752)


def test_hold_known_answer():
    assert run.worst_slack(case("flow_hold_fast.rpt"), "min") == pytest.approx(0.1211)


@pytest.mark.parametrize("setup, hold, worst", [
    ("flow_setup_slow.rpt", "flow_hold_slow.rpt", -1.5752),
    ("flow_setup_fast.rpt", "flow_hold_fast.rpt", 0.1211),
])
def test_corner_takes_the_worse_of_setup_and_hold(setup, hold, worst):
    assert run.corner_slack(case(setup), case(hold)) == pytest.approx(worst)


def test_hold_report_is_refused_as_setup():
    with pytest.raises(run.FlowError, match="holds the worst slack of min"):
        run.corner_slack(case("flow_hold_fast.rpt"), case("flow_hold_slow.rpt"))


def test_setup_report_is_refused_as_hold():
    with pytest.raises(run.FlowError, match="holds the worst slack of max"):
        run.corner_slack(case("flow_setup_fast.rpt"), case("flow_hold_as_setup.rpt"))


@pytest.mark.parametrize("name, message", [
    ("flow_setup_sign.rpt", "marked VIOLATED"),
    ("flow_setup_disagree.rpt", "disagrees"),
    ("flow_setup_untimed.rpt", "nothing was timed"),
    ("flow_derate_early.sdc", "no design-wide late derate"),
    ("flow_derate_cells.sdc", "on net delays"),
    ("flow_derate_garbled.sdc", "not a number"),
])
def test_inconsistent_or_incomplete_reports_raise(name, message):
    read = run.derate_pct if name.endswith(".sdc") else lambda text: run.worst_slack(text, "max")
    with pytest.raises(run.FlowError, match=message):
        read(case(name))


def test_report_without_worst_line_raises():
    text = case("flow_setup_slow.rpt").replace("worst slack max -1.5752", "")
    with pytest.raises(run.FlowError, match="found 0"):
        run.worst_slack(text, "max")


def test_report_without_paths_raises():
    with pytest.raises(run.FlowError, match="no path"):
        run.worst_slack("worst slack max 0.5000\n", "max")


def test_clean_constraint_check_passes():
    run.check_constraints("\n")


def test_untimed_port_fails_the_constraint_check():
    with pytest.raises(run.FlowError, match="missing set_input_delay"):
        run.check_constraints(case("flow_check.rpt"))


# -----------------------------------------------------------------------------
# Violations
# -----------------------------------------------------------------------------
def test_clean_route_counts_zero():
    assert run.route_violations("", case("flow_route.log")) == 0


def test_route_counts_its_report_entries():
    assert run.route_violations(case("flow_route_drc.rpt"), case("flow_route_two.log")) == 2


def test_route_report_and_log_must_agree():
    with pytest.raises(run.FlowError, match="router counted 0"):
        run.route_violations(case("flow_route_drc.rpt"), case("flow_route.log"))


def test_route_log_without_count_raises():
    with pytest.raises(run.FlowError, match="no violation count"):
        run.route_violations("", case("flow_route_cut.log"))


@pytest.mark.parametrize("name, nets", [("flow_timing.log", 0), ("flow_timing_antenna.log", 3)])
def test_antenna_nets_known_answer(name, nets):
    assert run.antenna_violations(case(name)) == nets


def test_missing_antenna_count_raises():
    with pytest.raises(run.FlowError, match="found 0"):
        run.antenna_violations(case("flow_route_cut.log"))


# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------
def test_derate_known_answer():
    assert run.derate_pct(case("flow_applied.sdc")) == pytest.approx(5.0)


def test_derate_takes_the_smallest_margin():
    assert run.derate_pct(case("flow_derate_uneven.sdc")) == pytest.approx(2.0)


def test_sdc_without_derate_raises():
    with pytest.raises(run.FlowError):
        run.derate_pct("create_clock -name clk_ref -period 10.0000 [get_ports {clk_ref}]\n")


# -----------------------------------------------------------------------------
# Missing inputs
# -----------------------------------------------------------------------------
def test_missing_report_raises(tmp_path):
    with pytest.raises(run.FlowError, match="no report"):
        run.read(tmp_path / "slow_setup.rpt")


def test_missing_tool_fails_without_figures(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        run.main()
    assert stop.value.code == 1
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "is not on PATH" in output.err
