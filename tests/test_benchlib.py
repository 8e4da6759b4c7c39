# =============================================================================
# test_benchlib.py -- environment, deck and ngspice helpers of the benches
# =============================================================================

import shutil
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from benches import benchlib
from model import plan


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n.param vdd=1.8\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt",
              "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": ""}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------
def test_environment_without_seed_has_no_mismatch(tmp_path):
    env = benchlib.signoff_environment(environment(tmp_path))
    assert env.vdd == 1.8 and env.corner == "tt"
    assert not env.mismatch


def test_environment_with_seed_is_a_sample(tmp_path):
    env = benchlib.signoff_environment(environment(tmp_path, SIGNOFF_SEED="7"))
    assert env.mismatch


@pytest.mark.parametrize("changes", [
    {"SIGNOFF_HEADER": None},
    {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"},
    {"SIGNOFF_DIR": "/nonexistent"},
    {"SIGNOFF_VDD": "high"},
    {"SIGNOFF_VDD": "nan"},
    {"SIGNOFF_CORNER": ""},
])
def test_environment_refuses_missing_or_bad_values(tmp_path, changes):
    with pytest.raises(benchlib.BenchError):
        benchlib.signoff_environment(environment(tmp_path, **changes))


# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------
def test_bus_sources_are_msb_first():
    lines = benchlib.bus_sources("k1", (0, 0, 1, 1, 1), 1.8)
    assert lines[0] == "v_k1_4 k1_4 0 dc 0"
    assert lines[-1] == "v_k1_0 k1_0 0 dc 1.8"
    assert benchlib.bus_nets("k1", 5) == "k1_4 k1_3 k1_2 k1_1 k1_0"
    assert benchlib.bus_alters("sel1", (1, 0), 1.8) == [
        "alter v_sel1_1 dc = 1.8", "alter v_sel1_0 dc = 0"]


def test_deck_starts_with_title_and_includes(tmp_path):
    env = benchlib.signoff_environment(environment(tmp_path))
    text = benchlib.deck_text("title line", env, [], ["r1 a 0 1k"], ["op"])
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == f'.include "{env.header}"'
    assert lines[2] == f'.include "{env.netlist}"'
    assert "set num_threads=1" in lines
    assert lines[-1] == ".end"


def test_divider_codes_follow_the_plan():
    chan = plan.channel(17)
    sources = benchlib.code_sources(chan, 1.8)
    assert "v_sel1_1 sel1_1 0 dc 1.8" in sources
    assert "v_sel1_0 sel1_0 0 dc 0" in sources
    assert "v_k2_0 k2_0 0 dc 1.8" in sources
    assert len(sources) == 19


# -----------------------------------------------------------------------------
# Time step
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("frequency, step", [
    (1.4e9, 14.29e-12), (2.8e9, 7.143e-12), (1.1e9, 18.18e-12)])
def test_max_step_is_fifty_steps_a_cycle(frequency, step):
    assert benchlib.max_step(frequency) == pytest.approx(step, rel=1e-3)


@pytest.mark.parametrize("frequency", [533.3e6, 800e6, 1e9])
def test_max_step_keeps_to_its_ceiling(frequency):
    assert benchlib.max_step(frequency) == pytest.approx(20e-12, rel=1e-9)


@pytest.mark.parametrize("frequency", [0, -800e6, float("nan"), None, "fast"])
def test_max_step_refuses_bad_frequency(frequency):
    with pytest.raises(benchlib.BenchError):
        benchlib.max_step(frequency)


# -----------------------------------------------------------------------------
# Log checks and output
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
    "Error: unknown subckt: xdiv vdd 0 tap0 divider\n",
    "tran simulation(s) aborted\n",
    "Error on line 12 :\n",
])
def test_check_log_finds_failures(text):
    with pytest.raises(benchlib.BenchError):
        benchlib.check_log("Circuit: merge\n" + text, "run.log")


def test_check_log_passes_a_clean_run():
    benchlib.check_log("Circuit: merge\nNo. of Data Rows : 314\n", "run.log")


def test_figure_and_note(capsys):
    benchlib.figure("spacing_ps", 3.25)
    benchlib.note("N 23 band 5 spacing error 3.25 ps")
    assert capsys.readouterr().out.splitlines() == [
        "spacing_ps = 3.25", "N 23 band 5 spacing error 3.25 ps"]
    with pytest.raises(benchlib.BenchError):
        benchlib.figure("spacing_ps", float("nan"))
    with pytest.raises(benchlib.BenchError):
        benchlib.note("slot = 7")


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="ngspice is not installed")


@needs_ngspice
def test_run_ngspice_writes_vectors(tmp_path):
    text = "\n".join([
        "rc step", "v1 a 0 pulse(0 1 0 10p 10p 1 2)", "r1 a b 1k",
        "c1 b 0 1p", ".control", "set num_threads=1", "tran 10p 5n",
        "wrdata out.txt v(a) v(b)", ".endc", ".end", ""])
    benchlib.run_ngspice(tmp_path / "rc.sp", text)
    t, vectors = benchlib.read_vectors(tmp_path / "out.txt", ["a", "b"])
    final = np.interp(1e-9, t, vectors["b"])
    assert final == pytest.approx(1 - np.exp(-1), abs=0.01)


@needs_ngspice
def test_run_ngspice_fails_on_a_missing_subcircuit(tmp_path):
    text = "\n".join([
        "missing cell", "x1 a 0 nothere", "v1 a 0 1", ".control",
        "set num_threads=1", "op", ".endc", ".end", ""])
    with pytest.raises(benchlib.BenchError):
        benchlib.run_ngspice(tmp_path / "missing.sp", text)


def test_spiceinit_is_replaced_only_when_it_differs(tmp_path):
    path = benchlib.write_spiceinit(tmp_path)
    assert path.read_text() == benchlib.SPICEINIT
    first = path.stat().st_ino
    benchlib.write_spiceinit(tmp_path)
    assert path.stat().st_ino == first
    path.write_text("set num_threads=4\n")
    benchlib.write_spiceinit(tmp_path)
    assert path.read_text() == benchlib.SPICEINIT
    assert sorted(item.name for item in tmp_path.iterdir()) == [".spiceinit"]


def test_a_run_without_the_spiceinit_fails(tmp_path):
    with pytest.raises(benchlib.BenchError, match="compatibility"):
        benchlib.check_log("\nNote: No compatibility mode selected!\n", tmp_path / "x.log")
    benchlib.check_log("Note: Compatibility modes selected: hs a\n", tmp_path / "x.log")


def test_read_vectors_fails_on_a_missing_file(tmp_path):
    with pytest.raises(benchlib.BenchError):
        benchlib.read_vectors(tmp_path / "none.txt", ["a"])


# -----------------------------------------------------------------------------
# Pump code table
# -----------------------------------------------------------------------------
CASES = benchlib.ROOT / "tests" / "cases"


def test_pump_codes_of_the_controller():
    codes = benchlib.pump_codes()
    assert sorted(codes) == list(range(16, 25))
    assert all(1 <= code <= 31 for code in codes.values())


def test_pump_codes_follow_each_channel():
    codes = benchlib.pump_codes(CASES / "plan_icp_shaped.sv")
    assert codes == {16: 9, 17: 10, 18: 11, 19: 12, 20: 13, 21: 14, 22: 15, 23: 17, 24: 20}


@pytest.mark.parametrize("name", ["plan_icp_short.sv", "plan_icp_garbled.sv",
                                  "plan_icp_zero.sv", "plan_icp_twice.sv", "no_such_plan.sv"])
def test_pump_codes_refuse_a_bad_table(name):
    with pytest.raises(benchlib.BenchError):
        benchlib.pump_codes(CASES / name)


def test_ring_kick_splits_stage_zero_by_condition_and_by_current():
    ic, pulse = benchlib.ring_kick(1.8)
    assert ic == ".ic v(xvco.s0p)=1.8 v(xvco.s0n)=1.4"
    assert pulse.startswith("ikick xvco.s0n 0 pulse(0 0.0002 ")
    assert benchlib.ring_kick(1.71, "xring")[0].startswith(".ic v(xring.s0p)=1.71")


def test_every_deck_carries_the_operating_point_aids():
    env = benchlib.Signoff(header=Path("h.spice"), netlist=Path("n.spice"), folder=Path("."),
                           corner="tt", vdd=1.8, temp=27.0, seed="")
    text = benchlib.deck_text("title", env, [], [], [])
    assert f".options method=trap klu {benchlib.OPERATING_POINT}" in text
    assert "itl1=1000" in benchlib.OPERATING_POINT and "rshunt=1e11" in benchlib.OPERATING_POINT


# -----------------------------------------------------------------------------
# Operating points carried into a transient
# -----------------------------------------------------------------------------
POINT = """band_0 = 1.7100000000e+00
xvco.s0p = 1.4302019941e+00
xvco.xcore.tail0 = 2.5000000000e-01

xvco.xcore.xmt0#dbody = 1.0000000000e-03
vdd#branch = -1.3604700000e-03
"""


def test_operating_point_keeps_nodes_and_leaves_out_internal_names(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(POINT)
    values = benchlib.read_operating_point(path)
    assert values == {"band_0": 1.71, "xvco.s0p": 1.4302019941,
                      "xvco.xcore.tail0": 0.25}


@pytest.mark.parametrize("text", [
    "", "xvco.s0p 1.43\n", "xvco.s0p = high\n", "xvco.s0p = nan\n",
    "vdd#branch = 1e-3\n"])
def test_operating_point_fails_on_a_garbled_or_empty_listing(tmp_path, text):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(benchlib.BenchError):
        benchlib.read_operating_point(path)


def test_operating_point_fails_without_a_required_node(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("all = 1.6995348198e+00\n")
    assert benchlib.read_operating_point(path) == {"all": 1.6995348198}
    with pytest.raises(benchlib.BenchError, match="xvco.s0p"):
        benchlib.read_operating_point(path, required=benchlib.kick_nodes())
    path.write_text(POINT)
    assert "xvco.s0p" in benchlib.read_operating_point(path, required=["xvco.s0p"])


def test_operating_point_fails_on_a_missing_listing(tmp_path):
    with pytest.raises(benchlib.BenchError):
        benchlib.read_operating_point(tmp_path / "point.txt")


def test_initial_conditions_leave_the_kick_to_the_kick():
    values = {"xvco.s0p": 1.43, "xvco.s0n": 1.42, "xvco.xcore.tail0": 0.25}
    lines = benchlib.initial_conditions(values, keep_out=benchlib.kick_nodes())
    assert lines == [".ic v(xvco.xcore.tail0)=0.25"]
    kick = benchlib.ring_kick(1.8)[0]
    assert all(f"v({node})" in kick for node in benchlib.kick_nodes())


def test_sourced_circuit_has_no_control_and_control_deck_no_circuit(tmp_path):
    env = benchlib.signoff_environment(environment(tmp_path))
    text = benchlib.circuit_text("title", env, [], ["r1 a 0 1k"])
    assert text.splitlines()[0] == "title"
    assert ".control" not in text and text.rstrip().endswith(".end")
    deck = benchlib.control_text("calls", ["source a.cir", "tran 1p 1n uic"])
    assert deck.splitlines()[:3] == ["calls", ".control", "set num_threads=1"]
    assert "source a.cir" in deck and ".include" not in deck


def test_sourced_circuits_run_from_their_initial_conditions(tmp_path):
    """Two circuits in one call, each from its own .ic under uic."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    for name, volts in (("a", 1.0), ("b", 2.0)):
        (tmp_path / f"{name}.cir").write_text(
            f"rc {name}\nr1 n 0 1k\nc1 n 0 1n\n.ic v(n)={volts}\n.end\n")
    control = []
    for name in ("a", "b"):
        control += [f"source {name}.cir", "tran 1n 1u 0 1n uic",
                    f"wrdata out_{name}.txt v(n)", "destroy all", "remcirc"]
    benchlib.run_ngspice(tmp_path / "calls.sp",
                         benchlib.control_text("calls", control))
    for name, volts in (("a", 1.0), ("b", 2.0)):
        t, vectors = benchlib.read_vectors(tmp_path / f"out_{name}.txt", ["n"])
        assert vectors["n"][0] == pytest.approx(volts, rel=1e-3)
        # one time constant later
        index = np.searchsorted(t, 1e-6)
        assert vectors["n"][index] == pytest.approx(volts / np.e, rel=0.02)


# -----------------------------------------------------------------------------
# Clock cycles before start
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("cycles, passes", [(3.4, True), (3.1, False), (0.0, False)])
def test_start_needs_full_tap_cycles_before_it(cycles, passes):
    """A 1 ns sine from 10 ns - cycles ns, rising through 0.9 V a quarter
    cycle after each cycle begins; start at 10 ns, three cycles needed."""
    t = np.arange(0, 20e-9, 1e-12)
    begin = 10e-9 - cycles * 1e-9
    tap0 = np.where(t >= begin, 0.9 - 0.9 * np.cos(2 * np.pi * (t - begin) / 1e-9), 0.0)
    if passes:
        benchlib.check_start_cycles(t, tap0, 0.9, 10e-9, 3, "N 16")
    else:
        with pytest.raises(benchlib.BenchError, match="N 16: tap 0 made"):
            benchlib.check_start_cycles(t, tap0, 0.9, 10e-9, 3, "N 16")


def test_start_check_fails_on_a_flat_tap():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(benchlib.BenchError, match="made 0 full cycles"):
        benchlib.check_start_cycles(t, np.zeros_like(t), 0.9, 10e-9, 3, "N 16")


# -----------------------------------------------------------------------------
# Ring sweep on the stage nodes
# -----------------------------------------------------------------------------
def write_stage(path, period, stop=30e-9, step=5e-12):
    """wrdata file of s0p and s0n, a differential sine of the given period."""
    t = np.arange(0.0, stop, step)
    wave = 0.19 * np.sin(2 * np.pi * t / period)
    plus, minus = 1.1 + wave, 1.1 - wave
    path.write_text("".join(f" {a:.9e} {p:.9e} {a:.9e} {m:.9e}\n"
                            for a, p, m in zip(t, plus, minus)))


def test_sweep_periods_read_each_band_on_its_stage(tmp_path):
    write_stage(tmp_path / "sweep0.txt", 1.0e-9)
    write_stage(tmp_path / "sweep5.txt", 2.5e-9)
    periods = benchlib.sweep_periods(tmp_path, "sweep", [0, 5], 10e-9)
    assert periods[0] == pytest.approx(1.0e-9, rel=1e-5)
    assert periods[5] == pytest.approx(2.5e-9, rel=1e-5)


def test_sweep_periods_skip_the_start(tmp_path):
    t = np.arange(0.0, 30e-9, 5e-12)
    # 2 ns cycles up to 10 ns, then 1 ns
    phase = np.where(t < 10e-9, t / 2e-9, 5 + (t - 10e-9) / 1e-9)
    wave = 0.19 * np.sin(2 * np.pi * phase)
    (tmp_path / "sweep0.txt").write_text("".join(
        f" {a:.9e} {1.1 + w:.9e} {a:.9e} {1.1 - w:.9e}\n" for a, w in zip(t, wave)))
    assert benchlib.sweep_periods(tmp_path, "sweep", [0], 10.5e-9)[0] == \
        pytest.approx(1e-9, rel=1e-5)


def test_sweep_periods_fail_on_a_missing_or_flat_band(tmp_path):
    write_stage(tmp_path / "sweep0.txt", 1.0e-9)
    with pytest.raises(benchlib.BenchError):
        benchlib.sweep_periods(tmp_path, "sweep", [0, 1], 10e-9)
    write_stage(tmp_path / "sweep1.txt", 40e-9)
    with pytest.raises(benchlib.BenchError):
        benchlib.sweep_periods(tmp_path, "sweep", [1], 10e-9)


# -----------------------------------------------------------------------------
# Deck slots
# -----------------------------------------------------------------------------
def test_machine_decks_counts_simulators_alone(tmp_path):
    for pid, name in (("11", "ngspice"), ("12", "ngspice"), ("13", "python3"),
                      ("14", "ngspice-old")):
        (tmp_path / pid).mkdir()
        (tmp_path / pid / "comm").write_text(name + "\n")
    (tmp_path / "15").mkdir()
    (tmp_path / "self").mkdir()
    (tmp_path / "self" / "comm").write_text("ngspice\n")
    assert benchlib.machine_decks(tmp_path) == 2


def test_machine_decks_fails_without_a_process_table(tmp_path):
    with pytest.raises(OSError):
        benchlib.machine_decks(tmp_path / "missing")


def held_slots(slots, count, seconds=0.3):
    """Threads that each hold a slot for seconds; returns them and their start times."""
    started = []

    def hold():
        with slots:
            started.append(time.monotonic())
            time.sleep(seconds)

    threads = [threading.Thread(target=hold) for _ in range(count)]
    for thread in threads:
        thread.start()
    return threads, started


@pytest.mark.parametrize("busy, waiting", [(8, 1), (3, 0)])
def test_slots_beyond_the_own_wait_for_a_free_core(busy, waiting):
    slots = benchlib.DeckSlots(own=2, busy=lambda: busy, cores=lambda: 8, poll=0.01)
    began = time.monotonic()
    threads, started = held_slots(slots, 3)
    for thread in threads:
        thread.join()
    late = [moment - began for moment in started if moment - began > 0.2]
    assert len(late) == waiting
    assert slots.running == 0


def test_a_slot_is_freed_when_its_run_fails():
    slots = benchlib.DeckSlots(own=1, busy=lambda: 99, cores=lambda: 8, poll=0.01)
    with pytest.raises(RuntimeError):
        with slots:
            raise RuntimeError("run failed")
    assert slots.running == 0
    with slots:
        assert slots.running == 1
