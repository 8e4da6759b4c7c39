# =============================================================================
# direction.py -- ring tuning direction and pump polarity
# =============================================================================

import math
import re
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
MACRO = ROOT / "spice/jujumerge.spice"

RISING, FALLING    = 1, -1
STRAIGHT, CROSSED  = 1, -1

# Pin orders of the pfd and cpump symbols, as far as the macro reads them
PFD_PINS  = ("vdd", "vss", "rst", "ref", "fb", "up", "upb", "dn", "dnb")
PUMP_PINS = ("vdd", "vss", "en", "up", "upb", "dn", "dnb")
SIDES     = ("up", "upb", "dn", "dnb")

# plevel codes of jm_ctrl for the two edges of W
LEVEL_LOW  = 0b01
LEVEL_HIGH = 0b10


def _sign(value, name):
    if isinstance(value, bool) or value not in (1, -1):
        raise ValueError(f"{name} must be +1 or -1, not {value!r}")
    return int(value)


# -----------------------------------------------------------------------------
# Ring: sign of df/dvctrl over a band's measured points
# -----------------------------------------------------------------------------
def ring_direction(points):
    """+1 for a band that runs faster as vctrl rises, -1 for one that runs slower.

    points are (vctrl, hz) pairs of one band; the band must tune one way
    across all of them.
    """
    try:
        pairs = sorted((float(v), float(f)) for v, f in points)
    except (TypeError, ValueError):
        raise ValueError(f"unreadable tuning points {points!r}") from None
    if len(pairs) < 2:
        raise ValueError("the direction needs two or more tuning points")
    for vctrl, hz in pairs:
        if not (math.isfinite(vctrl) and math.isfinite(hz) and hz > 0):
            raise ValueError(f"tuning point ({vctrl}, {hz}) is not a running ring")
    steps = set()
    for (v0, f0), (v1, f1) in zip(pairs, pairs[1:]):
        if v1 == v0:
            raise ValueError(f"vctrl {v0} V is measured twice")
        if f1 == f0:
            raise ValueError(f"the ring holds {f0 / 1e6:.3f} MHz from {v0} to {v1} V")
        steps.add(RISING if f1 > f0 else FALLING)
    if len(steps) != 1:
        raise ValueError("the ring does not tune one way across its points: "
                         + ", ".join(f"{f / 1e6:.2f} MHz at {v:.3f} V" for v, f in pairs))
    return steps.pop()


def table_direction(table):
    """Direction shared by every band of {band: ((v_low, v_high), (hz_low, hz_high))}."""
    found = {band: ring_direction(zip(*values)) for band, values in table.items()}
    if not found:
        raise ValueError("the band table is empty")
    if len(set(found.values())) != 1:
        rising = sorted(band for band, sign in found.items() if sign == RISING)
        raise ValueError(f"bands {rising} rise with vctrl and the others fall")
    return next(iter(found.values()))


# -----------------------------------------------------------------------------
# Pump: detector outputs into the pump, straight or crossed
# -----------------------------------------------------------------------------
def _instances(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return [line.split() for line in lines if line[:1].lower() == "x"]


def _one(instances, cell, pins):
    found = [fields for fields in instances if fields[-1].lower() == cell]
    if len(found) != 1:
        raise ValueError(f"the macro holds {len(found)} {cell} instances, not one")
    nets = found[0][1:-1]
    if len(nets) < len(pins):
        raise ValueError(f"{found[0][0]} connects {len(nets)} nets, {len(pins)} or more needed")
    return dict(zip(pins, nets))


def pump_polarity(text):
    """+1 where the detector's up and dn drive the pump's up and dn, -1 where crossed."""
    body = re.search(r"(?ims)^\.subckt\s+jujumerge\s.*?^\.ends\b", text)
    if not body:
        raise ValueError("no .subckt jujumerge in the macro netlist")
    instances = _instances(body.group(0))
    pfd = _one(instances, "pfd", PFD_PINS)
    pump = _one(instances, "cpump", PUMP_PINS)
    driven = tuple(pump[side] for side in SIDES)
    if driven == tuple(pfd[side] for side in SIDES):
        return STRAIGHT
    if driven == tuple(pfd[side] for side in ("dn", "dnb", "up", "upb")):
        return CROSSED
    raise ValueError("the pump's up, upb, dn and dnb take " + " ".join(driven)
                     + ", neither the detector's outputs straight nor crossed")


def macro_polarity(path=MACRO):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no macro netlist at {path}")
    return pump_polarity(path.read_text())


# -----------------------------------------------------------------------------
# Loop: the product of the two must be positive
# -----------------------------------------------------------------------------
def loop_sign(direction, polarity):
    """Sign of the loop's gain; a pump set against the ring is refused."""
    direction = _sign(direction, "ring direction")
    polarity = _sign(polarity, "pump polarity")
    if direction * polarity < 0:
        ring = "rises" if direction == RISING else "falls"
        pump = "straight" if polarity == STRAIGHT else "crossed"
        raise ValueError(f"the ring {ring} with vctrl and the pump is wired {pump}: "
                         "the loop would be positive feedback")
    return direction * polarity


def fast_edge(direction, window):
    """Edge of W at which a band runs fastest."""
    low, high = window
    return high if _sign(direction, "ring direction") == RISING else low


def slow_edge(direction, window):
    low, high = window
    return low if _sign(direction, "ring direction") == RISING else high


def slower_level(direction):
    """plevel of jm_ctrl that presets vctrl at the edge of W toward the slower ring."""
    return LEVEL_LOW if _sign(direction, "ring direction") == RISING else LEVEL_HIGH
