# =============================================================================
# logic.py -- controller bench: reset test and closed-loop cases
# =============================================================================

import os
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from benchlib import report_cpu  # noqa: E402
from model import direction  # noqa: E402

RTL       = [ROOT / "rtl" / name for name in ("jm_plan.sv", "jm_fbcount.sv", "jm_ctrl.sv")]
RESET_TB  = ROOT / "tb" / "reset_tb.sv"
TOP       = "jm_ctrl"
MODULE    = "test_jm_ctrl"
SEED      = 1

# Cases of a ring that falls with vctrl run on a controller built for it
FALLING   = "falling_ring"
RESET_RE  = re.compile(r"^reset_unknown_bits = (\d+)$", re.MULTILINE)


class LogicError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reset test in Icarus
# -----------------------------------------------------------------------------
def reset_unknown_bits(folder, sources=RTL, bench=RESET_TB):
    for path in [bench, *sources]:
        if not Path(path).is_file():
            raise LogicError(f"missing source {path}")
    image = Path(folder) / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed on the reset test:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if run.returncode != 0:
        raise LogicError(f"the reset test exited {run.returncode}:\n{run.stdout}{run.stderr}")
    return parse_reset(run.stdout)


def parse_reset(text):
    found = RESET_RE.findall(text)
    if len(found) != 1:
        raise LogicError(f"the reset test printed {len(found)} reset_unknown_bits lines")
    return int(found[0])


# -----------------------------------------------------------------------------
# Closed-loop cases in cocotb
# -----------------------------------------------------------------------------
def case_results(path):
    """[(case, passed)] from a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no results file at {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicError(f"unreadable results file {path}: {error}") from None
    cases = []
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicError(f"{path} holds a case without a name")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        cases.append((name, not failed and not skipped))
    if not cases:
        raise LogicError(f"{path} holds no case")
    return cases


def label(name):
    """Case name without '=', which would read as a figure."""
    return name.replace("/", "_").replace("=", "")


def direction_parameters(ring_sign):
    """Build parameters of jm_ctrl for a ring of the given direction."""
    return {"LEVEL_SLOWER": direction.slower_level(ring_sign)}


def run_cases(folder):
    cases = []
    for ring_sign, name, selected in ((direction.RISING, "", f"^(?!.*{FALLING})"),
                                      (direction.FALLING, "_falling", FALLING)):
        found = run_build(Path(folder), name, ring_sign, selected)
        if ring_sign == direction.FALLING and not any(FALLING in case for case, _ in found):
            raise LogicError(f"no {FALLING} case ran")
        cases += found
    return cases


def run_build(folder, name, ring_sign, selected):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / f"sim_build{name}"
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"),
                 build_args=["-g2012"], always=True, parameters=direction_parameters(ring_sign),
                 log_file=folder / f"build{name}.log")
    results = folder / f"results{name}.xml"
    results.unlink(missing_ok=True)
    environment = {"PYTHONPATH": os.pathsep.join(
        [str(ROOT / "tb"), str(ROOT), os.environ.get("PYTHONPATH", "")])}
    runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                results_xml=str(results), extra_env=environment, seed=SEED,
                test_filter=selected, log_file=folder / f"cases{name}.log")
    return case_results(results)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def bench(folder):
    unknown = reset_unknown_bits(folder)
    cases = run_cases(folder)
    for name, passed in cases:
        print(f"case {label(name):<28} {'pass' if passed else 'FAIL'}", flush=True)
    failed = [label(name) for name, passed in cases if not passed]
    if failed:
        print("failing cases: " + ", ".join(failed), flush=True)
    print(f"failures = {len(failed)}", flush=True)
    print(f"cases = {len(cases)}", flush=True)
    print(f"reset_unknown_bits = {unknown}", flush=True)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            bench(Path(folder).resolve())
        else:
            with tempfile.TemporaryDirectory(prefix="logic.") as scratch:
                bench(Path(scratch))
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        report_cpu()
        sys.exit(1)
    report_cpu()


if __name__ == "__main__":
    main()
