# =============================================================================
# loopfilter.py -- linear loop gain, bandwidth and phase margin
# =============================================================================
"""Continuous-time loop of jujumerge.

G(s) = Icp * Kvco * P * Z(s) / (2 pi N s), Kvco in rad/s/V, with
Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))) and the
detector's half-period delay exp(-s T_cmp / 2).  P is the number of merged
counters, 3 in jujumerge, and the detector compares at f_ref P / 3, so P = 1
is a plain divide-by-N with the reference divided by 3.  The ring's frequency
follows vctrl with a first-order lag 1 / (1 + s lag), which the vcobias
mirrors set.  Kvco carries the ring's direction and polarity the pump's
wiring (+1 straight, -1 with up and dn crossed); their product must be
positive.  The bandwidth is the closed-loop -3 dB frequency of the
reference-to-output phase transfer.
"""

import numpy as np

F_REF = 100e6
MERGE_PHASES = 3

# Filter as drawn: 4 kOhm, 61 and 2 MIM units of about 1.82 pF
LPF_R  = 4.0e3
LPF_C1 = 61 * 1.82e-12
LPF_C2 = 2 * 1.82e-12
ICP_STEP = 2.5e-6


def loop_gain(kvco_hz, polarity=1):
    """Kvco times the pump's polarity; a loop of the wrong sign is refused."""
    if isinstance(polarity, bool) or polarity not in (1, -1):
        raise ValueError(f"the pump's polarity must be +1 or -1, not {polarity!r}")
    gain = kvco_hz * polarity
    if not gain > 0:
        raise ValueError(f"Kvco {kvco_hz / 1e6:.0f} MHz/V with the pump's polarity "
                         f"{polarity:+d} makes the loop positive feedback")
    return gain


def impedance(s, r, c1, c2):
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def compare_rate(phases=MERGE_PHASES):
    """Detector rate (Hz) with phases merged counters, 1 or 3."""
    whole = isinstance(phases, int) and not isinstance(phases, bool)
    if not whole or phases not in (1, MERGE_PHASES):
        raise ValueError(f"phases must be 1 or {MERGE_PHASES}, not {phases!r}")
    return F_REF * phases / MERGE_PHASES


def open_loop(f, icp, kvco_hz, n, r, c1, c2, delay=True, lag=0.0, phases=MERGE_PHASES,
              polarity=1):
    if not lag >= 0:
        raise ValueError(f"the ring's control lag {lag!r} is not a time")
    rate = compare_rate(phases)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    kvco = 2 * np.pi * loop_gain(kvco_hz, polarity)
    gain = icp * kvco * phases * impedance(s, r, c1, c2) / (2 * np.pi * n * s)
    if delay:
        gain = gain * np.exp(-s / (2 * rate))
    return gain / (1 + s * lag)


def closed_loop(f, icp, kvco_hz, n, r, c1, c2, delay=True, lag=0.0, phases=MERGE_PHASES,
                polarity=1):
    gain = open_loop(f, icp, kvco_hz, n, r, c1, c2, delay, lag, phases, polarity)
    return gain / (1 + gain)


def _grid():
    return np.logspace(3, 8.5, 40001)


def crossover(icp, kvco_hz, n, r, c1, c2, delay=True, lag=0.0, phases=MERGE_PHASES,
              polarity=1):
    f = _grid()
    magnitude = np.abs(open_loop(f, icp, kvco_hz, n, r, c1, c2, delay, lag, phases, polarity))
    above = np.nonzero(magnitude >= 1)[0]
    if len(above) == 0 or above[-1] + 1 >= len(f):
        raise ValueError("open-loop gain never crosses unity in the grid")
    i = above[-1]
    return float(np.interp(0.0, [-np.log(magnitude[i]), -np.log(magnitude[i + 1])], [f[i], f[i + 1]]))


def phase_margin(icp, kvco_hz, n, r, c1, c2, delay=True, lag=0.0, phases=MERGE_PHASES,
                 polarity=1):
    fc = crossover(icp, kvco_hz, n, r, c1, c2, delay, lag, phases, polarity)
    gain = open_loop(fc, icp, kvco_hz, n, r, c1, c2, delay, lag, phases, polarity)
    return float(180 + np.degrees(np.angle(gain)))


def bandwidth(icp, kvco_hz, n, r, c1, c2, delay=True, lag=0.0, phases=MERGE_PHASES,
              polarity=1):
    f = _grid()
    magnitude = np.abs(closed_loop(f, icp, kvco_hz, n, r, c1, c2, delay, lag, phases, polarity))
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("closed loop has no -3 dB point in the grid")
    i = below[0]
    level = 1 / np.sqrt(2)
    return float(np.interp(level, [magnitude[i], magnitude[i - 1]], [f[i], f[i - 1]]))


def peaking_db(icp, kvco_hz, n, r, c1, c2, delay=True, lag=0.0, polarity=1):
    magnitude = np.abs(closed_loop(_grid(), icp, kvco_hz, n, r, c1, c2, delay, lag,
                                   polarity=polarity))
    return float(20 * np.log10(magnitude.max()))


# -----------------------------------------------------------------------------
# Averaged state equations and the preset that skips the slow mode
# -----------------------------------------------------------------------------
def state_matrix(icp, kvco_hz, n, r, c1, c2, polarity=1):
    """d/dt of (fb lag in s, vctrl offset, vc1 offset) for the averaged loop."""
    loop_gain(kvco_hz, polarity)
    lag_rate = MERGE_PHASES * kvco_hz / (n * F_REF)
    return np.array([
        [0.0,                            -lag_rate,       0.0],
        [polarity * icp * F_REF / c2,    -1 / (r * c2),   1 / (r * c2)],
        [0.0,                             1 / (r * c1),  -1 / (r * c1)],
    ])


def slow_mode_preset(icp, kvco_hz, n, r, c1, c2, lag, polarity=1):
    """Offset of vctrl and vc1 that leaves the slowest mode out of a phase step.

    With both filter nodes preset by this much off the lock point, the step
    of `lag` seconds decays with the two faster modes only.
    """
    matrix = state_matrix(icp, kvco_hz, n, r, c1, c2, polarity)
    values, left = np.linalg.eig(matrix.T)
    slow = left[:, np.argmin(np.abs(values.real))].real
    if abs(slow[1] + slow[2]) < 1e-12 * np.abs(slow).max():
        raise ValueError("the slow mode cannot be reached through the filter nodes")
    return float(-slow[0] * lag / (slow[1] + slow[2]))


def step_response(icp, kvco_hz, n, r, c1, c2, state, times, polarity=1):
    """Fb lag at the given times from an initial state, averaged model."""
    matrix = state_matrix(icp, kvco_hz, n, r, c1, c2, polarity)
    values, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, np.asarray(state, dtype=float))
    modes = np.exp(np.outer(np.asarray(times, dtype=float), values))
    return (modes * (vectors[0] * weights)).sum(axis=1).real


if __name__ == "__main__":
    values = dict(icp=45e-6, kvco_hz=400e6, n=24, r=4e3, c1=110e-12, c2=8.5e-12)
    print("crossover %.3f MHz" % (crossover(**values) / 1e6))
    print("bandwidth %.3f MHz" % (bandwidth(**values) / 1e6))
    print("phase margin %.1f deg" % phase_margin(**values))
    print("peaking %.2f dB" % peaking_db(**values))
