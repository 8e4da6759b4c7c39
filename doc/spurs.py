#!/usr/bin/env python3
# =============================================================================
# spurs.py -- spur cost tables of the datasheet from merge logs
# =============================================================================

import argparse
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

from crossings import rewrite  # noqa: E402
from results import EXTRACTED  # noqa: E402

CORNERS = ("tt", "ss", "ff")
BEGIN   = ".. spurs begin: written by doc/spurs.py, do not edit"
END     = ".. spurs end"
WIDTH   = 76

# Holds a number to its unit across the wrap
GLUE = "\0"

# Rounding of the printed figures
COST_SLACK = 0.15

NUMBER  = r"([-+]?\d+(?:\.\d+)?)"
CHANNEL = re.compile(
    rf"spur cost N (\d+): merged loop {NUMBER} MHz {NUMBER} deg, "
    rf"sideband {NUMBER} dBc at {NUMBER} MHz, "
    rf"reference spur {NUMBER} uV and {NUMBER} dBc at {NUMBER} MHz, "
    rf"divide-by-N loop {NUMBER} MHz {NUMBER} deg, "
    rf"reference spur {NUMBER} uV and {NUMBER} dBc at {NUMBER} MHz, "
    rf"merging costs {NUMBER} dB")
SUMMARY = re.compile(rf"spur cost against divide-by-N at (\w+): detector overlap "
                     rf"{NUMBER} ps, {NUMBER} s CPU")
PUMP    = re.compile(rf"sideband N (\d+): .* up {NUMBER} uA dn {NUMBER} uA, .*")

FIELDS = ("merged_mhz", "merged_deg", "sideband_dbc", "sideband_at", "merged_uv",
          "merged_dbc", "merged_at", "plain_mhz", "plain_deg", "plain_uv", "plain_dbc",
          "plain_at", "cost_db")


@dataclass(frozen=True)
class Channel:
    n: int
    up_ua: float
    down_ua: float
    merged_mhz: float
    merged_deg: float
    sideband_dbc: float
    sideband_at: float
    merged_uv: float
    merged_dbc: float
    merged_at: float
    plain_mhz: float
    plain_deg: float
    plain_uv: float
    plain_dbc: float
    plain_at: float
    cost_db: float


@dataclass(frozen=True)
class Corner:
    corner: str
    overlap_ps: float
    cpu_s: float
    channels: tuple
    extracted: tuple


# -----------------------------------------------------------------------------
# Log of one corner
# -----------------------------------------------------------------------------
def _numbers(match):
    return [float(text) for text in match.groups()[1:]]


def parse_log(text, corner):
    """Channels and summary of the divide-by-N comparison in a merge bench log."""
    pumps, found, summaries = {}, {}, []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("error:"):
            raise ValueError(f"the merge bench at {corner} failed: {line}")
        if line.startswith("sideband N "):
            match = PUMP.fullmatch(line)
            if not match:
                raise ValueError(f"garbled sideband line at {corner}: {line!r}")
            pumps[int(match.group(1))] = _numbers(match)
        elif line.startswith("spur cost N "):
            match = CHANNEL.fullmatch(line)
            if not match:
                raise ValueError(f"garbled spur cost line at {corner}: {line!r}")
            n = int(match.group(1))
            if n in found:
                raise ValueError(f"N = {n} has two spur cost lines at {corner}")
            found[n] = dict(zip(FIELDS, _numbers(match)))
        elif line.startswith("spur cost against"):
            match = SUMMARY.fullmatch(line)
            if not match:
                raise ValueError(f"garbled spur cost summary at {corner}: {line!r}")
            summaries.append(match)

    if not found:
        raise ValueError(f"the merge log at {corner} has no spur cost lines")
    if len(summaries) != 1:
        raise ValueError(f"the merge log at {corner} has {len(summaries)} spur cost summaries")
    if summaries[0].group(1) != corner:
        raise ValueError(f"the merge log read for {corner} was run at {summaries[0].group(1)}")
    overlap, cpu = _numbers(summaries[0])

    channels = []
    for n in sorted(found):
        if n not in pumps:
            raise ValueError(f"N = {n} has no sideband line at {corner}")
        values = found[n]
        if values["plain_at"] != values["sideband_at"]:
            raise ValueError(f"N = {n} at {corner}: the divide-by-N spur and the sideband "
                             "lie at different offsets")
        if abs(values["sideband_dbc"] - values["plain_dbc"] - values["cost_db"]) > COST_SLACK:
            raise ValueError(f"N = {n} at {corner}: the cost is not the sideband less the spur")
        channels.append(Channel(n, *pumps[n], **values))
    return overlap, cpu, tuple(channels)


def read_corner(folder, corner):
    """Comparison of one corner from its merge folder (command.log, cells.spice)."""
    folder = Path(folder)
    log, cells = folder / "command.log", folder / "cells.spice"
    for path in (log, cells):
        if not path.is_file():
            raise ValueError(f"{path} is missing")
    overlap, cpu, channels = parse_log(log.read_text(errors="replace"), corner)
    extracted = tuple(sorted(set(EXTRACTED.findall(cells.read_text(errors="replace")))))
    return Corner(corner, overlap, cpu, channels, extracted)


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------
def netlist_text(extracted):
    if not extracted:
        return "schematic"
    return f"extracted {' and '.join(extracted)}, schematic elsewhere"


def rst_table(heads, rows):
    """Simple reStructuredText table, heads a list of header lines."""
    widths = [max(len(text) for text in column) for column in zip(*heads, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return [rule, *map(line, heads), rule, *map(line, rows), rule]


def corner_lines(result, run_name):
    first = result.channels[0]
    sideband, merged, plain = (f"{first.sideband_at:.1f} MHz", f"{first.merged_at:.1f} MHz",
                               f"{first.plain_at:.1f} MHz")
    heads = [["N", "Pump up, dn", "Merged sideband", "Merged spur", "Divide-by-N spur",
              "Cost", "Bandwidth", "Phase margin"],
             ["", "", sideband, merged, plain, sideband, "merged, divide-by-N",
              "merged, divide-by-N"]]
    rows = []
    for channel in result.channels:
        if (channel.sideband_at, channel.merged_at) != (first.sideband_at, first.merged_at):
            raise ValueError(f"N = {channel.n} at {result.corner}: offsets differ from "
                             f"N = {first.n}")
        rows.append([str(channel.n), f"{channel.up_ua:.2f}, {channel.down_ua:.2f} uA",
                     f"{channel.sideband_dbc:.1f} dBc", f"{channel.merged_dbc:.1f} dBc",
                     f"{channel.plain_dbc:.1f} dBc", f"{channel.cost_db:.1f} dB",
                     f"{channel.merged_mhz:.3f}, {channel.plain_mhz:.3f} MHz",
                     f"{channel.merged_deg:.1f}°, {channel.plain_deg:.1f}°"])
    text = (f"The table below gives the model's figures on the blocks that the merge bench "
            f"simulated at {result.corner} in {run_name} ({netlist_text(result.extracted)}). "
            f"The detector overlap was {result.overlap_ps:.1f}{GLUE}ps, and the comparison "
            f"took {result.cpu_s:.1f}{GLUE}s of CPU.")
    wrapped = [line.replace(GLUE, " ") for line in textwrap.wrap(text, WIDTH)]
    return wrapped + [""] + rst_table(heads, rows)


def body(results, run_name):
    lines = []
    for result in results:
        lines += corner_lines(result, run_name) + [""]
    return "\n".join(lines[:-1])


def main():
    parser = argparse.ArgumentParser(description="write the spur cost tables of the datasheet")
    parser.add_argument("--run", default="build/signoff/jujumerge")
    parser.add_argument("--name", default="the sign-off run of signoff/jujumerge.toml")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    args = parser.parse_args()
    try:
        results = [read_corner(Path(args.run) / "spec" / "merge" / corner, corner)
                   for corner in args.corners]
        rewrite(args.datasheet, body(results, args.name), BEGIN, END)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
