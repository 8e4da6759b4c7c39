# =============================================================================
# plan.py -- frequency plan, divider codes and the band search
# =============================================================================

from dataclasses import dataclass

import numpy as np

from model import direction

F_REF_HZ = 100e6
N_MIN    = 16
N_MAX    = 24
PHASES   = 3

WIDTHS = {"n": 5, "sel1": 2, "sel2": 2, "k1": 5, "k2": 5}


@dataclass(frozen=True)
class Channel:
    n: int
    taps: tuple
    offsets: tuple
    f_out_hz: float

    @property
    def sel1(self):
        return self.taps[1]

    @property
    def sel2(self):
        return self.taps[2]

    @property
    def k1(self):
        return self.offsets[1]

    @property
    def k2(self):
        return self.offsets[2]

    @property
    def bits(self):
        """Bus values MSB first, as the netlist orders the bus ports."""
        values = {"n": self.n, "sel1": self.sel1, "sel2": self.sel2,
                  "k1": self.k1, "k2": self.k2}
        return {name: to_bits(values[name], WIDTHS[name]) for name in WIDTHS}

    def slot(self, j):
        """Position of merged edge j after edge 0, in VCO cycles."""
        return self.offsets[j] + self.taps[j] / PHASES


def to_bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return tuple((value >> bit) & 1 for bit in reversed(range(width)))


def channel(n):
    if isinstance(n, bool) or not isinstance(n, int):
        raise ValueError(f"N must be an integer, not {n!r}")
    if not N_MIN <= n <= N_MAX:
        raise ValueError(f"N = {n} is outside {N_MIN}..{N_MAX}")

    taps = tuple((j * n) % PHASES for j in range(PHASES))
    offsets = tuple((j * n) // PHASES for j in range(PHASES))
    return Channel(n=n, taps=taps, offsets=offsets,
                   f_out_hz=F_REF_HZ * n / PHASES)


def channels():
    return [channel(n) for n in range(N_MIN, N_MAX + 1)]


# -----------------------------------------------------------------------------
# Band search of the controller
# -----------------------------------------------------------------------------
BANDS = 16


def search_band(frequency, target_hz):
    """Band that the controller's search picks for a target, from the ring's
    frequency at the preset level VDD/2 (frequency(band) in Hz).

    As in jm_ctrl, band 0 is the fastest: four trials keep each bit while the
    ring runs faster than the target, and the last trial and its neighbour
    toward the target are then compared. The nearer in frequency wins, since
    the count is in proportion to it, and a tie goes to the band on the
    target's side.
    """
    if not 0 < target_hz < float("inf"):
        raise ValueError(f"no search for a target of {target_hz} Hz")
    measured = {}

    def rate(band):
        if band not in measured:
            value = float(frequency(band))
            if not value > 0 or value == float("inf"):
                raise ValueError(f"band {band} runs at {value} Hz")
            measured[band] = value
        return measured[band]

    decided, trial = 0, 0
    for bit in (3, 2, 1, 0):
        trial = decided | (1 << bit)
        if rate(trial) > target_hz:
            decided = trial
    too_fast = rate(trial) > target_hz
    neighbour = (14 if trial == 15 else trial + 1) if too_fast else trial - 1
    last, near = abs(rate(trial) - target_hz), abs(rate(neighbour) - target_hz)
    if near < last or (near == last and (neighbour < trial) == (rate(neighbour) < target_hz)):
        return neighbour
    return trial


def tune_level(points, target_hz):
    """vctrl at which a band meets the target, from its (vctrl, hz) points over W,
    and the band's direction.

    The target must lie within the band's points, whichever way it tunes.
    """
    if not 0 < target_hz < float("inf"):
        raise ValueError(f"no level for a target of {target_hz} Hz")
    sign = direction.ring_direction(points)
    levels, rates = zip(*sorted((float(v), float(f)) for v, f in points))
    if sign == direction.FALLING:
        levels, rates = levels[::-1], rates[::-1]
    if not rates[0] <= target_hz <= rates[-1]:
        raise ValueError(f"the band spans {rates[0] / 1e6:.1f} to {rates[-1] / 1e6:.1f} MHz "
                         f"and misses {target_hz / 1e6:.1f} MHz")
    return float(np.interp(target_hz, rates, levels)), sign
