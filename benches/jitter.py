# =============================================================================
# jitter.py -- random jitter estimate from the ISF and .noise
# =============================================================================

import bisect
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import benchlib
import blocks
from benchlib import ROOT, BenchError, figure, note
from model import loopfilter, measure, plan

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------
STEPS_PER_CYCLE  = 200
WARM_UP          = 25e-9
KNOT_CYCLES      = 12
REFERENCE_CYCLES = 4
KICKS            = 24
DOUBLE_KICKS     = 2
KICK_SPACING     = 3
KICK_SETTLE      = 1.5
KICK_CHARGE      = 1e-15
KICK_EDGE        = 4e-12
KICK_FLAT        = 8e-12
BIAS_STEP        = 4e-3
HOLD_CAP         = 1e-9
BIAS_SETTLE      = 2
BIAS_CYCLES      = 6
HELD_POINTS      = 10
HARMONICS        = 8
WHITE_AT         = 1e6
SWEEP            = (4, 1e3, 1e10)

# Scales of the controlled sources that weight the held decks' outputs, which
# keep their operating-point voltages near a volt
WEIGHT_SCALE     = 1e-13
GAIN_SCALE       = 1e9

BAND             = (10e3, 50e6)
OFFSETS          = 400
REFERENCE_FLOOR  = -150.0

# Edge jitter of the CMOS feedback and output paths, kT/C over the slope
EDGE_CAP         = 10e-15
EDGE_TIME        = 40e-12
FEEDBACK_STAGES  = 12
OUTPUT_STAGES    = 6
PFD_STAGES       = 4

LINEARITY_LIMIT  = 0.25
CHARGE_LIMIT     = 0.05
KVCO_SPREAD      = 2.0
SILENT_SHARE     = 2e-2

STAGES   = ("s0p", "s0n", "s1p", "s1n", "s2p", "s2n")
PARTNER  = {"s0p": "s0n", "s0n": "s0p", "s1p": "s1n", "s1n": "s1p", "s2p": "s2n",
            "s2n": "s2p"}
RING     = "xvco"
SOURCES  = ("ring thermal", "ring flicker", "control path", "pump and pfd",
            "filter resistor", "divider, merge and reference")
RING_PARTS    = ("xvco.xcore.", "xvco.xtap", "xvco.xclk", "xvco.xdum")
CONTROL_PARTS = ("xvco.xbias.", "xbias.", "rcp")


# -----------------------------------------------------------------------------
# Impulse sensitivity function
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class KickFit:
    period: np.ndarray
    shifts: np.ndarray
    phases: np.ndarray
    residual: float


def crossing_sequence(rises, falls):
    """Crossings in time order with their half-period index and a fall flag."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    times = np.concatenate([rises, falls])
    fall = np.concatenate([np.zeros(rises.size), np.ones(falls.size)])
    order = np.argsort(times)
    times, fall = times[order], fall[order]
    if times.size < 4:
        raise BenchError(f"{times.size} crossings, too few to fit a period")
    if np.any(fall[1:] == fall[:-1]):
        raise BenchError("the crossings do not alternate between rise and fall")
    return times, np.arange(times.size, dtype=float), fall


def baseline(half, spacing):
    """Cubic spline basis over the half-period index, a knot every spacing."""
    x = half / half[-1]
    columns = [np.ones_like(x), x, x ** 2, x ** 3]
    step = spacing / half[-1]
    for knot in np.arange(step, 1 - step / 2, step):
        columns.append(np.maximum(x - knot, 0) ** 3)
    return columns


def fit_kicks(rises, falls, kicks, settle, lead, knots):
    """Period, crossing shift and phase of every kick from one kicked run.

    Each crossing is a smooth drift (a cubic spline with a knot every knots
    seconds), a fall offset and the shifts of the kicks before it.
    Crossings from lead seconds before a kick's centre to settle seconds
    after it are left out: the pulse is still on, or the ring's amplitude is
    recovering.  A phase is measured from the rising crossing before the
    kick.
    """
    times, half, fall = crossing_sequence(rises, falls)
    kicks = np.asarray(kicks, float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise BenchError("kick times must rise")
    if kicks[0] <= times[0] or kicks[-1] >= times[-1]:
        raise BenchError("the kicks must lie between the first and last crossings")
    after = times[:, None] > kicks[None, :]
    since = times[:, None] - kicks[None, :]
    used = ~np.any((since >= -lead) & (since < settle), axis=1)
    settled = np.histogram(times[used], bins=np.append(kicks, times[-1] + 1))[0]
    if np.any(settled < 2):
        raise BenchError("a kick is followed by fewer than two settled crossings")
    period = 2 * (times[-1] - times[0]) / half[-1]
    smooth = baseline(half, 2 * knots / period)
    design = np.column_stack(smooth + [fall, after.astype(float)])
    origin = times[0]
    solution, _, rank, _ = np.linalg.lstsq(design[used], times[used] - origin, rcond=None)
    if rank < design.shape[1]:
        raise BenchError("the kick fit is singular")
    residual = float(np.sqrt(np.mean((design[used] @ solution + origin - times[used]) ** 2)))
    drift = np.column_stack(smooth) @ solution[:len(smooth)] + origin
    shifts = solution[len(smooth) + 1:]

    periods, phases = [], []
    rising = drift[fall == 0]
    for k, kick in enumerate(kicks):
        grid = rising + shifts[:k].sum()
        before = np.flatnonzero(grid <= kick)
        if before.size == 0 or before[-1] + 1 >= grid.size:
            raise BenchError("a kick lies outside the rising crossings")
        local = rising[before[-1] + 1] - rising[before[-1]]
        periods.append(local)
        phases.append(2 * np.pi * ((kick - grid[before[-1]]) / local % 1.0))
    return KickFit(np.array(periods), shifts, np.array(phases), residual)


def phase_per_charge(fit, charges):
    """Phase advance per injected charge (rad/C) of each kick."""
    return -2 * np.pi * fit.shifts / fit.period / np.asarray(charges, float)


class Isf:
    """Impulse sensitivity function over one cycle, linear between samples."""

    GRID = 2048

    def __init__(self, phases, values):
        phases = np.mod(np.asarray(phases, float), 2 * np.pi)
        values = np.asarray(values, float)
        if phases.shape != values.shape or phases.size < 4:
            raise BenchError("the ISF needs four or more samples, one value each")
        if not np.all(np.isfinite(values)):
            raise BenchError("an ISF sample is not finite")
        order = np.argsort(phases)
        self.phases, self.values = phases[order], values[order]
        if np.any(np.diff(self.phases) <= 0):
            raise BenchError("two ISF samples share a phase")
        if np.max(np.diff(np.concatenate([self.phases, [self.phases[0] + 2 * np.pi]]))) > np.pi / 2:
            raise BenchError("the ISF samples leave a gap of over a quarter cycle")

    def at(self, x):
        return np.interp(np.mod(x, 2 * np.pi), self.phases, self.values, period=2 * np.pi)

    def grid(self):
        return self.at(2 * np.pi * np.arange(self.GRID) / self.GRID)

    @property
    def rms(self):
        return float(np.sqrt(np.mean(self.grid() ** 2)))

    @property
    def dc(self):
        return float(np.mean(self.grid()))

    def shares(self, harmonics):
        """Share of the ISF's mean square in the DC term and in each harmonic.

        What lies above the last harmonic is added to it.
        """
        values = self.grid()
        coefficients = np.fft.rfft(values) / values.size
        power = 2 * np.abs(coefficients) ** 2
        power[0] /= 2
        total = np.mean(values ** 2)
        shares = power[:harmonics + 1] / total
        shares[-1] += 1 - shares.sum()
        return shares


def node_phases(t, voltages, reference, period):
    """Phase of each stage node behind s0p, from rising differential crossings.

    reference is a rising crossing of s0p - s0n.
    """
    phases = {}
    for node in STAGES:
        try:
            rises = measure.crossings(t, voltages[node] - voltages[PARTNER[node]], 0.0, "rise")
        except ValueError as error:
            raise BenchError(f"node {node}: {error}") from None
        later = rises[rises >= reference - period / 100]
        if later.size == 0:
            raise BenchError(f"node {node} has no rising crossing after s0p's")
        phases[node] = float(2 * np.pi * ((later[0] - reference) / period % 1.0))
    return phases


# -----------------------------------------------------------------------------
# Noise rates of the free-running ring
# -----------------------------------------------------------------------------
def log_interp(f, frequencies, values):
    """Values at f, linear in log-log between the sweep's points."""
    values = np.asarray(values, float)
    if np.any(values <= 0):
        values = np.maximum(values, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(frequencies), np.log(values)))


def thermal_rate(frequencies, spectra, f0, isf, harmonics=HARMONICS, white_at=WHITE_AT):
    """Phase-rate density (rad^2/s^2/Hz) of white sources through the ISF.

    spectra holds one row a cycle point: the density (A^2/Hz) of the sum of
    each node's current weighted by its ISF at that point, over the sweep.
    Each row is read at the harmonics of f0, weighted by the ISF's share in
    that harmonic, and averaged over the cycle; for white sources this is
    mean(Gamma^2) S_i (Hajimiri and Lee).  The result still wants q_max^2.
    """
    spectra = np.atleast_2d(spectra)
    shares = isf.shares(harmonics)
    points = np.array([white_at] + [n * f0 for n in range(1, harmonics + 1)])
    if points[-1] > frequencies[-1] or points[0] < frequencies[0]:
        raise BenchError("the noise sweep does not reach the ISF's harmonics")
    read = np.array([log_interp(points, frequencies, row) for row in spectra])
    return float(np.sum(shares * read.mean(axis=0)))


def flicker_rate(gammas, spectra, nodes=len(STAGES)):
    """Phase-rate density (rad^2/s^2/Hz, before q_max^2) of a node's flicker.

    gammas holds the ISF at each cycle point and spectra one row of the
    node's flicker density (A^2/Hz) a point.  The effective ISF's DC term
    mean(Gamma sqrt(S)) sets the upconversion, and the ring's symmetry gives
    every node the same.
    """
    gammas = np.asarray(gammas, float)
    spectra = np.atleast_2d(spectra)
    if gammas.size != spectra.shape[0]:
        raise BenchError("one ISF value is needed for each cycle point")
    effective = np.mean(gammas[:, None] * np.sqrt(np.maximum(spectra, 0)), axis=0)
    return nodes * effective ** 2


def coherent_mean(spectra):
    """Density of a slow source whose strength follows the cycle, (mean sqrt S)^2."""
    return np.mean(np.sqrt(np.maximum(np.atleast_2d(spectra), 0)), axis=0) ** 2


def phase_from_rate(f, rate):
    """S_phi from the density of dphi/dt."""
    return np.asarray(rate) / (2 * np.pi * np.asarray(f)) ** 2


def phase_from_frequency(f, density):
    """S_phi from the density of the frequency (Hz^2/Hz)."""
    return np.asarray(density) / np.asarray(f) ** 2


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Loop:
    n: int
    icp: float
    kvco_hz: float
    r: float
    c1: float
    c2: float
    lag: float
    polarity: int = 1

    def gain(self, f):
        return loopfilter.open_loop(f, self.icp, self.kvco_hz, self.n, self.r, self.c1,
                                    self.c2, delay=True, lag=self.lag, polarity=self.polarity)

    def high_pass(self, f):
        """|phi_out / phi_vco|^2 for noise inside the oscillator."""
        return np.abs(1 / (1 + self.gain(f))) ** 2

    def low_pass(self, f):
        """|phi_out / phi_pfd|^2 for noise at the detector's inputs, N/3 included."""
        gain = self.gain(f)
        return (self.n / plan.PHASES) ** 2 * np.abs(gain / (1 + gain)) ** 2

    def resistor(self, f, kelvin):
        """S_phi of the filter resistor's 4kTR seen in the free-running ring."""
        s = 2j * np.pi * np.asarray(f, float)
        divider = self.c1 / (self.c1 + self.c2 + s * self.r * self.c1 * self.c2)
        volts = 4 * BOLTZMANN * kelvin * self.r * np.abs(divider / (1 + s * self.lag)) ** 2
        return phase_from_frequency(f, self.kvco_hz ** 2 * volts)


def edge_jitter(stages, slope, kelvin, cap=EDGE_CAP):
    """rms timing noise (s) of a chain of stages, sqrt(kT/C) over the slope."""
    return math.sqrt(stages * BOLTZMANN * kelvin / cap) / slope


def sampled_phase(sigma, rate):
    """Single-sided S_phi (rad^2/Hz) of white timing noise sigma at each edge of rate."""
    return 2 * (2 * np.pi * rate * sigma) ** 2 / rate


def reference_phase(floor_dbc=REFERENCE_FLOOR):
    return 2 * 10 ** (floor_dbc / 10)


# -----------------------------------------------------------------------------
# Integration
# -----------------------------------------------------------------------------
def offsets(band=BAND, count=OFFSETS):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), count)


def integrate(f, density):
    """Integral of a density that is a power law between its points."""
    f, density = np.asarray(f, float), np.asarray(density, float)
    if f.ndim != 1 or f.size < 2 or f.shape != density.shape:
        raise BenchError("the density needs two or more points, one a frequency")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise BenchError("the frequencies must be positive and rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BenchError("the density must be finite and not negative")
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], density[:-1], density[1:]):
        if s1 == 0 or s2 == 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_seconds(f, ssb, f_out):
    """rms jitter from the single-sideband phase noise L(f) over the band of f."""
    return math.sqrt(2 * integrate(f, ssb)) / (2 * np.pi * f_out)


def worst_channel(results):
    """(N, seconds) of the largest jitter among {N: seconds}."""
    if not results:
        raise BenchError("no channel has a jitter estimate")
    for n, value in results.items():
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise BenchError(f"the jitter at N {n} is not a positive number: {value!r}")
    n = max(results, key=results.get)
    return n, results[n]


# -----------------------------------------------------------------------------
# ngspice noise output
# -----------------------------------------------------------------------------
def read_noise_raw(path):
    """(frequencies, {vector: density}) of a binary raw file of noise spectra."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no noise result: {path} is not there")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path.name} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    if "Noise Spectral Density" not in fields.get("Plotname", ""):
        raise BenchError(f"{path.name} holds no noise spectra")
    if fields.get("Flags", "").strip() != "real":
        raise BenchError(f"{path.name} is not real data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path.name} has no variable or point count") from None
    listing = header.split("\nVariables:\n", 1)
    names = [line.split()[:2] for line in listing[-1].splitlines() if line.strip()]
    if len(listing) != 2 or len(names) != count or any(len(pair) != 2 for pair in names) \
            or [pair[0] for pair in names] != [str(i) for i in range(count)]:
        raise BenchError(f"{path.name} does not list its {count} variables")
    body = data[marker + len("Binary:\n"):]
    if len(body) != 8 * count * points:
        raise BenchError(f"{path.name} holds {len(body)} bytes, "
                         f"{8 * count * points} expected")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    vectors = {name: table[:, index].copy() for index, (_, name) in enumerate(names)}
    for name in [name for name, vector in vectors.items() if not np.all(np.isfinite(vector))]:
        if not silent_part(vectors, name):
            raise BenchError(f"{path.name} holds NaN or infinite values in {name}")
        vectors[name][:] = 0.0
    if names[0][1] != "frequency" or "onoise_spectrum" not in vectors:
        raise BenchError(f"{path.name} lacks frequency or onoise_spectrum")
    frequencies = vectors.pop("frequency")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise BenchError(f"{path.name}: the frequencies do not rise")
    return frequencies, vectors


def silent_part(vectors, name):
    """True where a device's part is NaN but its density is at most zero.

    ngspice writes the square root of each density, and a channel density
    that comes out slightly negative (cpump's preset devices, which carry
    no current, at ff and -40 C) becomes NaN while the device's total stays
    finite.  The density implied by the total less the other parts must
    then stay under SILENT_SHARE of that total.
    """
    parent = re.sub(r"[._][^._]+$", "", name)
    if parent == name or parent not in vectors or not np.all(np.isfinite(vectors[parent])):
        return False
    siblings = [vector for other, vector in vectors.items()
                if other != name and other.startswith((parent + ".", parent + "_"))]
    if not siblings or not all(np.all(np.isfinite(vector)) for vector in siblings):
        return False
    implied = vectors[parent] ** 2 - sum(vector ** 2 for vector in siblings)
    return bool(np.all(implied <= SILENT_SHARE * vectors[parent] ** 2))


def noise_parts(vectors):
    """{(source, flicker): density in units^2/Hz} of every elementary source.

    A vector whose name continues in another (a device's total) is left out,
    and the parts must add up to onoise_spectrum.
    """
    names = sorted(name for name in vectors
                   if name.startswith("onoise") and name != "onoise_spectrum")
    parts = {}
    for name in names:
        continued = False
        for joint in "._":
            index = bisect.bisect_left(names, name + joint)
            if index < len(names) and names[index].startswith(name + joint):
                continued = True
        if continued:
            continue
        source = re.sub(r"^[a-z]\.", "", re.sub(r"^onoise[._]", "", name))
        parts[(source, source.endswith("1overf"))] = vectors[name] ** 2
    total = vectors["onoise_spectrum"] ** 2
    if not parts:
        raise BenchError("the noise result names no source")
    if not np.allclose(sum(parts.values()), total, rtol=2e-2, atol=0):
        raise BenchError("the noise parts do not add up to the output noise")
    return parts


def group_density(parts, prefixes, flicker, exclude=()):
    """Sum of the parts whose device starts with one of prefixes."""
    total = None
    for (device, is_flicker), density in parts.items():
        if is_flicker != flicker or not device.startswith(tuple(prefixes)):
            continue
        if device.startswith(tuple(exclude)):
            continue
        total = density if total is None else total + density
    if total is None:
        raise BenchError(f"no noise source under {', '.join(prefixes)}")
    return total


def gain_of(vectors):
    """|output / input| over the sweep, from the output and input-referred noise."""
    inverse = vectors.get("inoise_spectrum")
    if inverse is None or np.any(inverse <= 0):
        raise BenchError("the noise result has no input-referred noise")
    return vectors["onoise_spectrum"] / inverse


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def tail_devices(netlist):
    """Instance names in vco_core whose gate is vbn: the tails."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(r"(?ims)^\.subckt\s+vco_core\s.*?$(.*?)^\.ends", text)
    if not match:
        raise BenchError("the netlist has no .subckt vco_core")
    tails = []
    for line in match.group(1).splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0].lower() == "x" and "fet" in line \
                and words[2].lower() == "vbn":
            tails.append(words[0].lower())
    if not tails:
        raise BenchError("vco_core has no device with its gate on vbn")
    return tuple(f"{RING}.xcore.{name}." for name in tails)


def probed_ring(netlist):
    """Text of vco_jitter: the vco level with its vcobias outputs brought out.

    The ring core takes vbn and vbp from two extra ports, so that a bench can
    step them through series sources and use those sources as noise inputs.
    """
    text = re.sub(r"\n\+", " ", benchlib.spice_level("vco.spice").read_text())
    match = re.search(r"(?ims)^(\.subckt\s+vco\s[^\n]*)\n(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError("spice/vco.spice has no .subckt vco")
    ports = blocks.ports(netlist, "vcobias")
    if "vbn" not in ports or "vbp" not in ports:
        raise BenchError("vcobias has no vbn or vbp port")
    lines, found = [], 0
    for line in match.group(2).splitlines():
        words = line.split()
        if words and words[-1] == "vcobias" and not line.startswith("*"):
            nets = words[1:-1]
            if len(nets) != len(ports):
                raise BenchError("the vcobias instance in spice/vco.spice misses ports")
            nets[ports.index("vbn")] = "vbn_bias"
            nets[ports.index("vbp")] = "vbp_bias"
            line = " ".join([words[0]] + nets + ["vcobias"])
            found += 1
        lines.append(line)
    if found != 1:
        raise BenchError(f"spice/vco.spice holds {found} vcobias instances, not one")
    head = match.group(1).replace(".subckt vco ", ".subckt vco_jitter ", 1)
    return "\n".join([head + " vbn_bias vbp_bias vbn vbp"] + lines + [".ends vco_jitter", ""])


def ring_circuit(setup, band, level):
    """Bias, ring and tap loads with every control from an ideal source."""
    bits = plan.to_bits(band, 4)
    lines = ["vdd vdd 0 {vdd}", "ven en 0 {vdd}",
             f"vtune vctrl 0 dc {level:.6f} ac 0"]
    lines += [f"vband{3 - i} band[{3 - i}] 0 {'{vdd}' if bit else '0'}"
              for i, bit in enumerate(bits)]
    lines += [*blocks.RING_BIAS,
              f"{RING} vdd 0 en vctrl band[3] band[2] band[1] band[0] ib_vco ib0 ib1 ib2 ib3 "
              "ib4 ib5 tap0 tap1 tap2 clk vbn_bias vbp_bias vbn vbp vco_jitter",
              *blocks.RING_LOADS]
    return lines


def run_ring_deck(setup, folder, name, circuit, options, control):
    ring = folder / f"{name}_ring.spice"
    ring.write_text(probed_ring(setup.env.netlist))
    text = "\n".join([f"* {name}", f".include {setup.header}", f".include {setup.cells}",
                      f".include {ring}", f".param vdd={setup.vdd}",
                      f".options method=trap {options} {benchlib.OPERATING_POINT}",
                      *circuit, ".control", "set num_threads=1", "set numdgt=12", *control,
                      ".endc", ".end", ""])
    began = time.monotonic()
    output, _ = benchlib.run_ngspice(folder / f"{name}.cir", text)
    return output, time.monotonic() - began


def pulses(name, node, edges):
    """Current source into node with a trapezoid (start, charge) pulse at each edge."""
    points = ["0 0"]
    for start, charge in edges:
        amps = charge / (KICK_FLAT + KICK_EDGE)
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {amps:.6e}",
                   f"{start + KICK_EDGE + KICK_FLAT:.6e} {amps:.6e}",
                   f"{start + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def steps(name, plus, minus, levels):
    """Series source from minus to plus holding each (time, volts) from that time on."""
    points = ["0 0"]
    value = 0.0
    for at, volts in levels:
        points += [f"{at:.6e} {value:.6e}", f"{at + 20e-12:.6e} {volts:.6e}"]
        value = volts
    return f"{name} {plus} {minus} pwl({' '.join(points)})"


# -----------------------------------------------------------------------------
# Kicked ring run
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class KickedRun:
    period: float
    kicks: np.ndarray
    per_charge: np.ndarray
    phases: np.ndarray
    charges: np.ndarray
    linearity: float
    residual: float
    held: list
    node_phases: dict
    swing: float
    slope: float
    vbn_gain: float
    vbp_gain: float
    seconds: float


def kicked_run(setup, folder, channel, band, level, tag):
    """One transient: an unkicked stretch, kicks into s0p, then vbn and vbp steps.

    The kicks alternate in sign.  The ring's period still creeps after the
    start, and kicks of one sign walking slowly through the cycle add up to
    a smooth curve that the fit could not tell from the creep.
    """
    period = 1 / channel.f_out_hz
    start = WARM_UP + REFERENCE_CYCLES * period
    spacing = (KICK_SPACING + 1 / KICKS) * period
    # A double kick follows kicks 0 and KICKS/2 one spacing later, close to
    # their phase, so that it can be held against them however steep the
    # ISF is there.
    paired = [j * KICKS // DOUBLE_KICKS for j in range(DOUBLE_KICKS)]
    times, charges, at = [], [], start
    for k in range(KICKS):
        times.append(at)
        charges.append((-1) ** k * KICK_CHARGE)
        at += spacing
        if k in paired:
            times.append(at - period / KICKS)
            charges.append(-2 * charges[-1])
            at += KICK_SPACING * period
    steps_from = times[-1] + 2 * KICK_SPACING * period
    segment = (BIAS_SETTLE + BIAS_CYCLES) * period
    levels = [(steps_from + i * segment, volts) for i, volts in
              enumerate((BIAS_STEP, -BIAS_STEP, 0.0, 0.0))]
    p_levels = [(steps_from + i * segment, volts) for i, volts in
                enumerate((0.0, 0.0, BIAS_STEP, -BIAS_STEP))]
    stop = steps_from + 4 * segment

    # 1 nF on each vcobias output holds it while the ring's side steps, so
    # that the steps give the ring's own partial sensitivities: without them
    # the tails' gate charge moves vbn by half the step, which then recovers
    # over 20 ns.
    circuit = ring_circuit(setup, band, level)
    circuit += [f"cbn vbn_bias 0 {HOLD_CAP:.3e}", f"cbp vbp_bias 0 {HOLD_CAP:.3e}",
                steps("vsn", "vbn", "vbn_bias", levels),
                steps("vsp", "vbp", "vbp_bias", p_levels),
                pulses("iisf", f"{RING}.s0p", [(t - KICK_EDGE - KICK_FLAT / 2, q)
                                                 for t, q in zip(times, charges)])]
    circuit += benchlib.ring_kick(setup.vdd, RING)
    saves = " ".join(f"v({RING}.{node})" for node in STAGES)
    control = [f"save {saves}",
               f"tran 1p {stop:.6e} 0 {period / STEPS_PER_CYCLE:.6e}",
               f"wrdata {tag}_kicks.txt {saves}"]
    _, seconds = run_ring_deck(setup, folder, f"{tag}_kicks", circuit, "klu", control)

    t, voltages = benchlib.read_vectors(folder / f"{tag}_kicks.txt", list(STAGES))
    difference = voltages["s0p"] - voltages["s0n"]
    try:
        rises = measure.crossings(t, difference, 0.0, "rise")
        falls = measure.crossings(t, difference, 0.0, "fall")
    except ValueError as error:
        raise BenchError(f"{tag}: {error}") from None
    window = (rises > WARM_UP) & (rises < start)
    if np.count_nonzero(window) < REFERENCE_CYCLES - 1:
        raise BenchError(f"{tag}: the ring made {np.count_nonzero(window)} cycles before "
                         "the kicks")
    reference = rises[window]
    unkicked = float(np.mean(np.diff(reference)))
    if abs(unkicked * channel.f_out_hz - 1) > 0.02:
        raise BenchError(f"{tag}: the ring runs {1e-6 / unkicked:.2f} MHz, not near "
                         f"{channel.f_out_hz / 1e6:.2f} MHz")

    # Kick fit from the unkicked stretch to the end
    inside = (rises > WARM_UP) & (rises < steps_from)
    fit = fit_kicks(rises[inside], falls[(falls > WARM_UP) & (falls < steps_from)], times,
                    KICK_SETTLE * unkicked, KICK_EDGE + KICK_FLAT / 2, KNOT_CYCLES * unkicked)
    per_charge = phase_per_charge(fit, charges)
    singles = np.abs(charges) == KICK_CHARGE
    single = Isf(fit.phases[singles], per_charge[singles])
    checks = []
    for double in np.flatnonzero(~singles):
        x, before = fit.phases[double], fit.phases[double - 1]
        expected = per_charge[double - 1] + single.at(x) - single.at(before)
        checks.append((abs(expected), per_charge[double] / expected - 1))
    linearity = float(max(checks)[1])

    # Held points, node phases, swing and slope over the last unkicked cycle
    last = reference[-2]
    held = [{node: float(np.interp(last + m * unkicked / HELD_POINTS, t, voltages[node]))
             for node in STAGES} for m in range(HELD_POINTS)]
    phases = node_phases(t, voltages, last, unkicked)
    inside = (t >= last) & (t <= last + unkicked)
    swing = float(np.ptp(voltages["s0p"][inside]))
    slope = float(np.max(np.abs(np.gradient(difference[inside], t[inside]))))

    # Bias steps: frequency over the settled part of each segment
    frequencies = []
    for i in range(4):
        begin = steps_from + i * segment + BIAS_SETTLE * period
        chosen = rises[(rises > begin) & (rises < steps_from + (i + 1) * segment)]
        if chosen.size < BIAS_CYCLES - 1:
            raise BenchError(f"{tag}: bias step {i} holds {chosen.size} rising crossings")
        frequencies.append((chosen.size - 1) / (chosen[-1] - chosen[0]))
    vbn_gain = (frequencies[0] - frequencies[1]) / (2 * BIAS_STEP)
    vbp_gain = (frequencies[2] - frequencies[3]) / (2 * BIAS_STEP)
    return KickedRun(period=unkicked, kicks=np.array(times), per_charge=per_charge,
                     phases=fit.phases, charges=np.array(charges), linearity=linearity,
                     residual=fit.residual, held=held, node_phases=phases, swing=swing,
                     slope=slope, vbn_gain=vbn_gain, vbp_gain=vbp_gain, seconds=seconds)


# -----------------------------------------------------------------------------
# Noise of the ring held at points of its cycle
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class HeldNoise:
    frequencies: np.ndarray
    weighted: np.ndarray
    node_flicker: np.ndarray
    tail_flicker: np.ndarray
    control: np.ndarray
    control_flicker: np.ndarray
    capacitance: float
    kvco_hz: float
    seconds: float


def chain(prefix, output, gains):
    """Controlled sources in series: v(output) is the sum of gain times v(o_node)."""
    nets = [output] + [f"{prefix}{i + 1}" for i in range(len(STAGES) - 1)] + ["0"]
    return [f"e{prefix}{i} {nets[i]} {nets[i + 1]} o_{node} 0 {gain:.8g}"
            for i, (node, gain) in enumerate(zip(STAGES, gains))]


def weights(isf, phases, x):
    """ISF of every node at cycle phase x, scaled for the deck."""
    return [float(isf.at(x - phases[node])) * WEIGHT_SCALE for node in STAGES]


def noise_run(output, source, tag):
    return [f"noise v({output}) {source} dec {SWEEP[0]} {SWEEP[1]:.3e} {SWEEP[2]:.3e} 1",
            "setplot noise1", f"write {tag}.raw", "destroy all"]


def held_noise(setup, folder, band, level, kicked, isf, tag):
    """.noise of the ring with its six stage nodes held at each cycle point.

    Two outputs a point: the ISF-weighted sum of the node currents (thermal
    through the ISF) and s0p's current alone (flicker of the ring's own
    devices).  Two more at the first point only: the sum of the node
    currents with vbn's series source as input (the tails referred to vbn)
    and the measured frequency sensitivities times vbn and vbp (the control
    path).  These two moved by under 0.1 % over the cycle at tt, since the
    tails and vcobias see the ring only through their drains.
    """
    circuit = ring_circuit(setup, band, level)
    circuit += ["vsn vbn vbn_bias dc 0 ac 0", "vsp vbp vbp_bias dc 0"]
    first = kicked.held[0]
    for node in STAGES:
        circuit += [f"vh_{node} {RING}.{node} 0 dc {first[node]:.6f} ac 0",
                    f"h_{node} o_{node} 0 vh_{node} 1"]
    circuit += chain("w", "weighted", weights(isf, kicked.node_phases, 0.0))
    circuit += chain("u", "summed", [1.0] * len(STAGES))
    circuit += [f"efa fctl fc1 vbn 0 {kicked.vbn_gain / GAIN_SCALE:.8g}",
                f"efb fc1 0 vbp 0 {kicked.vbp_gain / GAIN_SCALE:.8g}"]

    f0 = 1 / kicked.period
    control = []
    for m, point in enumerate(kicked.held):
        x = 2 * np.pi * m / HELD_POINTS
        control += [f"alter vh_{node} dc = {point[node]:.6f}" for node in STAGES]
        control += [f"alter ew{i} gain = {gain:.8g}"
                    for i, gain in enumerate(weights(isf, kicked.node_phases, x))]
        control += ["alter vh_s0p acmag = 1", f"ac lin 1 {f0:.6e} {f0:.6e}",
                    f"let cap = -imag(i(vh_s0p)) / (2 * pi * {f0:.6e})",
                    f"echo held point {m} cap $&cap", "destroy all",
                    "alter vh_s0p acmag = 0", "alter vsn acmag = 1"]
        control += noise_run("weighted", "vsn", f"{tag}_{m}_weighted")
        control += noise_run("o_s0p", "vsn", f"{tag}_{m}_node")
        if m == 0:
            control += noise_run("summed", "vsn", f"{tag}_{m}_tail")
            control += ["alter vsn acmag = 0", "alter vtune acmag = 1"]
            control += noise_run("fctl", "vtune", f"{tag}_{m}_control")
            control += ["alter vtune acmag = 0"]
        control += ["alter vsn acmag = 0"]
    output, seconds = run_ring_deck(setup, folder, tag, circuit, "", control)

    tails = tail_devices(setup.env.netlist)
    columns = {name: [] for name in ("weighted", "node", "tail", "control", "control_flicker")}
    caps, gains, frequencies = [], [], None
    for m in range(HELD_POINTS):
        match = re.search(rf"(?m)^held point {m} cap (\S+)\s*$", output)
        if not match:
            raise BenchError(f"{tag}: point {m} gave no node capacitance")
        caps.append(float(match.group(1)))
        parts = {}
        for kind in ("weighted", "node", "tail", "control")[:4 if m == 0 else 2]:
            path = folder / f"{tag}_{m}_{kind}.raw"
            found, vectors = read_noise_raw(path)
            path.unlink()
            if frequencies is None:
                frequencies = found
            elif not np.allclose(found, frequencies):
                raise BenchError(f"{tag}: the noise sweeps differ")
            parts[kind] = noise_parts(vectors)
            if kind == "tail":
                tail_gain = gain_of(vectors)
            if kind == "control":
                gains.append(gain_of(vectors)[0] * GAIN_SCALE)
        columns["weighted"].append(group_density(parts["weighted"], RING_PARTS, False))
        columns["node"].append(group_density(parts["node"], RING_PARTS, True, exclude=tails))
        if m == 0:
            columns["tail"].append(group_density(parts["tail"], tails, True) / tail_gain ** 2)
            columns["control"].append(
                group_density(parts["control"], CONTROL_PARTS, False) * GAIN_SCALE ** 2)
            columns["control_flicker"].append(
                group_density(parts["control"], CONTROL_PARTS, True) * GAIN_SCALE ** 2)
    if not all(cap > 0 for cap in caps):
        raise BenchError(f"{tag}: a node capacitance is not positive")
    weighted = np.array(columns["weighted"]) / WEIGHT_SCALE ** 2
    return HeldNoise(frequencies=frequencies, weighted=weighted,
                     node_flicker=np.array(columns["node"]),
                     tail_flicker=np.array(columns["tail"]),
                     control=np.array(columns["control"]),
                     control_flicker=np.array(columns["control_flicker"]),
                     capacitance=float(np.mean(caps)), kvco_hz=float(np.mean(gains)),
                     seconds=seconds)


# -----------------------------------------------------------------------------
# Pump noise with both steering pairs on
# -----------------------------------------------------------------------------
def pump_noise(setup, folder, code, level, tag):
    """(frequencies, white, flicker) density (A^2/Hz) of the pump's output current.

    Both steering pairs are held on, as they are for the detector's overlap
    in lock, and the pump drives a source held at the lock level.
    """
    netlist = setup.env.netlist
    bits = plan.to_bits(code, 5)
    circuit = ["vdd vdd 0 dc {vdd} ac 1", "von on 0 {vdd}",
               blocks.instance(netlist, "bias", "xbias",
                               {"vdd": "vdd", "vss": "0", "en": "on", "ib_cp": "ib_cp",
                                "ib_vco": "ib_vco",
                                **{f"ib_d2s{i}": f"ib_d2s{i}" for i in range(6)}}),
               benchlib.diode_load("mvco", "ib_vco")]
    circuit += [benchlib.diode_load(f"md2s{i}", f"ib_d2s{i}") for i in range(6)]
    circuit += [f"vicp{4 - i} icp{4 - i} 0 {'{vdd}' if bit else '0'}"
                for i, bit in enumerate(bits)]
    circuit += [blocks.instance(netlist, "cpump", "xcp",
                                {"vdd": "vdd", "vss": "0", "en": "on", "up": "on", "upb": "0",
                                 "dn": "on", "dnb": "0", "ib": "ib_cp", "vctrl": "vctrl",
                                 "vc1": "vctrl", "preset": "0", "plevel": ["0", "0"],
                                 "icp": [f"icp{bit}" for bit in range(4, -1, -1)]}),
                f"vhold vctrl 0 dc {level:.6f}", "hcp pumped 0 vhold 1"]
    text = "\n".join([f"* {tag}", f".include {setup.header}", f".include {setup.cells}",
                      f".param vdd={setup.vdd}",
                      f".options method=trap {benchlib.OPERATING_POINT}", *circuit,
                      ".control", "set num_threads=1", *noise_run("pumped", "vdd", tag),
                      ".endc", ".end", ""])
    began = time.monotonic()
    benchlib.run_ngspice(folder / f"{tag}.cir", text)
    seconds = time.monotonic() - began
    frequencies, vectors = read_noise_raw(folder / f"{tag}.raw")
    parts = noise_parts(vectors)
    white = sum(density for (_, flicker), density in parts.items() if not flicker)
    flicker = sum(density for (_, flicker), density in parts.items() if flicker)
    return frequencies, white, flicker, seconds


# -----------------------------------------------------------------------------
# Estimate at one channel
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Estimate:
    n: int
    f_out: float
    offsets: np.ndarray
    phase: dict

    def jitter(self, source=None):
        density = sum(self.phase.values()) if source is None else self.phase[source]
        return jitter_seconds(self.offsets, density / 2, self.f_out)


def gated_current(duty, white, flicker):
    """Pump current density while it conducts for a share duty of each period.

    White noise gated by the overlap keeps duty of its density, and slow
    flicker, which the gate averages, duty squared.
    """
    return duty * np.asarray(white) + duty ** 2 * np.asarray(flicker)


def ring_parts(f, kicked, held, isf):
    """Free-running S_phi of the ring's sources at offsets f."""
    thermal = thermal_rate(held.frequencies, held.weighted, 1 / kicked.period, isf)
    gammas = isf.at(2 * np.pi * np.arange(HELD_POINTS) / HELD_POINTS)
    own = flicker_rate(gammas, held.node_flicker)
    tails = kicked.vbn_gain ** 2 * coherent_mean(held.tail_flicker)
    control = held.control.mean(axis=0) + coherent_mean(held.control_flicker)
    return {
        "thermal": phase_from_rate(f, np.full(f.shape, thermal)),
        "own flicker": phase_from_rate(f, log_interp(f, held.frequencies, own)),
        "tail flicker": phase_from_frequency(f, log_interp(f, held.frequencies, tails)),
        "control": phase_from_frequency(f, log_interp(f, held.frequencies, control)),
    }


def check_run(tag, kicked, held, q_max, kvco_hz):
    if abs(KICK_CHARGE) / q_max > CHARGE_LIMIT:
        raise BenchError(f"{tag}: the kick of {KICK_CHARGE * 1e15:.1f} fC is over "
                         f"{CHARGE_LIMIT:.0%} of q_max {q_max * 1e15:.1f} fC")
    if abs(kicked.linearity) > LINEARITY_LIMIT:
        raise BenchError(f"{tag}: the double kick gives {kicked.linearity:+.0%} against "
                         "the single kicks")
    # .noise gives the control path's gain as a magnitude, so a falling ring
    # is compared by the size of its Kvco alone.
    if not 1 / KVCO_SPREAD < held.kvco_hz / abs(kvco_hz) < KVCO_SPREAD:
        raise BenchError(f"{tag}: the vbn and vbp sensitivities give Kvco "
                         f"{held.kvco_hz / 1e6:.0f} MHz/V against {kvco_hz / 1e6:.0f} MHz/V")


@dataclass(frozen=True)
class RingRuns:
    """The ring's kicked and held runs of one channel, which need no loop figure."""
    folder: Path
    tag: str
    kicked: object
    isf: Isf
    held: object


def ring_runs(setup, channel, band, level):
    """Kicked run and held noise of the ring alone at a channel's lock point."""
    # Each channel's decks run in a folder of their own, since ngspice reads
    # the folder's .spiceinit as it starts and the other channel's runs
    # rewrite theirs.
    tag = f"jitter_n{channel.n}"
    folder = setup.folder / tag
    folder.mkdir(exist_ok=True)
    kicked = kicked_run(setup, folder, channel, band, level, tag)
    singles = np.abs(kicked.charges) == KICK_CHARGE
    isf = Isf(kicked.phases[singles], kicked.per_charge[singles])
    held = held_noise(setup, folder, band, level, kicked, isf, f"{tag}_held")
    return RingRuns(folder=folder, tag=tag, kicked=kicked, isf=isf, held=held)


def estimate(setup, channel, band, level, kvco_hz, lag, pump, lpf, runs):
    """Phase noise at the output by source for one channel from its ring runs."""
    folder, tag, kicked, isf, held = runs.folder, runs.tag, runs.kicked, runs.isf, runs.held
    pumped = pump_noise(setup, folder, pump.code, level, f"{tag}_pump")
    q_max = held.capacitance * kicked.swing
    check_run(tag, kicked, held, q_max, kvco_hz)

    # Loop and its transfers
    up, down = pump.currents(level)
    loop = Loop(n=channel.n, icp=(up + down) / 2, kvco_hz=kvco_hz, r=lpf.r, c1=lpf.c1,
                c2=lpf.c2, lag=lag, polarity=pump.polarity)
    f = offsets()
    high, low = loop.high_pass(f), loop.low_pass(f)
    kelvin = setup.env.temp + KELVIN
    ring = ring_parts(f, kicked, held, isf)

    # Detector side and edges
    duty = pump.overlap * plan.F_REF_HZ
    current = gated_current(duty, log_interp(f, pumped[0], pumped[1]),
                            log_interp(f, pumped[0], pumped[2]))
    cmos = 0.8 * setup.vdd / EDGE_TIME
    converter = edge_jitter(1, kicked.slope, kelvin)
    sigma_pfd = edge_jitter(PFD_STAGES, cmos, kelvin)
    sigma_fb = math.hypot(edge_jitter(FEEDBACK_STAGES, cmos, kelvin), converter)
    sigma_out = math.hypot(edge_jitter(OUTPUT_STAGES, cmos, kelvin), converter)

    phase = {
        "ring thermal": ring["thermal"] * high,
        "ring flicker": (ring["own flicker"] + ring["tail flicker"]) * high,
        "control path": ring["control"] * high,
        "pump and pfd": ((2 * np.pi / loop.icp) ** 2 * current
                         + sampled_phase(sigma_pfd, plan.F_REF_HZ)) * low,
        "filter resistor": loop.resistor(f, kelvin) * high,
        "divider, merge and reference": (reference_phase()
                                         + sampled_phase(sigma_fb, plan.F_REF_HZ)) * low
        + sampled_phase(sigma_out, channel.f_out_hz),
    }
    own = Estimate(n=channel.n, f_out=channel.f_out_hz, offsets=f,
                   phase={"own": ring["own flicker"] * high, "tails": ring["tail flicker"] * high})
    gamma = Isf(isf.phases, isf.values * q_max)
    note(f"jitter N {channel.n}: ring at {1e-6 / kicked.period:.2f} MHz (band {band}, "
         f"{level:.4f} V), {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC of alternating sign "
         f"into s0p in {kicked.seconds:.0f} s, fit residual {kicked.residual * 1e15:.0f} fs, "
         f"double kick {kicked.linearity:+.1%} against the single kicks")
    note(f"jitter N {channel.n}: node capacitance {held.capacitance * 1e15:.1f} fF, swing "
         f"{kicked.swing * 1e3:.0f} mV, q_max {q_max * 1e15:.1f} fC, Gamma rms "
         f"{gamma.rms:.3f}, Gamma dc {gamma.dc:+.4f}; the six nodes are taken to share the "
         "ISF of s0p, shifted by their phase")
    note(f"jitter N {channel.n}: df/dvbn {kicked.vbn_gain / 1e9:+.3f} GHz/V and df/dvbp "
         f"{kicked.vbp_gain / 1e9:+.3f} GHz/V give {held.kvco_hz / 1e6:.0f} MHz/V through "
         f"vcobias against Kvco {kvco_hz / 1e6:.0f} MHz/V; held decks {held.seconds:.0f} s, "
         f"pump deck {pumped[3]:.0f} s")
    note(f"jitter N {channel.n}: ring flicker {own.jitter('own') * 1e12:.3f} ps from the "
         f"ring's own devices through Gamma dc and {own.jitter('tails') * 1e12:.3f} ps from "
         f"the tails through df/dvbn; pump on for {duty:.2%} of each period; edge noise of "
         f"feedback, pfd and output {sigma_fb * 1e15:.0f}, {sigma_pfd * 1e15:.0f} and "
         f"{sigma_out * 1e15:.0f} fs rms (kT/C estimate)")
    return Estimate(n=channel.n, f_out=channel.f_out_hz, offsets=f, phase=phase)


def write_csv(estimate, path, corner):
    names = list(estimate.phase)
    total = sum(estimate.phase.values())
    lines = [f"# Single-sideband phase noise L (dBc/Hz) at the output by source, N "
             f"{estimate.n}, {corner}, model estimate from .noise and the impulse "
             "sensitivity function; written by benches/jitter.py",
             ",".join(["offset_hz"] + [name.replace(",", "") .replace(" ", "_")
                                       for name in names] + ["total"])]
    for index, offset in enumerate(estimate.offsets):
        values = [estimate.phase[name][index] / 2 for name in names] + [total[index] / 2]
        lines.append(",".join([f"{offset:.6e}"] + [f"{10 * np.log10(v):.3f}" for v in values]))
    Path(path).write_text("\n".join(lines) + "\n")


def report(estimates, folder, corner):
    """Notes by source, the CSV of every channel, and figure jitter_ps."""
    results = {}
    for n, result in sorted(estimates.items()):
        write_csv(result, Path(folder) / f"phase_noise_n{n}.csv", corner)
        results[n] = result.jitter()
        note(f"jitter N {n} by source (ps rms, 10 kHz to 50 MHz): " + ", ".join(
            f"{source} {result.jitter(source) * 1e12:.3f}" for source in SOURCES)
             + f"; total {results[n] * 1e12:.3f}")
    n, worst = worst_channel(results)
    note(f"jitter estimate from .noise and the impulse sensitivity function (model), worst "
         f"at N {n}")
    figure("jitter_ps", worst * 1e12)
    return n
