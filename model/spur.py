# =============================================================================
# spur.py -- reference spur of pump mismatch and detector overlap
# =============================================================================

import numpy as np

from model import loopfilter
from model.pll import _finite, _positive
from model.sideband import (Sideband, _harmonic, filter_impedance, fm_index,
                            sideband_dbc)


def _overlap(overlap, f_compare):
    value = _finite(overlap, "overlap")
    if not 0 <= value < 1 / (2 * f_compare):
        raise ValueError(f"overlap {value} s is outside 0 to half a compare period")
    return value


# -----------------------------------------------------------------------------
# Pump current in lock
# -----------------------------------------------------------------------------
def advance_time(up, down, overlap):
    """Time (s) that the smaller side runs alone ahead of the overlap in lock.

    Both sides run for the overlap and clear together, so the loop moves the
    edges until the smaller side's advance cancels the overlap's net charge.
    """
    up, down = _positive(up, "up current"), _positive(down, "dn current")
    overlap = _finite(overlap, "overlap")
    if overlap < 0:
        raise ValueError(f"overlap {overlap} s is negative")
    return overlap * abs(up - down) / min(up, down)


def _pulse(current, start, width, omega):
    return current * (np.exp(-1j * omega * start)
                      - np.exp(-1j * omega * (start + width))) / (1j * omega)


def pump_current(up, down, overlap, f_compare, harmonic=1):
    """Peak amplitude (A) of the pump current at harmonic * f_compare.

    Each compare period carries the advance of the smaller side and then the
    up-minus-dn difference for the overlap, which together hold no charge.
    The Fourier coefficient over the period is doubled for the one-sided
    sinusoid.
    """
    rate = _positive(f_compare, "compare rate")
    overlap = _overlap(overlap, rate)
    advance = advance_time(up, down, overlap)
    alone = up if up < down else -down
    omega = 2 * np.pi * _harmonic(harmonic) * rate
    coefficient = rate * (_pulse(alone, 0.0, advance, omega)
                          + _pulse(up - down, advance, overlap, omega))
    return float(2 * abs(coefficient))


# -----------------------------------------------------------------------------
# Spur through filter and ring
# -----------------------------------------------------------------------------
def reference_spur(up, down, overlap, kvco_hz, r, c1, c2, f_compare, harmonic=1):
    """Spur at harmonic * f_compare from up and dn (A), overlap (s) and Kvco (Hz/V).

    As for the merge sideband, the loop gain at the compare rate is far below
    one, so the ripple is the open filter's.
    """
    offset = _harmonic(harmonic) * _positive(f_compare, "compare rate")
    current = pump_current(up, down, overlap, f_compare, harmonic)
    impedance = filter_impedance(offset, r, c1, c2)
    ripple = current * impedance
    beta = fm_index(kvco_hz, ripple, offset)
    return Sideband(offset_hz=offset, current_a=current, impedance_ohm=impedance,
                    ripple_v=ripple, beta=beta, dbc=sideband_dbc(beta))


def loop_spur(up, down, overlap, kvco_hz, r, c1, c2, phases, harmonic=1):
    """Reference spur of the loop with phases merged counters (1 or 3)."""
    return reference_spur(up, down, overlap, kvco_hz, r, c1, c2,
                          loopfilter.compare_rate(phases), harmonic)
