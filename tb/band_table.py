# =============================================================================
# band_table.py -- band table for the logic bench from a vco bench log
# =============================================================================
# python3 tb/band_table.py RUN_LOG "what made the log" > tb/bands_tt.csv

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import direction  # noqa: E402

BANDS  = 16
HEADER = "band f(0.6 V) MHz f(1.2 V) MHz"


class TableError(Exception):
    pass


def read(text):
    """[(band, MHz at 0.6 V, MHz at 1.2 V)] from the table a vco bench prints.

    The bands may rise or fall with vctrl, all of them the same way.
    """
    lines = [line.strip() for line in text.splitlines()]
    if HEADER not in lines:
        raise TableError("no band table in the log")
    start = lines.index(HEADER) + 1
    rows = []
    for line in lines[start:start + BANDS]:
        fields = line.split()
        try:
            band, low, high = int(fields[0]), float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise TableError(f"unreadable band line: {line!r}") from None
        if len(fields) != 3 or band != len(rows) or not (low > 0 and high > 0):
            raise TableError(f"unexpected band line: {line!r}")
        rows.append((band, low, high))
    if len(rows) != BANDS:
        raise TableError(f"{len(rows)} bands in the log, not {BANDS}")
    try:
        direction.table_direction({band: ((0.6, 1.2), (low, high)) for band, low, high in rows})
    except ValueError as error:
        raise TableError(str(error)) from None
    return rows


def csv_text(rows, source):
    out = ["# Ring frequency per band at both edges of W, tt, extracted ring core.",
           f"# Written by tb/band_table.py from the vco bench log of {source}.",
           "band,vctrl_low_v,mhz_low,vctrl_high_v,mhz_high"]
    out += [f"{band},0.6,{low:g},1.2,{high:g}" for band, low, high in rows]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: band_table.py RUN_LOG SOURCE")
    try:
        with open(sys.argv[1]) as log:
            sys.stdout.write(csv_text(read(log.read()), sys.argv[2]))
    except (OSError, TableError) as error:
        sys.exit(f"band_table.py: {error}")
