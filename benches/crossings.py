#!/usr/bin/env python3
# =============================================================================
# crossings.py -- short benches at the corner crossings
# =============================================================================

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CROSSINGS = ("ss_cold", "ss_hot_high", "ff_hot_low", "ff_cold_low", "tt_hot", "ff_hot_high",
             "ss_low_rc", "ff_high_rc")
BENCHES   = ("vco", "pump", "outbuf", "divider", "d2s", "model")
COLUMNS   = ("crossing", "bench", "figure", "value", "verdict")

BEGIN = ".. crossings begin: written by benches/crossings.py, do not edit"
END   = ".. crossings end"

ROW_LINE  = re.compile(r"^row (\w+), ([^:]+?)(?:: (.*))?$")
PAIR      = re.compile(r"^(\w+)=(\S+)$")
EXITED    = re.compile(r"^the command of bench \w+ exited with (\d+): (?:error: )?")
MORE      = re.compile(r" and (\d+) more$")
FIGURE    = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:[ \t].*)?$", re.M)
CPU_LINES = {"command.log": re.compile(r"^CPU time of the bench: ([0-9.]+) s$", re.M),
             "run.log":     re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)$", re.M)}


@dataclass
class Run:
    figures: dict = field(default_factory=dict)
    rows:    dict = field(default_factory=dict)
    failure: str = ""
    printed: int = 0


# -----------------------------------------------------------------------------
# Rows of the configuration
# -----------------------------------------------------------------------------
def read_rows(config, root=ROOT):
    """Row names of each figure BENCH.NAME, the included files' rows too."""
    data = tomllib.loads(Path(config).read_text())
    includes = data.get("include", [])
    rows = {}
    for path in [includes] if isinstance(includes, str) else includes:
        for figure, names in read_rows(root / path, root).items():
            rows.setdefault(figure, []).extend(names)
    for row in data.get("spec", []):
        rows.setdefault(row["figure"], []).append(row["name"])
    return rows


# -----------------------------------------------------------------------------
# Printed output of one signoff sim run
# -----------------------------------------------------------------------------
def parse_output(text, bench, crossing):
    """Figures, row verdicts and any run failure that signoff sim printed.

    Output that cannot be read as one result line of NAME=VALUE figures and
    well-formed row lines is a run failure, so it never reads as a pass.
    """
    run = Run()
    heading = f"{bench} {crossing}: "
    results = [line[len(heading):] for line in text.splitlines() if line.startswith(heading)]
    for line in text.splitlines():
        match = ROW_LINE.match(line) if line.startswith("row ") else None
        if line.startswith("row ") and (not match or match.group(1) in run.rows):
            run.failure = f"unreadable row line {line!r}"
            return run
        if match:
            run.rows[match.group(1)] = match.group(2).split(" on the ")[0]
    if len(results) != 1:
        run.failure = f"printed {len(results)} result lines where one is due"
        return run

    # A result is either every figure as NAME=VALUE or one failure message.
    # signoff sim prints the first figures and counts the rest as "and N more".
    line = results[0]
    more = MORE.search(line)
    items = line[:more.start()].split(", ") if more else line.split(", ")
    pairs = [PAIR.match(item) for item in items]
    if all(pairs):
        run.figures = {pair.group(1): pair.group(2) for pair in pairs}
        run.printed = len(pairs) + (int(more.group(1)) if more else 0)
    else:
        run.failure = EXITED.sub(r"exit \1, ", line.split("; see ")[0])
    return run


def value_text(values):
    """One value, or the least and greatest as signoff sim prints them."""
    low, high = min(values), max(values)
    return f"{low:.5g}" if low == high else f"{low:.5g}..{high:.5g}"


def agrees(printed, values):
    """Whether a printed value or range is that of the logged values."""
    try:
        ends = [float(text) for text in printed.split("..")]
    except ValueError:
        return False
    ends = ends * 2 if len(ends) == 1 else ends
    return len(ends) == 2 and all(math.isclose(end, value, rel_tol=1e-4, abs_tol=1e-30)
                                  for end, value in zip(ends, (min(values), max(values))))


def read_figures(run, text):
    """Every figure of the run log, which must agree with the printed line."""
    if run.failure:
        return run
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(float(value))
    if len(found) != run.printed or not all(
            name in found and agrees(value, found[name]) for name, value in run.figures.items()):
        run.failure = (f"the run log holds {len(found)} figures, which do not agree with "
                       f"the {run.printed} printed")
        return run
    run.figures = {name: value_text(values) for name, values in found.items()}
    return run


def read_log(folder):
    """Text of the run's log (a command's or ngspice's) and its CPU seconds."""
    for name, pattern in CPU_LINES.items():
        path = Path(folder) / name
        if path.is_file():
            text = path.read_text(errors="replace")
            found = pattern.findall(text)
            return text, found[-1] if found else "none"
    return "", "none"


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------
def table_lines(crossing, bench, run, rows, cpu):
    lines = []
    if run.failure:
        lines.append((crossing, bench, "run", "none", f"crashed, {run.failure}"))
    judged = set()
    for name, value in run.figures.items():
        names = [row for row in rows.get(f"{bench}.{name}", []) if row in run.rows]
        judged.update(names)
        lines += [(crossing, bench, name, value, f"{row} {run.rows[row]}") for row in names]
        if not names:
            lines.append((crossing, bench, name, value, "no row"))
    for row, verdict in run.rows.items():
        if row not in judged:
            figure = next((key.split(".", 1)[1] for key, names in rows.items()
                           if row in names), "unknown")
            lines.append((crossing, bench, figure, "none", f"{row} {verdict}"))
    lines.append((crossing, bench, "cpu_s", cpu, "no row"))
    return lines


def failed(line):
    verdict = line[4]
    return verdict.startswith("crashed") or (verdict != "no row" and not verdict.endswith(" met"))


def rst_table(lines):
    """Simple reStructuredText table of the lines that bear a row, a crash or the CPU.

    A crash's message runs past the last column's rule, as the format allows.
    """
    shown = [line for line in lines if line[4] != "no row" or line[2] == "cpu_s"]
    heads = ("Crossing", "Bench", "Figure", "Value", "Verdict")
    ruled = [line for line in shown if not line[4].startswith("crashed")]
    widths = [max(len(text) for text in column) for column in zip(heads, *ruled)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(h.ljust(w) for h, w in zip(heads, widths)).rstrip(), rule]
    text += ["  ".join(t.ljust(w) for t, w in zip(line, widths)).rstrip() for line in shown]
    return text + [rule]


def rewrite(datasheet, body, begin=BEGIN, end=END):
    text = Path(datasheet).read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ValueError(f"{datasheet} needs one pair of markers {begin!r} and {end!r} in order")
    head, rest = text.split(begin)
    tail = rest.split(end)[1]
    Path(datasheet).write_text(f"{head}{begin}\n\n{body}\n\n{end}{tail}")


def commit_text():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return f"commit {commit}" + (" with uncommitted changes" if dirty.strip() else "")


def netlist_text(extracted):
    if not extracted:
        return "on the schematic of every cell"
    return f"on the extracted {', '.join(sorted(extracted))} and the schematic of every other cell"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def pair_paths(out, bench, crossing):
    return out / f"{crossing}.{bench}", out / "logs" / f"{crossing}.{bench}.log"


def run_one(config, bench, crossing, out):
    folder, log = pair_paths(out, bench, crossing)
    command = ["signoff", "sim", str(config), bench, "--corner", crossing, "-j", "1",
               "--samples", "0", "--out", str(folder)]
    with log.open("w") as handle:
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return folder, log


def extracted_cells(folder):
    """Cells that a run simulated from their layout rather than their schematic.

    values.csv names a run with one schematic cell a schematic run, so the
    run's netlist files are read instead.
    """
    return {path.name.split(".")[0] for path in (Path(folder) / "netlists").glob("*.spice")
            if not path.name.endswith(".schematic.spice")}


def rerun_pairs(pairs, names):
    """The pairs named CROSSING.BENCH, each of which must be a pair of the run."""
    known = {f"{crossing}.{bench}": (bench, crossing) for bench, crossing in pairs}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ValueError(f"no such crossing and bench: {', '.join(unknown)}")
    return [known[name] for name in names]


def main():
    parser = argparse.ArgumentParser(description="run the short benches at the crossings")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="signoff sim runs at once")
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("--rerun", action="append", default=[], metavar="CROSSING.BENCH",
                        help="run only this pair again and read the others' earlier logs")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    out = ROOT / args.out
    (out / "logs").mkdir(parents=True, exist_ok=True)

    pairs = [(bench, crossing) for crossing in CROSSINGS for bench in BENCHES]
    try:
        again = rerun_pairs(pairs, args.rerun) if args.rerun else pairs
    except ValueError as error:
        parser.error(str(error))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda pair: run_one(args.config, *pair, out), again))
    runs = [pair_paths(out, bench, crossing) for bench, crossing in pairs]
    missing = [str(log) for _, log in runs if not log.is_file()]
    if missing:
        print(f"no log of an earlier run: {', '.join(missing)}")
        return 1

    rows = read_rows(ROOT / args.config)
    lines, extracted = [], set()
    for (bench, crossing), (folder, log) in zip(pairs, runs):
        text, cpu = read_log(folder / "spec" / bench / crossing)
        run = read_figures(parse_output(log.read_text(), bench, crossing), text)
        lines += table_lines(crossing, bench, run, rows, cpu)
        extracted |= extracted_cells(folder)

    with (out / "crossings.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(lines)
    body = [f"Runs of {commit_text()} {netlist_text(extracted)}.", ""] + rst_table(lines)
    rewrite(ROOT / args.datasheet, "\n".join(body))

    failures = [line for line in lines if failed(line)]
    for line in failures:
        print("failed: " + ", ".join(line))
    print(f"{len(pairs)} runs, {len(failures)} failed lines; table in {out / 'crossings.csv'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
