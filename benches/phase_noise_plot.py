#!/usr/bin/env python3
# =============================================================================
# phase_noise_plot.py -- output phase noise by source from model runs
# =============================================================================
"""Usage: phase_noise_plot.py OUT.png RUN/phase_noise_nN.csv [...]

Draws the single-sideband phase noise by source that benches/jitter.py
writes for one channel, one panel per file.
"""

import sys
from pathlib import Path

import numpy as np


def read_csv(path):
    """(title, offsets, {source: dBc/Hz}) of one phase-noise file."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith("# "):
        raise SystemExit(f"error: {path} has no title line and rows")
    names = lines[1].split(",")
    if names[0] != "offset_hz" or names[-1] != "total" or len(names) < 3:
        raise SystemExit(f"error: {path} has no offset_hz ... total header")
    try:
        table = np.array([[float(value) for value in line.split(",")] for line in lines[2:]])
    except ValueError:
        raise SystemExit(f"error: {path} holds a field that is no number") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise SystemExit(f"error: {path} has rows of the wrong width or values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SystemExit(f"error: {path}: the offsets do not rise")
    sources = {name.replace("_", " "): table[:, index] for index, name in enumerate(names)
               if index > 0}
    return lines[0][2:], table[:, 0], sources


def title_of(text):
    """Channel, corner and kind of figure from the file's title line."""
    head = text.split(";")[0].split("by source, ")[-1]
    return head.replace(", model estimate from .noise and the impulse sensitivity function",
                        " (model estimate)")


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = [read_csv(path) for path in argv[2:]]
    canvas, axes = plt.subplots(1, len(runs), figsize=(4.4 * len(runs), 3.4), sharey=True,
                                squeeze=False)
    for axis, (text, offsets, sources) in zip(axes[0], runs):
        for name, values in sources.items():
            style = dict(color="black", linewidth=1.6) if name == "total" else dict(linewidth=1)
            axis.semilogx(offsets, values, label=name, **style)
        axis.set_title(title_of(text), fontsize=8)
        axis.set_xlabel("offset (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0][0].set_ylabel("L (dBc/Hz)")
    axes[0][-1].legend(fontsize=6, loc="lower left")
    canvas.suptitle("Output phase noise by source, estimate from .noise and the impulse "
                    "sensitivity function", fontsize=9)
    canvas.tight_layout()
    canvas.savefig(argv[1], dpi=72)


if __name__ == "__main__":
    main(sys.argv)
