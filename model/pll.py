# =============================================================================
# pll.py -- edge-by-edge loop model of the clock PLL
# =============================================================================

import math
from dataclasses import dataclass, field

import numpy as np

from model import direction, loopfilter, measure, plan

F_REF         = plan.F_REF_HZ
REF_PERIOD    = 1 / F_REF
PHASES        = plan.PHASES
VDD           = 1.8
PRESET_R      = 1.0e3
PRESET_LEVELS = (1 / 3, 1 / 2, 2 / 3)
ICP_BITS      = 5


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _positive(value, name):
    number = _finite(value, name)
    if number <= 0:
        raise ValueError(f"{name} must be positive, not {number}")
    return number


def _code(value, name, bits):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if not 0 <= value < 2 ** bits:
        raise ValueError(f"{name} = {value} does not fit in {bits} bits")
    return int(value)


# -----------------------------------------------------------------------------
# Ring: band table
# -----------------------------------------------------------------------------
class Ring:
    """Frequency against vctrl for each band, linear between measured points.

    Outside its measured points a band is extrapolated along its end segment.
    Every band tunes the same way, rising or falling with vctrl.
    """

    def __init__(self, table, lag=0.0, lagged=1.0):
        if not table:
            raise ValueError("the band table is empty")
        self.lag = _finite(lag, "control lag")
        self.lagged = _finite(lagged, "lagged share")
        if self.lag < 0 or not 0 <= self.lagged <= 1:
            raise ValueError("the control lag must not be negative and its share within 0 to 1")
        self.table = {}
        for band, (vctrl, hz) in table.items():
            band = _code(band, "band", 4)
            vctrl = np.array([_finite(v, "vctrl") for v in vctrl])
            hz = np.array([_positive(f, "ring frequency") for f in hz])
            if vctrl.size < 2 or vctrl.size != hz.size:
                raise ValueError(f"band {band} needs two or more (vctrl, frequency) points")
            order = np.argsort(vctrl)
            vctrl, hz = vctrl[order], hz[order]
            if np.any(np.diff(vctrl) <= 0):
                raise ValueError(f"band {band} has a repeated vctrl point")
            self.table[band] = (vctrl, hz)
        self.direction = direction.table_direction(self.table)

    @classmethod
    def from_points(cls, points, **options):
        """Ring from (band, vctrl, hz) triples, as the ring runs measure them."""
        grouped = {}
        for band, vctrl, hz in points:
            grouped.setdefault(band, ([], []))
            grouped[band][0].append(vctrl)
            grouped[band][1].append(hz)
        return cls(grouped, **options)

    @classmethod
    def linear(cls, centres, relative_gain, middle=VDD / 2, window=(0.6, 1.2)):
        """Ring whose every band has the same relative gain (1/V) about middle."""
        gain = _finite(relative_gain, "relative gain")
        if gain == 0:
            raise ValueError("a ring of no gain cannot be tuned")
        low, high = window
        table = {}
        for band, hz in centres.items():
            hz = _positive(hz, "band centre")
            table[band] = ((low, high), (hz * (1 + gain * (low - middle)),
                                         hz * (1 + gain * (high - middle))))
        return cls(table)

    def _band(self, band):
        if band not in self.table:
            raise ValueError(f"band {band!r} is not in the table")
        return self.table[band]

    def frequency(self, band, vctrl):
        points, hz = self._band(band)
        v = _finite(vctrl, "vctrl")
        if v < points[0]:
            # A ring starved this far stalls rather than running backwards,
            # so the extrapolation stops at a tenth of the lowest point.
            slope = (hz[1] - hz[0]) / (points[1] - points[0])
            return float(max(hz[0] + slope * (v - points[0]), hz[0] / 10))
        if v > points[-1]:
            slope = (hz[-1] - hz[-2]) / (points[-1] - points[-2])
            return float(max(hz[-1] + slope * (v - points[-1]), hz[-1] / 10))
        return float(np.interp(v, points, hz))

    def gain(self, band, vctrl, span=0.02):
        """Kvco in Hz/V, as the slope across vctrl +- span."""
        v = _finite(vctrl, "vctrl")
        return (self.frequency(band, v + span) - self.frequency(band, v - span)) / (2 * span)

    def tune(self, band, hz):
        """vctrl at which band runs at hz."""
        points, table = self._band(band)
        if self.direction == direction.FALLING:
            points, table = points[::-1], table[::-1]
        target = _positive(hz, "target frequency")
        if target < table[0]:
            slope = (table[1] - table[0]) / (points[1] - points[0])
            return float(points[0] + (target - table[0]) / slope)
        if target > table[-1]:
            slope = (table[-1] - table[-2]) / (points[-1] - points[-2])
            return float(points[-1] + (target - table[-1]) / slope)
        return float(np.interp(target, table, points))


# -----------------------------------------------------------------------------
# Pump and detector
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Pump:
    """Measured up and dn currents over vctrl at one code, and the overlap.

    up and down may be single values or one value for each vctrl point.
    Between points the currents are linear, beyond them they hold.
    """

    up: object
    down: object
    overlap: float
    code: int = 13
    vctrl: object = None
    idle: float = 0.0
    polarity: int = direction.STRAIGHT

    def __post_init__(self):
        up = np.atleast_1d(np.array(self.up, dtype=float))
        down = np.atleast_1d(np.array(self.down, dtype=float))
        if up.shape != down.shape or up.ndim != 1:
            raise ValueError("up and dn currents differ in count")
        if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
            raise ValueError("a pump current is not finite")
        if np.any(up <= 0) or np.any(down <= 0):
            raise ValueError("pump currents must be positive")
        if self.vctrl is None:
            if up.size != 1:
                raise ValueError("currents at several points need their vctrl points")
            points = np.array([0.0])
        else:
            points = np.atleast_1d(np.array(self.vctrl, dtype=float))
            if points.shape != up.shape or np.any(np.diff(points) <= 0):
                raise ValueError("vctrl points must rise and match the currents")
        overlap = _finite(self.overlap, "overlap")
        if not 0 <= overlap < REF_PERIOD / 2:
            raise ValueError(f"overlap {overlap} s is outside 0 to half a period")
        code = _code(self.code, "pump code", ICP_BITS)
        if code == 0:
            raise ValueError("the pump was measured at code 0")
        _finite(self.idle, "idle current")
        if isinstance(self.polarity, bool) or self.polarity not in (1, -1):
            raise ValueError(f"pump polarity {self.polarity!r} is not +1 or -1")
        object.__setattr__(self, "_table", (points, up, down))

    def currents(self, vctrl, code=None):
        """(up, dn) in A at vctrl, scaled from the measured code to code."""
        points, up, down = self._table
        v = _finite(vctrl, "vctrl")
        scale = 1.0 if code is None else _code(code, "pump code", ICP_BITS) / self.code
        return (scale * float(np.interp(v, points, up)),
                scale * float(np.interp(v, points, down)))

    def detector_currents(self, vctrl, code=None):
        """(current on the detector's up, on its dn) in A; crossed, up drives the pump's dn."""
        up, down = self.currents(vctrl, code)
        return (up, down) if self.polarity == direction.STRAIGHT else (down, up)

    def charge(self, ref, fb, vctrl, code=None):
        """Charge into vctrl for one pair of ref and fb edges (s), in C.

        The later edge asserts its side too, and both clear one overlap later.
        """
        up, down = self.detector_currents(vctrl, code)
        clear = max(ref, fb) + self.overlap
        return self.polarity * (up * (clear - ref) - down * (clear - fb))

    def static_error(self, vctrl, code=None):
        """fb minus ref (s) at which each reference period gives no net charge."""
        up, down = self.detector_currents(vctrl, code)
        charge = self.overlap * (down - up) - self.polarity * self.idle * REF_PERIOD
        return charge / (up if charge > 0 else down)

    def idle_for(self, vctrl, error, code=None):
        """Idle current (A) that puts the static error at error (s)."""
        up, down = self.detector_currents(vctrl, code)
        error = _finite(error, "static error")
        if abs(error) >= REF_PERIOD / 2:
            raise ValueError(f"static error {error} s is over half a period")
        charge = error * (up if error > 0 else down)
        return self.polarity * (self.overlap * (down - up) - charge) / REF_PERIOD


# -----------------------------------------------------------------------------
# Filter: exact update for a constant current
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Filter:
    """C1 from vc1 to vss, R from vc1 to vctrl, C2 from vctrl to vss."""

    r: float
    c1: float
    c2: float

    def __post_init__(self):
        for name in ("r", "c1", "c2"):
            _positive(getattr(self, name), name)

    @property
    def tau(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    def impedance(self, s):
        return loopfilter.impedance(s, self.r, self.c1, self.c2)

    def segment(self, vc1, vctrl, current, preset=None, preset_r=PRESET_R):
        """Trajectory from (vc1, vctrl) under a constant pump current.

        With preset given (in V) both nodes are also driven through preset_r.
        """
        if preset is None:
            return _ChargeSegment(self, vc1, vctrl, current)
        return _PresetSegment(self, vc1, vctrl, current, preset, preset_r)

    def advance(self, vc1, vctrl, current, dt, preset=None, preset_r=PRESET_R):
        """(vc1, vctrl) after dt seconds."""
        vc1, vctrl, _ = self.segment(vc1, vctrl, current, preset, preset_r).at(dt)
        return vc1, vctrl


class _ChargeSegment:
    # The total charge grows as I t, and the difference d = vctrl - vc1
    # relaxes with tau = R C1 C2 / (C1 + C2) toward I R C1 / (C1 + C2).
    def __init__(self, lpf, vc1, vctrl, current):
        self.c1, self.c2, self.tau = lpf.c1, lpf.c2, lpf.tau
        self.current = current
        self.charge = lpf.c1 * vc1 + lpf.c2 * vctrl
        self.final = current * lpf.r * lpf.c1 / (lpf.c1 + lpf.c2)
        self.start = vctrl - vc1 - self.final

    def terms(self):
        total = self.c1 + self.c2
        constant = (self.charge + self.c1 * self.final) / total
        return constant, self.current / total, [(self.c1 * self.start / total, -1 / self.tau)]

    def at(self, t):
        """(vc1, vctrl, mean vctrl over the first t seconds)."""
        total = self.c1 + self.c2
        decay = math.exp(-t / self.tau)
        difference = self.final + self.start * decay
        vc1 = (self.charge + self.current * t - self.c2 * difference) / total
        if t > 0:
            mean_difference = self.final + self.start * self.tau * (1 - decay) / t
        else:
            mean_difference = difference
        mean_vc1 = (self.charge + self.current * t / 2 - self.c2 * mean_difference) / total
        return vc1, vc1 + difference, mean_vc1 + mean_difference


class _PresetSegment:
    # Both nodes tied to the level through preset_r make the state matrix
    # regular, so x(t) = x_inf + V exp(L t) V^-1 (x0 - x_inf).
    def __init__(self, lpf, vc1, vctrl, current, level, preset_r):
        g, gp = 1 / lpf.r, 1 / _positive(preset_r, "preset resistance")
        level = _finite(level, "preset level")
        matrix = np.array([[-(g + gp) / lpf.c1, g / lpf.c1],
                           [g / lpf.c2, -(g + gp) / lpf.c2]])
        drive = np.array([gp * level / lpf.c1, (current + gp * level) / lpf.c2])
        self.final = -np.linalg.solve(matrix, drive)
        self.rates, self.vectors = np.linalg.eig(matrix)
        self.weights = np.linalg.solve(self.vectors, np.array([vc1, vctrl]) - self.final)

    def terms(self):
        return (float(self.final[1]), 0.0,
                [(float((self.vectors[1, i] * self.weights[i]).real), float(self.rates[i].real))
                 for i in range(2)])

    def at(self, t):
        modes = np.exp(self.rates * t)
        if t > 0:
            means = (modes - 1) / (self.rates * t)
        else:
            means = np.ones(2)
        state = (self.final + self.vectors @ (modes * self.weights)).real
        mean = (self.final + self.vectors @ (means * self.weights)).real
        return float(state[0]), float(state[1]), float(mean[1])


class _LaggedSegment:
    # The ring follows vctrl partly at once and partly through a first-order
    # lag, x' = (vctrl - x) / lag.  vctrl is a + b t + sum c exp(r t) over a
    # segment, so x has the same form plus its own decay.
    def __init__(self, inner, ring, lagged_state):
        self.inner = inner
        self.lag, self.share = ring.lag, ring.lagged
        self.constant, self.slope, terms = inner.terms()
        self.terms = []
        for weight, rate in terms:
            if abs(1 + rate * self.lag) < 1e-6:
                rate *= 1 + 1e-5
            self.terms.append((weight / (1 + rate * self.lag), rate))
        self.decay = lagged_state - self._forced(0.0)

    def _forced(self, t):
        return (self.constant + self.slope * (t - self.lag)
                + sum(weight * math.exp(rate * t) for weight, rate in self.terms))

    def lagged(self, t):
        return self._forced(t) + self.decay * math.exp(-t / self.lag)

    def at(self, t):
        """(vc1, vctrl, mean of the ring's control over the first t seconds)."""
        vc1, vctrl, mean = self.inner.at(t)
        if t > 0:
            lagged = (self.constant + self.slope * (t / 2 - self.lag)
                      + sum(weight * math.expm1(rate * t) / (rate * t)
                            for weight, rate in self.terms)
                      - self.decay * self.lag * math.expm1(-t / self.lag) / t)
        else:
            lagged = self.lagged(0.0)
        return vc1, vctrl, (1 - self.share) * mean + self.share * lagged


# -----------------------------------------------------------------------------
# Divider and merge
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Divider:
    """Latency from start to the first merged edge and the slot pattern.

    latency is in VCO cycles, a number or a mapping from N.  slots maps N to
    the three measured offsets of merged edges 0, 1 and 2 in VCO cycles; an N
    not in it takes the plan's j N / 3.
    """

    latency: object
    slots: dict = field(default_factory=dict)

    def __post_init__(self):
        if isinstance(self.latency, dict):
            for n, cycles in self.latency.items():
                plan.channel(n)
                _positive(cycles, f"latency at N = {n}")
        else:
            _positive(self.latency, "latency")
        for n, offsets in self.slots.items():
            self._check_slots(n, offsets)

    @staticmethod
    def _check_slots(n, offsets):
        plan.channel(n)
        values = [_finite(value, "slot") for value in offsets]
        if len(values) != PHASES or values[0] != 0:
            raise ValueError(f"N = {n} needs three slots starting at 0")
        if not 0 < values[1] < values[2] < n:
            raise ValueError(f"slots {values} at N = {n} are out of order")

    def latency_at(self, n):
        if isinstance(self.latency, dict):
            if n not in self.latency:
                raise ValueError(f"no divider latency at N = {n}")
            return float(self.latency[n])
        plan.channel(n)
        return float(self.latency)

    def slots_at(self, n):
        if n in self.slots:
            return tuple(float(value) for value in self.slots[n])
        channel = plan.channel(n)
        return tuple(channel.slot(j) for j in range(PHASES))

    def gap(self, n, index):
        """VCO cycles from merged edge index to the next one."""
        slots = self.slots_at(n)
        j = index % PHASES
        return (slots[j + 1] if j + 1 < PHASES else n) - slots[j]

    def edge_phases(self, n, count):
        """Phase of the first count merged edges after start, in VCO cycles."""
        slots = self.slots_at(n)
        index = np.arange(count)
        return self.latency_at(n) + (index // PHASES) * n + np.take(slots, index % PHASES)


# -----------------------------------------------------------------------------
# Edge loop
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Controls:
    """Inputs of the macro during one reference cycle.

    level is the preset level as a fraction of VDD (1/3, 1/2 or 2/3), and
    icp None keeps the code that the pump was measured at.
    """

    band: int
    n: int
    pump: bool = True
    preset: bool = False
    level: float = 1 / 2
    counters: bool = True
    icp: object = None


@dataclass
class LoopState:
    vc1: float
    vctrl: float
    phase: float = 0.0


IDLE, UP, DOWN, BOTH = range(4)


class EdgeLoop:
    """Detector, pump, filter, ring and divider, stepped one reference cycle.

    Cycle k covers k T_ref - T_ref / 2 to k T_ref + T_ref / 2, with reference
    edge k in its middle.  Each step returns the feedback edges of its cycle.
    """

    def __init__(self, ring, pump, lpf, divider, vdd=VDD, state=None, preset_r=PRESET_R,
                 drift=None):
        self.ring, self.pump, self.filter, self.divider = ring, pump, lpf, divider
        direction.loop_sign(ring.direction, pump.polarity)
        self.vdd = _positive(vdd, "vdd")
        self.preset_r = _positive(preset_r, "preset resistance")
        state = LoopState(0.0, 0.0, 0.0) if state is None else state
        self.vc1 = _finite(state.vc1, "vc1")
        self.vctrl = _finite(state.vctrl, "vctrl")
        self.lagged = self.vctrl
        self.phase = _finite(state.phase, "VCO phase")
        self.drift = _drift_table(drift)
        self.cycle = 0
        self.time = -REF_PERIOD / 2
        self.next_ref = 0.0
        self.ref_shift = 0.0
        self.detector = IDLE
        self.clear_at = math.inf
        self.running = False
        self.n = None
        self.edge_index = 0
        self.next_edge = math.inf
        self.reference_edges = np.array([])

    @classmethod
    def in_lock(cls, ring, pump, lpf, divider, band, n, vdd=VDD, **options):
        """Loop with counters running, the ring on channel n and fb on its static error."""
        channel = plan.channel(n)
        vctrl = ring.tune(band, channel.f_out_hz)
        loop = cls(ring, pump, lpf, divider, vdd, LoopState(vctrl, vctrl, 0.0), **options)
        loop.running, loop.n = True, n
        loop.next_edge = divider.latency_at(n)
        lead = REF_PERIOD / 2 + pump.static_error(vctrl)
        loop.phase = loop.next_edge - channel.f_out_hz * lead
        return loop

    @property
    def state(self):
        return LoopState(self.vc1, self.vctrl, self.phase)

    def shift_reference(self, seconds):
        """Move every later reference edge by seconds (positive is later)."""
        step = _finite(seconds, "reference step")
        if abs(step) >= REF_PERIOD / 2:
            raise ValueError("a reference step must stay within half a period")
        self.next_ref += step
        self.ref_shift += step

    # -------------------------------------------------------------------------
    # One reference cycle
    # -------------------------------------------------------------------------
    def _check(self, controls):
        if not isinstance(controls, Controls):
            raise ValueError("step takes a Controls record")
        self.ring._band(_code(controls.band, "band", 4))
        plan.channel(controls.n)
        level = _finite(controls.level, "preset level")
        if not any(abs(level - allowed) < 1e-9 for allowed in PRESET_LEVELS):
            raise ValueError(f"preset level {controls.level!r} is not 1/3, 1/2 or 2/3 of VDD")
        if controls.icp is not None:
            _code(controls.icp, "pump code", ICP_BITS)

    def _current(self, controls):
        if not controls.pump:
            return 0.0
        if self.detector == IDLE:
            return self.pump.idle
        up, down = self.pump.currents(self.vctrl, controls.icp)
        if self.vctrl >= self.vdd:
            up = 0.0
        if self.vctrl <= 0:
            down = 0.0
        if self.pump.polarity == direction.STRAIGHT:
            steered = {UP: up, DOWN: -down, BOTH: up - down}
        else:
            steered = {UP: -down, DOWN: up, BOTH: up - down}
        return self.pump.idle + steered[self.detector]

    def _speed(self, t):
        """Ring frequency over its band table at loop time t."""
        if self.drift is None:
            return 1.0
        times, offsets = self.drift
        return 1.0 + float(np.interp(t, times, offsets))

    def _time_to_edge(self, segment, band, need, limit):
        """Time at which the ring gains need cycles, or None past limit.

        The ring is taken as linear across one segment, which is exact between
        two measured points, so its phase gain over t is t f(mean vctrl over t).
        """
        def gained(t):
            return t * self.ring.frequency(band, segment.at(t)[2]) * self._speed(self.time + t / 2)

        if need <= 0:
            return 0.0
        if gained(limit) < need:
            return None
        low, high = 0.0, limit
        t = min(limit, need / (self.ring.frequency(band, self.vctrl) * self._speed(self.time)))
        for _ in range(60):
            error = gained(t) - need
            if abs(error) < 1e-9:
                return t
            if error > 0:
                high = t
            else:
                low = t
            t -= error / self.ring.frequency(band, segment.at(t)[1])
            if not low < t < high:
                t = (low + high) / 2
        return t

    def _detector_edge(self, own, other):
        if self.detector == IDLE:
            self.detector = own
        elif self.detector == other:
            self.detector, self.clear_at = BOTH, self.time + self.pump.overlap

    def _on_reference(self, controls):
        if controls.counters and not self.running:
            self.running, self.n, self.edge_index = True, controls.n, 0
            self.next_edge = self.phase + self.divider.latency_at(controls.n)
        if controls.pump:
            self._detector_edge(UP, DOWN)

    def _on_feedback(self, controls):
        self.n = controls.n
        self.next_edge += self.divider.gap(self.n, self.edge_index)
        self.edge_index += 1
        if controls.pump:
            self._detector_edge(DOWN, UP)

    def step(self, controls):
        self._check(controls)
        end = self.time + REF_PERIOD
        if not controls.counters:
            self.running, self.next_edge = False, math.inf
        if not controls.pump:
            self.detector, self.clear_at = IDLE, math.inf
        preset = controls.level * self.vdd if controls.preset else None

        edges, references = [], []
        while self.time < end:
            current = self._current(controls)
            segment = self.filter.segment(self.vc1, self.vctrl, current, preset, self.preset_r)
            if self.ring.lag > 0:
                segment = _LaggedSegment(segment, self.ring, self.lagged)
            stop = min(self.next_ref, self.clear_at, end)
            dt = stop - self.time
            event = "ref" if stop == self.next_ref else "clear" if stop == self.clear_at else "end"
            if self.running:
                found = self._time_to_edge(segment, controls.band, self.next_edge - self.phase, dt)
                if found is not None:
                    dt, event = found, "fb"

            self.vc1, self.vctrl, mean = segment.at(dt)
            self.lagged = segment.lagged(dt) if self.ring.lag > 0 else self.vctrl
            self.phase += (dt * self.ring.frequency(controls.band, mean)
                           * self._speed(self.time + dt / 2))
            self.time = self.time + dt if event == "fb" else stop

            if event == "fb":
                self.phase = self.next_edge
                edges.append(self.time)
                self._on_feedback(controls)
            elif event == "ref":
                references.append(self.time)
                self.next_ref = (self.cycle_of(self.time) + 1) * REF_PERIOD + self.ref_shift
                self._on_reference(controls)
            elif event == "clear":
                self.detector, self.clear_at = IDLE, math.inf
        self.time = end
        self.cycle += 1
        self.reference_edges = np.array(references)
        return np.array(edges)

    def cycle_of(self, t):
        return int(math.floor((t - self.ref_shift) / REF_PERIOD + 0.5))


def _drift_table(drift):
    if drift is None:
        return None
    try:
        times, offsets = (np.array(values, dtype=float) for values in drift)
    except (TypeError, ValueError):
        raise ValueError("the drift must be (times, relative offsets)") from None
    if times.ndim != 1 or times.shape != offsets.shape or times.size < 1:
        raise ValueError("the drift needs one offset for each time")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(offsets))):
        raise ValueError("a drift value is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("drift times must rise")
    if np.any(np.abs(offsets) >= 0.1):
        raise ValueError("a drift offset reaches 10 %")
    return times, offsets


# -----------------------------------------------------------------------------
# Phase step on the edge model
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class StepStart:
    """Filter nodes (V) and the first phase error (s) of a run started near lock."""

    vctrl: float
    vc1: float
    error: float


def step_run(ring, pump, lpf, divider, band, n, step, start, before, after, vdd=VDD,
             drift=None):
    """fb minus ref (s) at each reference edge of a run from start, stepped after before cycles.

    Reference edge 0 meets its feedback edge start.error later, with the
    filter nodes at start.  Loop time 0 is that reference edge, which is the
    time axis of drift.
    """
    for value, name in ((before, "cycles before the step"), (after, "cycles after it")):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
            raise ValueError(f"{name} must be a positive integer")
    if not isinstance(start, StepStart):
        raise ValueError("start takes a StepStart record")
    error = _finite(start.error, "start error")
    if abs(error) >= REF_PERIOD / 2:
        raise ValueError("the start error must stay within half a period")
    loop = EdgeLoop.in_lock(ring, pump, lpf, divider, band, n, vdd, drift=drift)
    loop.vc1 = _finite(start.vc1, "start vc1")
    loop.vctrl = loop.lagged = _finite(start.vctrl, "start vctrl")
    speed = ring.frequency(band, loop.vctrl) * loop._speed(0.0)
    loop.phase = loop.next_edge - speed * (REF_PERIOD / 2 + error)
    controls = Controls(band=band, n=n)

    references, feedback = [], []
    for cycle in range(before + after + 1):
        if cycle == before:
            loop.shift_reference(step)
        feedback.extend(loop.step(controls))
        references.extend(loop.reference_edges)
    return measure.phase_errors(np.array(references[:before + after]), np.array(feedback))


def step_response(ring, pump, lpf, divider, band, n, step, cycles, settle=300, vdd=VDD):
    """fb minus ref (s) at each reference edge from the step on, in lock before it.

    The loop first runs settle cycles in lock so that the ripple and the
    static error have settled, then every later reference edge moves by step.
    """
    if cycles < 1 or settle < 0:
        raise ValueError("cycles must be positive and settle not negative")
    loop = EdgeLoop.in_lock(ring, pump, lpf, divider, band, n, vdd)
    controls = Controls(band=band, n=n)
    for _ in range(settle):
        loop.step(controls)
    loop.shift_reference(step)

    references, feedback = [], []
    for _ in range(cycles + 1):
        feedback.extend(loop.step(controls))
        references.extend(loop.reference_edges)
    return measure.phase_errors(np.array(references[:cycles]), np.array(feedback))


# -----------------------------------------------------------------------------
# Linear form and pump table
# -----------------------------------------------------------------------------
def loop_figures(n, icp_up, icp_down, kvco_hz, f_out, r, c1, c2, lag=0.0, phases=PHASES,
                 polarity=direction.STRAIGHT):
    """(bandwidth in MHz, phase margin in deg) of the linear loop at N.

    The pump gain is the mean of up and dn, since a phase error larger
    than the few ps of static offset meets each current in turn. phases = 1
    gives the plain divide-by-N loop of the same channel.  Kvco carries the
    ring's direction and polarity the pump's wiring.
    """
    channel = plan.channel(n)
    up, down = _positive(icp_up, "up current"), _positive(icp_down, "dn current")
    kvco = _finite(kvco_hz, "Kvco")
    if abs(_positive(f_out, "f_out") / channel.f_out_hz - 1) > 0.01:
        raise ValueError(f"f_out {f_out / 1e6:.1f} MHz is not channel N = {n}")
    values = dict(icp=(up + down) / 2, kvco_hz=kvco, n=n, r=_positive(r, "R"),
                  c1=_positive(c1, "C1"), c2=_positive(c2, "C2"), lag=_finite(lag, "control lag"),
                  phases=phases, polarity=polarity)
    return (loopfilter.bandwidth(**values) / 1e6, loopfilter.phase_margin(**values))


def pump_codes(kvco_by_n, reference_n=24, reference_code=14, polarity=direction.STRAIGHT):
    """icp code for each N that holds Icp Kvco / N at its value at reference_n."""
    if reference_n not in kvco_by_n:
        raise ValueError(f"no gain at the reference N = {reference_n}")
    _code(reference_code, "reference code", ICP_BITS)
    gains = {n: loopfilter.loop_gain(_finite(kvco, f"Kvco at N = {n}"), polarity)
             for n, kvco in kvco_by_n.items()}
    target = reference_code * gains[reference_n] / reference_n
    codes = {}
    for n, kvco in gains.items():
        plan.channel(n)
        code = int(round(target * n / kvco))
        if not 1 <= code < 2 ** ICP_BITS:
            raise ValueError(f"N = {n} needs pump code {code}, outside 1 to 31")
        codes[n] = code
    return codes
