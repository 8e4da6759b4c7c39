# =============================================================================
# synth.py -- Yosys synthesis of the controller, cells and latches
# =============================================================================

import json
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL  = [ROOT / "rtl" / name for name in ("jm_plan.sv", "jm_fbcount.sv", "jm_ctrl.sv")]
TOP  = "jm_ctrl"

LATCH_CELL = re.compile(r"DLATCH|\$dlatch|\$adlatch", re.IGNORECASE)
LOOPS      = re.compile(r"^Found (\d+) SCCs\.$", re.MULTILINE)
PROBLEMS   = re.compile(r"^Found and reported (\d+) problems\.$", re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*ERROR", re.MULTILINE)
FRONT_END  = re.compile(r"^Build succeeded: (\d+) errors, (\d+) warnings$", re.MULTILINE)


class SynthError(Exception):
    pass


@dataclass(frozen=True)
class Synthesis:
    cells: int
    flops: int
    latches: int
    problems: int
    warnings: int
    by_type: dict


def synthesise(sources=RTL, top=TOP):
    if shutil.which("yosys") is None:
        raise SynthError("yosys is not on PATH")
    sources = [Path(path) for path in sources]
    for path in sources:
        if not path.is_file():
            raise SynthError(f"missing source {path}")

    with tempfile.TemporaryDirectory(prefix="synth.") as folder:
        stat = Path(folder) / "stat.json"
        files = " ".join(str(path) for path in sources)
        script = (f"read_slang {files} --top {top}; synth -top {top}; "
                  f"tee -q -o {stat} stat -json; scc; check")
        run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
        log = run.stdout + run.stderr
        if run.returncode != 0 or ERROR_LINE.search(log):
            tail = "\n".join(log.splitlines()[-15:])
            raise SynthError(f"yosys failed on {top}:\n{tail}")
        if not stat.is_file():
            raise SynthError("yosys wrote no statistics")
        report = json.loads(stat.read_text())

    modules = report.get("modules", {})
    if len(modules) != 1:
        raise SynthError(f"expected one flattened module, found {sorted(modules)}")
    module = next(iter(modules.values()))
    by_type = module.get("num_cells_by_type")
    if not by_type:
        raise SynthError(f"{top} synthesised to no cells")
    # read_slang turns an incomplete combinational assignment into a loop
    # rather than a latch cell, so every loop counts as a latch.
    loops, problems, front = LOOPS.findall(log), PROBLEMS.findall(log), FRONT_END.findall(log)
    if not loops or not problems or len(front) != 1:
        raise SynthError("the yosys log has no front-end, loop or check summary")
    if int(front[0][0]) != 0:
        raise SynthError(f"read_slang reported {front[0][0]} errors")
    latches = sum(count for kind, count in by_type.items() if LATCH_CELL.search(kind))
    latches += int(loops[-1])
    flops = sum(count for kind, count in by_type.items() if "DFF" in kind.upper())
    return Synthesis(cells=int(module["num_cells"]), flops=flops, latches=latches,
                     problems=int(problems[-1]), warnings=int(front[0][1]),
                     by_type=dict(by_type))


def main():
    try:
        result = synthesise()
    except SynthError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cells = {result.cells}")
    print(f"flops = {result.flops}")
    print(f"latches = {result.latches}")
    print(f"problems = {result.problems}")
    print(f"warnings = {result.warnings}")


if __name__ == "__main__":
    main()
