# =============================================================================
# benchlib.py -- shared helpers of the command benches
# =============================================================================

import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

# Wire load of a net between blocks, 50 um of metal at 0.2 fF/um
WIRE_CAP = "10f"

# Step rule of every run whose frequency feeds another bench or the model.
# RING_TOP_HZ lies above the fastest ring of any corner (1308 MHz at ff,
# band 0 at the top of W) and sets the step where the ring is not known yet.
STEPS_PER_CYCLE = 50
STEP_CEILING    = 20e-12
RING_TOP_HZ     = 1.4e9

# A ring started from its operating point is read from this time on.
RING_SETTLE     = 10e-9

FAILURES = re.compile(
    r"^\s*error\b|fatal|timestep too small|simulation\(s\) aborted"
    r"|singular matrix|no such vector|could not find|unknown subckt"
    r"|too few parameters|run simulation\(s\) aborted"
    r"|no compatibility mode selected",
    re.IGNORECASE | re.MULTILINE)


# Same start-up as the sign-off's own decks.  Without ngbehavior=hsa, ngspice
# drops m= on the kit's subcircuit devices (MIM units, switch fingers).
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Sign-off environment
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Signoff:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float
    seed: str

    @property
    def mismatch(self):
        return self.seed != ""


def signoff_environment(environ=None):
    environ = os.environ if environ is None else environ

    def value(name):
        text = environ.get(name)
        if text is None or text.strip() == "":
            raise BenchError(f"{name} is not set")
        return text.strip()

    def existing(name, kind):
        path = Path(value(name))
        if not (path.is_file() if kind == "file" else path.is_dir()):
            raise BenchError(f"{name} names no {kind}: {path}")
        return path

    def number(name):
        try:
            result = float(value(name))
        except ValueError:
            raise BenchError(f"{name} is not a number") from None
        if not math.isfinite(result):
            raise BenchError(f"{name} is not finite")
        return result

    return Signoff(header=existing("SIGNOFF_HEADER", "file"),
                   netlist=existing("SIGNOFF_NETLIST", "file"),
                   folder=existing("SIGNOFF_DIR", "folder"),
                   corner=value("SIGNOFF_CORNER"),
                   vdd=number("SIGNOFF_VDD"),
                   temp=number("SIGNOFF_TEMP"),
                   seed=environ.get("SIGNOFF_SEED", "").strip())


def spice_level(name):
    path = ROOT / "spice" / name
    if not path.is_file():
        raise BenchError(f"spice/{name} is not there")
    return path


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
# Some channel decks of the ring and divider miss their operating point in
# the default 100 Newton iterations, and the transient operating point that
# follows can hang. Newton gets 1000, and 100 GOhm from every node to ground
# defines the dynamic nodes of the TSPC flops that float at DC (19 pA at
# 1.89 V).
OPERATING_POINT = "itl1=1000 rshunt=1e11"

# Stage 0 of the ring starts split. An operating point found by stepping or by
# the transient op drops the initial condition, so a 0.3 ns current pulse
# splits it as well.
KICK_VOLTS = 0.4
KICK_AMPS  = 200e-6


def ring_kick(vdd, instance="xvco"):
    """Lines that start the ring in one mode rather than from numerical noise."""
    return [f".ic v({instance}.s0p)={vdd} v({instance}.s0n)={vdd - KICK_VOLTS}",
            f"ikick {instance}.s0n 0 pulse(0 {KICK_AMPS} 50p 20p 20p 300p 1)"]


def kick_nodes(instance="xvco"):
    """Nodes whose initial condition the ring kick sets."""
    return [f"{instance}.s0p", f"{instance}.s0n"]


def circuit_lines(title, env, levels, circuit):
    """Title, corner, cells and options of a deck, then its circuit."""
    lines = [title,
             f'.include "{env.header}"',
             f'.include "{env.netlist}"']
    lines += [f'.include "{path}"' for path in levels]
    lines += [f".options method=trap klu {OPERATING_POINT}", ""]
    return lines + list(circuit)


def circuit_text(title, env, levels, circuit):
    """A circuit with no control section, for a deck that sources it."""
    return "\n".join(circuit_lines(title, env, levels, circuit) + [".end", ""])


def deck_text(title, env, levels, circuit, control):
    lines = circuit_lines(title, env, levels, circuit)
    lines += ["", ".control", "set num_threads=1"]
    lines += list(control)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def control_text(title, control):
    """A deck of control lines alone, which sources its circuits."""
    return "\n".join([title, ".control", "set num_threads=1", *control,
                      ".endc", ".end", ""])


# Operating points carried into a transient. A deck whose own operating
# point fails can start from the DC state of the same circuit without the
# blocks that upset Newton, given node by node as initial conditions of a
# transient with uic. ngspice's 'print all' after an op gives one
# 'name = value' line a node; device-internal nodes and branch currents,
# whose names hold '#', cannot take an initial condition and are left out.
POINT_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_operating_point(path, required=()):
    """Node voltages of a 'print all' listing after an op.

    required names nodes that the listing must hold, so that a listing of
    the saved vectors alone fails.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no operating point: {path} is not there")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = POINT_LINE.match(line)
        if not match:
            raise BenchError(f"{path}, line {number}: not 'name = value': "
                             f"{line.strip()[:60]}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}, line {number}: {text} is no number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}, line {number}: {name} is {text}")
        if "#" not in name:
            values[name.lower()] = value
    if not values:
        raise BenchError(f"no operating point: {path} lists no node")
    missing = [name for name in required if name.lower() not in values]
    if missing:
        raise BenchError(f"no operating point: {path} lacks "
                         + ", ".join(missing))
    return values


def initial_conditions(values, keep_out=()):
    """.ic lines for every node of an operating point but those kept out."""
    kept = {name.lower() for name in keep_out}
    return [f".ic v({name})={value:.6g}" for name, value in sorted(values.items())
            if name not in kept]


def check_start_cycles(t, tap0, level, t_start, needed, label):
    """Fails unless tap 0 made needed full cycles before start rose."""
    try:
        rises = measure.crossings(t, tap0, level, "rise")
    except ValueError:
        rises = []
    made = max(sum(1 for rise in rises if rise < t_start) - 1, 0)
    if made < needed:
        raise BenchError(f"{label}: tap 0 made {made} full cycles before "
                         f"start, {needed} needed")


def bus_sources(name, bits, vdd):
    """DC sources on bus nets name_<bit>, MSB first as bits is ordered."""
    width = len(bits)
    return [f"v_{name}_{width - 1 - index} {name}_{width - 1 - index} 0 "
            f"dc {vdd if bit else 0}" for index, bit in enumerate(bits)]


def bus_alters(name, bits, vdd):
    width = len(bits)
    return [f"alter v_{name}_{width - 1 - index} dc = {vdd if bit else 0}"
            for index, bit in enumerate(bits)]


def bus_nets(name, width):
    return " ".join(f"{name}_{bit}" for bit in reversed(range(width)))


DIVIDER = ("xdiv vdd 0 tap0 tap1 tap2 start "
           f"{bus_nets('n', 5)} {bus_nets('sel1', 2)} {bus_nets('sel2', 2)} "
           f"{bus_nets('k1', 5)} {bus_nets('k2', 5)} fb divider")


def code_sources(chan, vdd):
    """Sources of the divider's n, sel and k buses for one channel."""
    lines = []
    for name in chan.bits:
        lines += bus_sources(name, chan.bits[name], vdd)
    return lines


def diode_load(name, node):
    """Diode-connected NMOS standing for the consumer of a bias current."""
    return (f"x{name} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 "
            "L=2 W=4 nf=2")


# -----------------------------------------------------------------------------
# Time step
# -----------------------------------------------------------------------------
def max_step(frequency_hz):
    """Largest time step of a run whose fastest ring or clock is given.

    Fifty steps a cycle hold the ring's frequency. The ceiling holds the
    counter and merge edges, whose spacing moves by 5 ps at N = 16 when
    37.5 ps steps are halved.
    """
    try:
        frequency = float(frequency_hz)
    except (TypeError, ValueError):
        raise BenchError(f"no frequency for the step rule: {frequency_hz!r}") \
            from None
    if not math.isfinite(frequency) or frequency <= 0:
        raise BenchError(f"no step for a frequency of {frequency_hz!r}")
    return min(1.0 / (STEPS_PER_CYCLE * frequency), STEP_CEILING)


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------
def check_log(text, log):
    match = FAILURES.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:
                    text.find("\n", match.end())]
        raise BenchError(f"ngspice reports a failure in {log}: "
                         f"{line.strip()}")


def write_spiceinit(folder):
    """The folder's .spiceinit, replaced in one step and only when it differs.

    Decks of one bench start side by side in one folder. An ngspice that
    started while another call rewrote the file in place read it empty and
    ran without ngbehavior=hsa (band table of the model bench, tt), which
    the log's compatibility note now also catches.
    """
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == SPICEINIT:
        return path
    temporary = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(SPICEINIT)
    os.replace(temporary, path)
    return path


# -----------------------------------------------------------------------------
# Deck slots
# -----------------------------------------------------------------------------
# A bench always runs up to OWN_DECKS decks at once, and more only while the
# machine runs fewer simulators than it has cores. Decks of the extracted
# macro take up to twice their CPU time on a machine running more of them
# than it has cores (jujumerge design notes, section 16.1), while the last
# benches of a sign-off and its fault runs leave most cores idle.
OWN_DECKS = 2
SLOT_POLL = 1.0


def machine_decks(proc="/proc"):
    """Simulator processes running on the machine."""
    count = 0
    for entry in Path(proc).iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() == "ngspice":
                count += 1
        except OSError:
            continue
    return count


def machine_cores():
    return len(os.sched_getaffinity(0))


class DeckSlots:
    """Slots for the decks of one bench process."""

    def __init__(self, own=OWN_DECKS, busy=machine_decks, cores=machine_cores,
                 poll=SLOT_POLL):
        self.own, self.busy, self.cores, self.poll = own, busy, cores, poll
        self.running = 0
        self.condition = threading.Condition()

    def free(self):
        return self.running < self.own or self.busy() < self.cores()

    def __enter__(self):
        with self.condition:
            while not self.free():
                self.condition.wait(self.poll)
            self.running += 1
        return self

    def __exit__(self, *_):
        with self.condition:
            self.running -= 1
            self.condition.notify_all()
        return False


SLOTS = DeckSlots()


def run_ngspice(deck, text):
    """Writes deck, runs ngspice in its folder and returns the log text."""
    deck = Path(deck)
    deck.write_text(text)
    write_spiceinit(deck.parent)
    log = deck.with_suffix(".log")
    with SLOTS:
        started = time.monotonic()
        result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name],
                                cwd=deck.parent, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True)
        seconds = time.monotonic() - started
    output = log.read_text(errors="replace") if log.is_file() else ""
    output += result.stdout
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on "
                         f"{deck.name}, see {log}")
    check_log(output, log)
    return output, seconds


def read_vectors(path, names):
    try:
        return measure.read_wrdata(path, names)
    except ValueError as error:
        raise BenchError(f"no result: {error}") from None


def sweep_periods(folder, prefix, bands, after):
    """Ring period of each band of a band sweep, from prefix<band>.txt.

    The period is that of stage 0, the crossings of s0p and s0n after the
    given time, so a converter still biasing up plays no part.
    """
    periods = {}
    for band in bands:
        t, vectors = read_vectors(Path(folder) / f"{prefix}{band}.txt", ["s0p", "s0n"])
        settled = t >= after
        try:
            periods[band] = measure.period(
                t[settled], vectors["s0p"][settled] - vectors["s0n"][settled], 0.0)
        except ValueError as error:
            raise BenchError(f"ring sweep, band {band}: {error}") from None
    return periods


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
# Decks of one bench finish on several threads, and print's text and line
# end are two writes, so a line is written whole under a lock.
PRINTING = threading.Lock()


def print_line(text):
    with PRINTING:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print_line(f"{name} = {value:.6g}")


def note(text):
    if "=" in text:
        raise BenchError("a note must not hold '=', it would read as a figure")
    print_line(text)


def cpu_seconds():
    """CPU time of this process and of every simulator run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def report_cpu():
    print(f"CPU time of the bench: {cpu_seconds():.0f} s", flush=True)


def guarded(step):
    """Runs step() and turns every failure into a non-zero exit."""
    try:
        step()
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        report_cpu()
        sys.exit(1)
    report_cpu()


def main(bench):
    """Runs bench(env) and turns every failure into a non-zero exit."""
    guarded(lambda: bench(signoff_environment()))


# -----------------------------------------------------------------------------
# Pump code table of the controller
# -----------------------------------------------------------------------------
PLAN_RTL = ROOT / "rtl" / "jm_plan.sv"

ICP_ENTRY = re.compile(r"^\s*5'd(\d+)\s*:\s*icp\s*=\s*5'd(\d+)\s*;", re.MULTILINE)


def pump_codes(path=PLAN_RTL, channels=range(16, 25)):
    """icp code that the controller drives at each channel N, from jm_plan."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no pump table: {path} is not there")
    codes = {}
    for number, code in ICP_ENTRY.findall(path.read_text(errors="replace")):
        n, code = int(number), int(code)
        if n in codes:
            raise BenchError(f"{path.name} gives N = {n} two pump codes")
        codes[n] = code
    missing = [n for n in channels if n not in codes]
    if missing:
        raise BenchError(f"{path.name} gives no pump code for N = "
                         + ", ".join(str(n) for n in missing))
    for n in channels:
        if not 1 <= codes[n] <= 31:
            raise BenchError(f"{path.name} gives N = {n} pump code {codes[n]}, "
                             "outside 1 to 31")
    return {n: codes[n] for n in channels}
