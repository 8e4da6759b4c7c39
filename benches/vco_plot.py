#!/usr/bin/env python3
# =============================================================================
# vco_plot.py -- band tuning lines of the vco bench per corner
# =============================================================================
"""Usage: vco_plot.py OUT.png CORNER=RUN.LOG [CORNER=RUN.LOG ...]

Reads the band table that the vco bench prints and draws f against vctrl
for every band, one panel per corner.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

VCTRL = (0.6, 1.2)


def read_table(path):
    rows = {}
    in_table = False
    with open(path) as log:
        for line in log:
            words = line.split()
            if line.startswith("band") and "MHz" in line:
                in_table = True
                rows = {}
                continue
            if in_table and len(words) == 3 and words[0].isdigit():
                rows[int(words[0])] = (float(words[1]), float(words[2]))
            elif in_table and rows:
                in_table = False
    if len(rows) != 16:
        raise SystemExit("error: %s holds %d of 16 band rows" % (path, len(rows)))
    return rows


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    runs = [item.split("=", 1) for item in argv[2:]]
    figure, axes = plt.subplots(1, len(runs), figsize=(4.2 * len(runs), 4.2), sharey=True, squeeze=False)
    for axis, (corner, path) in zip(axes[0], runs):
        table = read_table(path)
        for band, (low, high) in sorted(table.items()):
            axis.plot(VCTRL, (low, high), color=plt.cm.viridis(band / 15), marker="o", markersize=2)
        axis.axhspan(533.3, 800, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("f stage 0 (MHz)")
    figure.tight_layout()
    figure.savefig(argv[1], dpi=72)


if __name__ == "__main__":
    main(sys.argv)
