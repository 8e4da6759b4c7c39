# =============================================================================
# run.py -- controller through the stock flow, timed at both corners
# =============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from benchlib import BenchError, figure, guarded, note  # noqa: E402

FLOW      = ROOT / "flow"
CONFIG    = FLOW / "config.mk"
SDC       = FLOW / "constraint.sdc"
TIMING    = FLOW / "timing.tcl"
WORK      = ROOT / "build" / "flow"
DESIGN    = "jm_ctrl"
PLATFORM  = "sky130hd"
VARIANT   = "base"
TOOLS     = ("make", "yosys", "openroad", "klayout")
LIBERTY   = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
             "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


class FlowError(BenchError):
    pass


NUMBER      = re.compile(r"[-+]?(\d+\.?\d*([eE][-+]?\d+)?|inf)", re.IGNORECASE)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
PATH_SLACK  = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
DRC_ENTRY   = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_COUNT   = re.compile(r"Number of violations = (\d+)\.")
ANTENNA     = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.MULTILINE)
DERATE      = re.compile(r"^set_timing_derate\s+(.*)$", re.MULTILINE)


@dataclass(frozen=True)
class Folders:
    results: Path
    reports: Path
    logs: Path
    objects: Path
    timing: Path


def folders():
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return Folders(results=WORK / "results" / tail, reports=WORK / "reports" / tail,
                   logs=WORK / "logs" / tail, objects=WORK / "objects" / tail,
                   timing=WORK / "timing")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report at {path}")
    return path.read_text()


def number(text, what):
    if not NUMBER.fullmatch(text):
        raise FlowError(f"{what} reads '{text}', not a number")
    value = float(text)
    if math.isinf(value):
        raise FlowError(f"{what} is {text}: nothing was timed")
    return value


def only_match(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise FlowError(f"expected one {what}, found {len(found)}")
    return found[0]


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------
def worst_slack(text, check):
    """Worst slack of a report_checks and report_worst_slack pair.

    check is "max" (setup, recovery) or "min" (hold, removal), and the
    report must say the same, so that a setup report never stands in for a
    hold report. The worst path printed must carry the same slack."""
    side, value = only_match(WORST_SLACK, text, "'worst slack' line")
    if side != check:
        raise FlowError(f"a {check} report holds the worst slack of {side}")
    worst = number(value, f"worst {side} slack")

    paths = []
    for value, verdict in PATH_SLACK.findall(text):
        slack = number(value, f"{check} path slack")
        if (verdict == "MET") != (slack >= 0):
            raise FlowError(f"a {check} path of {slack} ns is marked {verdict}")
        paths.append(slack)
    if not paths:
        raise FlowError(f"the {check} report shows no path")
    if abs(min(paths) - worst) > 5e-4:
        raise FlowError(f"the worst {check} path ({min(paths)} ns) disagrees with "
                        f"the worst slack ({worst} ns)")
    return worst


def corner_slack(setup_text, hold_text):
    return min(worst_slack(setup_text, "max"), worst_slack(hold_text, "min"))


def check_constraints(text):
    """check_setup prints nothing for a design whose every path is timed."""
    lines = [line for line in text.splitlines() if line.strip()]
    if lines:
        raise FlowError("check_setup found untimed parts: " + "; ".join(lines[:4]))


# -----------------------------------------------------------------------------
# Violations
# -----------------------------------------------------------------------------
def route_violations(report_text, log_text):
    """DRC entries of the final route, which must match the router's own count."""
    counts = DRC_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    entries = len(DRC_ENTRY.findall(report_text))
    if entries != int(counts[-1]):
        raise FlowError(f"the DRC report holds {entries} violations, the router counted {counts[-1]}")
    return entries


def antenna_violations(log_text):
    """Nets that break the antenna rule, from check_antennas in the timing log."""
    return int(only_match(ANTENNA, log_text, "antenna count in the timing log"))


# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------
def derate_pct(text):
    """Smallest design-wide derate, early or late, that covers cell and net delays."""
    cover = {"early": {}, "late": {}}
    for line in DERATE.findall(text):
        words = line.split()
        if "[" in line or any(word in words for word in ("-rise", "-fall", "-clock", "-data")):
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words]
        if "-cell_check" in words and not kinds:
            continue
        if len(sides) != 1:
            raise FlowError(f"unreadable derate: {line}")
        factor = number(words[-1], "derate factor")
        margin = (1.0 - factor if sides[0] == "early" else factor - 1.0) * 100.0
        for kind in kinds or ("cell_delay", "net_delay"):
            cover[sides[0]][kind] = margin
    margins = []
    for side, kinds in cover.items():
        for kind in ("cell_delay", "net_delay"):
            if kind not in kinds:
                raise FlowError(f"no design-wide {side} derate on {kind.replace('_', ' ')}s")
            margins.append(kinds[kind])
    return min(margins)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def require_tools():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    if not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError("FLOW_HOME holds no Makefile")


def liberty(corner):
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[corner]
    if not path.is_file():
        raise FlowError(f"no Liberty at {path}")
    return path


def run_logged(command, log, environment=None):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                              env=environment, cwd=WORK)
    if done.returncode != 0:
        tail = "\n".join(Path(log).read_text().splitlines()[-20:])
        raise FlowError(f"{command[0]} exited {done.returncode} (log {log}):\n{tail}")


def run_flow(where):
    for folder in (where.results, where.reports, where.logs, where.objects, where.timing):
        shutil.rmtree(folder, ignore_errors=True)
    where.timing.mkdir(parents=True)
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"FLOW_VARIANT={VARIANT}",
               "NUM_CORES=1", "finish"]
    run_logged(command, WORK / "make.log")


def time_corner(where, corner):
    environment = dict(os.environ, JM_REPORTS=str(where.timing), JM_CORNER=corner,
                       JM_LIBERTY=str(liberty(corner)), JM_SDC=str(SDC),
                       JM_ODB=str(where.results / "6_final.odb"),
                       JM_SPEF=str(where.results / "6_final.spef"))
    for name in ("JM_ODB", "JM_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"the flow left no {environment[name]}")
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING)]
    run_logged(command, where.timing / f"{corner}.log", environment)


def bench():
    require_tools()
    where = folders()
    WORK.mkdir(parents=True, exist_ok=True)
    run_flow(where)

    slack = {}
    derates = [derate_pct(read(where.results / "6_final.sdc"))]
    for corner in ("slow", "fast"):
        time_corner(where, corner)
        check_constraints(read(where.timing / f"{corner}_check.rpt"))
        slack[corner] = corner_slack(read(where.timing / f"{corner}_setup.rpt"),
                                     read(where.timing / f"{corner}_hold.rpt"))
        derates.append(derate_pct(read(where.timing / f"{corner}_applied.sdc")))

    violations = (route_violations(read(where.reports / "5_route_drc.rpt"),
                                   read(where.logs / "5_2_route.log"))
                  + antenna_violations(read(where.timing / "slow.log")))

    note(read(where.timing / "block.txt").strip())
    figure("slack_slow_ns", slack["slow"])
    figure("slack_fast_ns", slack["fast"])
    figure("violations", violations)
    figure("derate_pct", min(derates))


def main():
    guarded(bench)


if __name__ == "__main__":
    main()
