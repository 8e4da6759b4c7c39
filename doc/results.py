#!/usr/bin/env python3
# =============================================================================
# results.py -- results table of the README from a sign-off run
# =============================================================================

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"


# -----------------------------------------------------------------------------
# Limits and worst figures
# -----------------------------------------------------------------------------
def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) if parts else "reported"


def margin(row, value):
    """Distance of a value inside its limits, negative when outside."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else 0.0


def worst(row, values):
    """The (corner, value, netlist) with the least margin against the row's limits."""
    values = list(values)
    if not values:
        return None
    for corner, value, _ in values:
        if not math.isfinite(value):
            raise ValueError(f"row {row['name']} has a non-finite value at {corner}")
    if "min" not in row and "max" not in row:
        return max(values, key=lambda entry: entry[1])
    return min(values, key=lambda entry: margin(row, entry[1]))


# -----------------------------------------------------------------------------
# Inputs of one run
# -----------------------------------------------------------------------------
def read_rows(limits_path):
    data = tomllib.loads(Path(limits_path).read_text())
    rows = data.get("spec")
    if not rows:
        raise ValueError(f"{limits_path} has no [[spec]] rows")
    return rows


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        expected = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not expected <= set(reader.fieldnames):
            raise ValueError(f"{path} lacks the columns {sorted(expected)}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: value {line['value']!r} of {line['row']} "
                                 "is not a number") from None
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return values


def read_pending(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


EXTRACTED = re.compile(r"(?m)^\*\s*(\S+), extracted by Magic\s*$")


SAMPLE    = re.compile(r"(\w+) sample (\d+)")
STATISTIC = re.compile(r"(\w+), .* of (\d+) samples")


def run_folder(where):
    """Run folder of a figure's place: a corner, one sample, or a statistic
    over samples, whose netlists are those of its first sample."""
    sample = SAMPLE.fullmatch(where)
    if sample:
        return f"{sample.group(1)}_sample_{sample.group(2)}"
    statistic = STATISTIC.fullmatch(where)
    if statistic:
        return f"{statistic.group(1)}_sample_1"
    return where


def extracted_cells(folder, row, corner):
    """Cells that the row's bench simulated from their layout at that corner.

    signoff labels a models run schematic even where a cell comes from its
    layout, so the cells are read from the run's own cells.spice. A figure
    with no bench folder (such as an area) has none.
    """
    bench = row["figure"].split(".")[0]
    if not (Path(folder) / "spec" / bench).is_dir():
        return []
    cells = Path(folder) / "spec" / bench / run_folder(corner) / "cells.spice"
    if not cells.is_file():
        raise ValueError(f"{cells} is missing")
    return sorted(set(EXTRACTED.findall(cells.read_text(errors="replace"))))


def read_report(path):
    report = json.loads(Path(path).read_text())
    items = report.get("checks", {}).get("spec", {}).get("items")
    if items is None:
        raise ValueError(f"{path} has no spec check")
    return report, {item["name"]: item for item in items}


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------
def status_text(row, item, pending):
    if row.get("stretch"):
        return "stretch, gates nothing"
    state = item.get("status", "not run") if item else "not run"
    if state == "pass":
        return "met"
    if f"jujumerge:spec:{row['name']}" in pending:
        return "pending"
    if state == "error":
        return "no value at a corner"
    return "missed" if state == "fail" else state


def table(rows, values, items, pending, folder=None):
    lines = ["| Row | Limit | Worst | Unit | Corner | Status | Source |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        entry = worst(row, values.get(row["name"], []))
        if entry is None:
            figure, corner, source = "not measured", "", ""
        else:
            corner, value, source = entry
            figure = f"{value:.4g}"
            drawn = extracted_cells(folder, row, corner) if folder else []
            if drawn:
                source = f"{source}, {' and '.join(drawn)} extracted"
        status = status_text(row, items.get(row["name"]), pending)
        lines.append(f"| {row['name']} | {limit_text(row)} | {figure} | {row.get('unit', '')} "
                     f"| {corner} | {status} | {source} |")
    return lines


def section(report, run_name, rows, values, items, pending, folder=None):
    verdict = report.get("verdict", "unknown")
    version = report.get("version", "unknown")
    text = [f"The table below is written by doc/results.py from the run `{run_name}` "
            f"(signoff {version}, verdict SIGNOFF {verdict}). Each figure is the worst over "
            "the corners run, and its source says whether it comes from the schematic, an "
            "extracted layout or the model. A row marked pending stands on signoff/pending "
            "with its reason.", ""]
    text += table(rows, values, items, pending, folder)
    return "\n".join(text)


def rewrite(readme, body):
    text = Path(readme).read_text()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise ValueError(f"{readme} has no results markers")
    Path(readme).write_text(pattern.sub(lambda _: f"{BEGIN}\n{body}\n{END}", text))


def main():
    parser = argparse.ArgumentParser(description="write the README results table")
    parser.add_argument("--run", default="build/signoff/jujumerge")
    parser.add_argument("--name", default="signoff run signoff/jujumerge.toml")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    args = parser.parse_args()
    folder = Path(args.run)
    try:
        report, items = read_report(folder / "report.json")
        rows = read_rows(ROOT / "signoff/jujumerge.limits.toml")
        values = read_values(folder / "spec/values.csv")
        pending = read_pending(ROOT / "signoff/pending")
        rewrite(args.readme, section(report, args.name, rows, values, items, pending,
                                     folder))
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
