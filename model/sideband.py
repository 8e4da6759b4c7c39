# =============================================================================
# sideband.py -- reference-over-three sideband of the merge pattern
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np

from model import loopfilter, plan
from model.pll import _finite, _positive

F_REF_HZ  = plan.F_REF_HZ
PHASES    = plan.PHASES
FLOOR_DBC = -300.0


def _errors(slot_errors):
    if slot_errors is None or isinstance(slot_errors, (str, bytes)):
        raise ValueError(f"slot errors are missing or garbled: {slot_errors!r}")
    try:
        values = [_finite(value, "slot error") for value in slot_errors]
    except TypeError:
        raise ValueError(f"slot errors are not a sequence: {slot_errors!r}") from None
    if len(values) != PHASES:
        raise ValueError(f"{len(values)} slot errors, one for each of the "
                         f"{PHASES} counters needed")
    return np.array(values)


def _harmonic(harmonic):
    if isinstance(harmonic, bool) or not isinstance(harmonic, int) or harmonic < 1:
        raise ValueError(f"harmonic must be a whole number from 1, not {harmonic!r}")
    return harmonic


# -----------------------------------------------------------------------------
# Charge pattern, filter and FM index
# -----------------------------------------------------------------------------
def offset_hz(harmonic=1, f_ref=F_REF_HZ):
    return _harmonic(harmonic) * _positive(f_ref, "f_ref") / PHASES


def pattern_charges(slot_errors, icp):
    """Charge (C) that the pump adds in each reference cycle of the pattern.

    The loop settles on the mean slot error, so only the departure of each
    merged edge from that mean reaches the filter.
    """
    errors = _errors(slot_errors)
    return _positive(icp, "pump current") * (errors - errors.mean())


def pattern_current(slot_errors, icp, harmonic=1, f_ref=F_REF_HZ):
    """Peak amplitude (A) of the pump current at harmonic * f_ref / 3.

    Each charge lands as an impulse at its reference edge, because the pump
    pulses last picoseconds against a 10 ns period. The Fourier coefficient
    over the 3 / f_ref pattern is doubled for the one-sided sinusoid.
    """
    charges = pattern_charges(slot_errors, icp)
    period = PHASES / _positive(f_ref, "f_ref")
    cycles = np.arange(PHASES)
    phasor = np.exp(-2j * np.pi * _harmonic(harmonic) * cycles / PHASES)
    return float(2 * abs(np.sum(charges * phasor)) / period)


def filter_impedance(frequency, r, c1, c2):
    """|Z| (Ohm) of the R-C1-C2 filter at frequency."""
    s = 2j * np.pi * _positive(frequency, "frequency")
    return float(abs(loopfilter.impedance(s, _positive(r, "R"), _positive(c1, "C1"),
                                          _positive(c2, "C2"))))


def fm_index(kvco_hz, ripple_v, modulation_hz):
    """Peak phase deviation (rad) of a ring swept by a sinusoidal vctrl."""
    ripple = _finite(ripple_v, "ripple")
    if ripple < 0:
        raise ValueError("ripple amplitude must not be negative")
    return _positive(kvco_hz, "Kvco") * ripple / _positive(modulation_hz, "offset")


def sideband_dbc(beta):
    """Each first sideband of narrow-band FM against the carrier.

    Exactly equal spacing gives beta = 0, which is floored at FLOOR_DBC so
    that it prints as a number.
    """
    beta = _finite(beta, "FM index")
    if beta < 0:
        raise ValueError("FM index must not be negative")
    level = 20 * math.log10(beta / 2) if beta > 0 else FLOOR_DBC
    return max(level, FLOOR_DBC)


# -----------------------------------------------------------------------------
# Whole chain
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Sideband:
    offset_hz: float
    current_a: float
    impedance_ohm: float
    ripple_v: float
    beta: float
    dbc: float


def sideband(slot_errors, icp, kvco_hz, r, c1, c2, harmonic=1, f_ref=F_REF_HZ):
    """Sideband at harmonic * f_ref / 3 from slot errors (s), Icp (A) and Kvco (Hz/V).

    The loop gain at 33 MHz is far below one, so the ripple is taken as the
    open filter's, without the loop's correction.
    """
    offset = offset_hz(harmonic, f_ref)
    current = pattern_current(slot_errors, icp, harmonic, f_ref)
    impedance = filter_impedance(offset, r, c1, c2)
    ripple = current * impedance
    beta = fm_index(kvco_hz, ripple, offset)
    return Sideband(offset_hz=offset, current_a=current, impedance_ohm=impedance,
                    ripple_v=ripple, beta=beta, dbc=sideband_dbc(beta))


def worst(levels):
    """Key and value of the highest sideband (dBc) of a mapping."""
    if levels is None:
        raise ValueError("sideband levels are missing")
    items = list(dict(levels).items())
    if not items:
        raise ValueError("sideband levels are empty")
    checked = [(key, _finite(value, f"sideband of {key!r}")) for key, value in items]
    return max(checked, key=lambda item: item[1])
