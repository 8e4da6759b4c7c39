#!/usr/bin/env python3
# =============================================================================
# loop.py -- closed-loop settling, phase step and power of the macro
# =============================================================================

import argparse
import dataclasses
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

import benchlib
import blocks
import divider
import jitter
from benchlib import ROOT, BenchError, figure, note
from model import direction, measure, plan, pll

# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------
SETTLE_N        = 23
POWER_N         = 24
WINDOW          = (0.6, 1.2)
REF_PERIOD      = 10e-9
REF_EDGE        = 100e-12
CONTROL_EDGE    = 100e-12
ICP_CODE        = 13
STEPS_PER_CYCLE = 50

RING_RUN        = 80e-9
RING_SKIP       = 40e-9
RING_PERIODS    = 10

DIVIDER_START   = 40e-9
FIT_SKIP        = 44e-9
FIT_PERIODS     = 12
FIRST_EDGES     = 4
RELEASE_LEAD    = 3e-9
PUMP_LAG        = 4e-9

PRESET_RELEASE  = 30e-9
SETTLE_START    = DIVIDER_START
SETTLE_ERROR    = 2.5e-9
WHOLE_ERROR     = 3e-9
SETTLE_CYCLES   = 450
WHOLE_CYCLES    = 300
SETTLE_STEP     = 100e-12
LOCK_CYCLES     = 30
LOCK_BAND       = 20e-12

LOCKED_CYCLES   = 6
STATIC_CYCLES   = 3
HELD_CYCLES     = 90
DRIFT_WINDOW    = 15
SETTLED_DRIFT   = 3e-12
PHASE_STEP      = 1.0e-9
AFTER_STEP      = 10
STEP_FROM_EDGE  = 1
SIGN_CYCLES     = 5

POWER_CYCLES    = 10

RESPONSE_AT     = 200e-9
RESPONSE_STEP   = -0.01
RESPONSE_AFTER  = 200e-9
RESPONSE_TAIL   = 80e-9
DRIFT_SPAN      = 8

# The linear loop reads only the lag, which needs the step after the ring has
# settled and a tail of edges to fit, not the long drift record of the edge
# model, so its response runs are shorter.
LAG_AT          = 80e-9
LAG_AFTER       = 160e-9

MODEL_N         = (16, 24)
MODEL_WORKERS   = 8
GAIN_SPAN       = 0.03

TABLE_BANDS     = 16
TABLE_SKIP      = 10e-9
TABLE_PERIODS   = 6
TABLE_SPREAD    = 1.5
TABLE_FLOOR     = 250e6
LATENCY_N       = (16, 24)
LATENCY_START   = 12e-9
LATENCY_CYCLES  = 24

# Ring frequencies are read on the crossings of stage 0's two sides, never
# through a converter; edges of the feedback path are timed on the converters.
STAGE       = "v(xvco.s0p)=v(xvco.s0n)"
STAGE_NODES = "v(xvco.s0p) v(xvco.s0n)"
MACRO_STAGE = "v(xjm.xvco.s0p)=v(xjm.xvco.s0n)"

RING_PAIR = ("vco", "divider")
STAND_INS = ("bias", "pfd", "cpump", "lpf", "ring", "clkbuf")
LEVELS    = {"vco": "spice/vco.spice", "divider": "spice/divider.spice"}
OUTSIDE   = {"vdd": "vdd", "vss": "0", "ref": "ref", "clk_out": "clk_out", "fb": "fb"}


def max_step(frequency_hz):
    return 1.0 / (STEPS_PER_CYCLE * frequency_hz)


# -----------------------------------------------------------------------------
# Environment and netlists
# -----------------------------------------------------------------------------
class Setup:
    """Cells of one form of the macro: transistors, with stand-ins where named."""

    def __init__(self, env, stand_ins, name, ring_values=None):
        self.env = env
        self.header = env.header
        self.folder = env.folder
        self.vdd = env.vdd
        self.corner = env.corner
        self.stand_ins = set(stand_ins)
        unknown = self.stand_ins - set(STAND_INS)
        if unknown:
            raise BenchError(f"no stand-in for {sorted(unknown)}")
        self.ring_values = ring_values or {}
        self.cells = self.folder / f"{name}_cells.spice"
        self.cells.write_text(self._cells(name))

    @property
    def ring_behavioural(self):
        return "ring" in self.stand_ins

    def _behaviour(self, cell, name):
        path = ROOT / "model/behave" / f"{cell}.spice"
        if cell not in RING_PAIR or not self.ring_values:
            return path
        text = path.read_text()
        for parameter, value in self.ring_values.items():
            text, count = re.subn(rf"(?m)^\.param {parameter}\s*=.*$",
                                  f".param {parameter} = {value:.10g}", text)
            if count > 1:
                raise BenchError(f"the ring stand-in sets {parameter} twice")
        fitted = self.folder / f"{name}_{cell}.spice"
        fitted.write_text(text)
        return fitted

    def _cells(self, name):
        replaced = {cell for cell in self.stand_ins if cell != "ring"}
        text = self.env.netlist.read_text()
        for cell in replaced:
            text = re.sub(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*\n", "", text)
        lines = [text]
        lines += [f".include {self._behaviour(cell, name)}" for cell in sorted(replaced)]
        for cell, level in LEVELS.items():
            source = self._behaviour(cell, name) if self.ring_behavioural else ROOT / level
            lines.append(f".include {source}")
        lines.append(f".include {ROOT / 'spice/jujumerge.spice'}")
        return "\n".join(lines) + "\n"


def run_deck(setup, name, body):
    """Write a deck, run ngspice in the run folder and return its log."""
    text = (f"* {name}\n.include {setup.header}\n.include {setup.cells}\n"
            f".param vdd={setup.vdd}\n.options {benchlib.OPERATING_POINT}\n{body}\n.end\n")
    output, _ = benchlib.run_ngspice(setup.folder / f"{name}.cir", text)
    return output


def macro_ports():
    text = (ROOT / "spice/jujumerge.spice").read_text()
    match = re.search(r"(?m)^\.subckt\s+jujumerge\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise BenchError("spice/jujumerge.spice has no .subckt jujumerge")
    return " ".join(line.lstrip("+") for line in match.group(1).splitlines()).split()


def bus(name, value, width):
    bits = plan.to_bits(value, width)
    return {f"{name}[{width - 1 - i}]": bit for i, bit in enumerate(bits)}


def codes(channel, band):
    """Static code inputs of the macro, 0 or 1 a net."""
    levels = {}
    for name in plan.WIDTHS:
        levels.update(bus(name, getattr(channel, name), plan.WIDTHS[name]))
    levels.update(bus("band", band, 4))
    levels.update(bus("icp", ICP_CODE, 5))
    return levels


def driver(net, wave):
    """Control source through 1 kOhm: a level, or (time, level) steps, time 0 the start."""
    label = re.sub(r"\W", "_", net)
    if isinstance(wave, (int, float)):
        value = "{vdd}" if wave else "0"
        return [f"v_{label} d_{label} 0 {value}", f"r_{label} d_{label} {net} 1k"]
    steps = list(wave)
    level = steps.pop(0)[1] if steps and steps[0][0] == 0 else 0
    points = [f"0 {'{vdd}' if level else '0'}"]
    for at, new in steps:
        points.append(f"{at:.5e} {'{vdd}' if level else '0'}")
        points.append(f"{at + CONTROL_EDGE:.5e} {'{vdd}' if new else '0'}")
        level = new
    return [f"v_{label} d_{label} 0 pwl({' '.join(points)})", f"r_{label} d_{label} {net} 1k"]


def reference(edges):
    """Reference clock through 100 Ohm with its rising edges at the given times."""
    if edges[0] < REF_EDGE:
        raise BenchError("the first reference edge comes before the source can rise")
    lines = ["v_ref d_ref 0 pwl(0 0"]
    for at in edges:
        lines.append(f"+ {at - REF_EDGE / 2:.6e} 0 {at + REF_EDGE / 2:.6e} {{vdd}} "
                     f"{at + REF_PERIOD / 2 - REF_EDGE / 2:.6e} {{vdd}} "
                     f"{at + REF_PERIOD / 2 + REF_EDGE / 2:.6e} 0")
    lines.append("+ )")
    return lines + ["r_ref d_ref ref 100"]


def macro(setup, channel, band, controls, ref_edges, filter_level=None):
    """The macro instance with its sources, load and start-up conditions."""
    levels = codes(channel, band)
    levels.update(controls)
    ports = macro_ports()
    body = ["vdd vdd 0 {vdd}"]
    body += reference(ref_edges) if ref_edges is not None else ["v_ref ref 0 0"]
    for port in ports:
        if port in OUTSIDE:
            continue
        body += driver(port, levels.get(port, 0))
    body += [f"xjm {' '.join(OUTSIDE.get(port, port) for port in ports)} jujumerge",
             "cload clk_out 0 100f"]
    if filter_level is not None:
        body.append(f".ic v(xjm.vctrl)={filter_level:.6f} v(xjm.vc1)={filter_level:.6f}")
    body.append(kick(setup, "xjm.xvco"))
    return body


def control_block(saves, stop, step):
    return [".control", "set num_threads=1", "set numdgt=12", "save " + " ".join(saves),
            f"tran 2p {stop:.6e} 0 {step:.4e}"]


def edges_of(path, names, level, edged):
    """Waveforms of a wrdata file and the rising edges of the named ones."""
    t, vectors = benchlib.read_vectors(path, names)
    result = {}
    for name in edged:
        try:
            result[name] = measure.crossings(t, vectors[name], level, "rise")
        except ValueError:
            result[name] = np.array([])
    return t, vectors, result


def stage_edges(path):
    """Rising crossings of s0p over s0n in a wrdata file of the two."""
    t, vectors = benchlib.read_vectors(path, ["s0p", "s0n"])
    try:
        return measure.crossings(t, vectors["s0p"] - vectors["s0n"], 0.0, "rise")
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None


# -----------------------------------------------------------------------------
# Ring alone: band that the search picks, and the vctrl that hits the target
# -----------------------------------------------------------------------------
def kick(setup, instance):
    """Initial condition that starts the transistor ring in one mode."""
    if setup.ring_behavioural:
        return ""
    return f".ic v({instance}.s0p)={setup.vdd:.3f} v({instance}.s0n)={setup.vdd - 0.6:.3f}"


def ring_and_loads(setup):
    """Bias and ring with 20 fF on each tap, started in one mode, and the
    opening of the control block."""
    return [
        *blocks.RING_BIAS,
        "xvco vdd 0 en vctrl band[3] band[2] band[1] band[0] ib_vco ib0 ib1 ib2 ib3 ib4 ib5"
        " tap0 tap1 tap2 clk vco",
        *blocks.RING_LOADS,
        kick(setup, "xvco"),
        ".options klu",
        ".control",
        "set num_threads=1",
    ]


def ring_alone(setup):
    """Bias and ring with 20 fF tap loads, band_code and vtune as parameters."""
    body = [
        ".param band_code=0", ".param vtune=0.9",
        "vdd vdd 0 {vdd}",
        "v_en d_en 0 {vdd}",
        "r_en d_en en 1k",
        "vtune d_tune 0 {vtune}",
        "rtune d_tune vctrl 1k",
        "ctune vctrl 0 10p",
    ]
    for bit in range(4):
        body += [f"v_band{bit} d_band{bit} 0 {{vdd*floor(band_code/{2 ** bit})"
                 f"-2*vdd*floor(band_code/{2 ** (bit + 1)})}}",
                 f"r_band{bit} d_band{bit} band[{bit}] 1k"]
    return body + ring_and_loads(setup)


def ring_frequencies(setup, points, tag, target_hz):
    """Ring frequency for each (band, vctrl) point, one ngspice call."""
    body = ring_alone(setup)
    for number, (band, vtune) in enumerate(points):
        body += [
            f"alterparam band_code={band}",
            f"alterparam vtune={vtune:.5f}",
            "reset",
            f"tran 5p {RING_RUN:.3e} 0 {max_step(target_hz):.3e}",
            *longer_read(number, RING_PERIODS, RING_SKIP, f"{max_step(target_hz):.3e}"),
            f"meas tran first_{number} when {STAGE} rise=1 td={RING_SKIP:.3e}",
            f"meas tran tenth_{number} when {STAGE} rise={RING_PERIODS + 1} td={RING_SKIP:.3e}",
            f"echo ring point {number} period $&tenth_{number} $&first_{number}",
            "destroy all",
        ]
    body += [".endc"]
    text = run_deck(setup, f"ring_{tag}", "\n".join(body))

    result = []
    for number in range(len(points)):
        match = re.search(rf"(?m)^ring point {number} period (\S+) (\S+)$", text)
        if not match:
            raise BenchError(f"ring point {number} gave no period")
        tenth, first = (float(value) for value in match.groups())
        if not (tenth > first > 0):
            raise BenchError(f"ring point {number} did not oscillate")
        result.append(RING_PERIODS / (tenth - first))
    return result


def longer_read(number, periods, skip, step, probe=STAGE):
    """Control lines that run point number again, longer, where its read window
    holds fewer than periods periods after skip.

    The first two and the last crossing give the count and the period, since a
    measurement past the last crossing fails the deck.  A ring fast enough for
    the window is not run again, so its figures stay those of the first run.
    """
    return [
        f"meas tran probe_{number} when {probe} rise=1 td={skip:.3e}",
        f"meas tran next_{number} when {probe} rise=2 td={skip:.3e}",
        f"meas tran final_{number} when {probe} rise=last td={skip:.3e}",
        f"let spacing_{number} = next_{number} - probe_{number}",
        f"let stop_{number} = {skip:.4e} + {periods + 2.5} * spacing_{number}",
        f"if final_{number} - probe_{number} < {periods - 0.5} * spacing_{number}",
        "reset",
        f"tran 5p $&stop_{number} 0 {step}",
        "end",
    ]


def search_band(setup, target_hz, tag):
    """Band of the controller's search at VDD/2, and the vctrl of the ring alone for the target."""
    middle = setup.vdd / 2
    centre = {}

    def measured(band):
        if band not in centre:
            centre[band] = ring_frequencies(setup, [(band, middle)], f"{tag}_band{band}",
                                            target_hz)[0]
        return centre[band]

    band = plan.search_band(measured, target_hz)

    low, high = WINDOW
    ends = ring_frequencies(setup, [(band, low), (band, high)], f"{tag}_ends", target_hz)
    points = [(low, ends[0]), (middle, centre[band]), (high, ends[1])]
    try:
        vtune, sign = plan.tune_level(points, target_hz)
        direction.loop_sign(sign, direction.macro_polarity())
    except ValueError as error:
        raise BenchError(f"band {band}: {error}") from None
    note(f"search {tag}: band {band} runs {centre[band] / 1e6:.2f} MHz at VDD/2 and "
         f"{ends[0] / 1e6:.1f} to {ends[1] / 1e6:.1f} MHz over W, ring alone")
    return band, vtune


def ring_response(setup, band, level, target_hz, until, sign, name="response",
                  at=RESPONSE_AT, after=RESPONSE_AFTER):
    """Drift of the ring alone held at level, and its gain and lag after a vctrl step.

    The held run goes on until the phase step's run ends.  The drift is taken
    relative to the ring's frequency in the window that the macro fit reads.
    """
    body = [
        f".param vtune={level:.6f}", ".param vdrop=0",
        "vdd vdd 0 {vdd}",
        "v_en d_en 0 {vdd}",
        "r_en d_en en 1k",
        f"vtune d_tune 0 pwl(0 {{vtune}} {at:.4e} {{vtune}} "
        f"{at + CONTROL_EDGE:.4e} {{vtune+vdrop}})",
        "rtune d_tune vctrl 1k",
    ]
    bits = plan.to_bits(band, 4)
    for bit in range(4):
        level_text = "{vdd}" if bits[3 - bit] else "0"
        body += [f"v_band{bit} d_band{bit} 0 {level_text}",
                 f"r_band{bit} d_band{bit} band[{bit}] 1k"]
    body += ring_and_loads(setup) + [
        f"save {STAGE_NODES}",
        f"tran 5p {until:.4e} 0 {max_step(target_hz):.4e}",
        f"wrdata {name}_held.txt {STAGE_NODES}",
        "destroy all",
        f"alterparam vdrop={RESPONSE_STEP}",
        "reset",
        f"save {STAGE_NODES}",
        f"tran 5p {at + after:.4e} 0 {max_step(target_hz):.4e}",
        f"wrdata {name}_stepped.txt {STAGE_NODES}",
        ".endc",
    ]
    began = time.monotonic()
    run_deck(setup, name, "\n".join(body))
    seconds = time.monotonic() - began
    edges = {}
    for run in ("held", "stepped"):
        found = stage_edges(setup.folder / f"{name}_{run}.txt")
        edges[run] = found[found > RING_SKIP]
    try:
        gain, lag = measure.control_lag(edges["held"], edges["stepped"], at,
                                        RESPONSE_STEP, RESPONSE_TAIL, sign)
        fit_window = (FIT_SKIP, FIT_SKIP + (FIT_PERIODS + 1) / target_hz)
        times, offsets = measure.frequency_drift(edges["held"], fit_window, DRIFT_SPAN)
    except ValueError as error:
        raise BenchError(f"ring response: {error}") from None
    if not 0 <= lag < RESPONSE_TAIL:
        raise BenchError(f"ring response: lag {lag * 1e9:.1f} ns is outside 0 to "
                         f"{RESPONSE_TAIL * 1e9:.0f} ns")
    note(f"ring alone at {level:.4f} V (band {band}, {until * 1e9:.0f} ns in {seconds:.0f} s): "
         f"gain {gain / 1e6:.0f} MHz/V and lag {lag * 1e9:.1f} ns after a "
         f"{RESPONSE_STEP * 1e3:+.0f} mV step, drift from the fit window "
         f"{offsets[-1] * 100:+.3f} % by {times[-1] * 1e9:.0f} ns")
    return gain, lag, (times, offsets)


# -----------------------------------------------------------------------------
# Ring in the macro: frequency against vctrl, latency and merge slots
# -----------------------------------------------------------------------------
def fit_points(setup, estimate):
    """VDD/2, where the settling run starts, the lock estimate and a point past it.

    Far from VDD/2 the quadratic through three points holds at the lock point,
    where a chord from VDD/2 missed the bent tuning curve by 0.35 % at ss.
    Near VDD/2 three points 0.05 V apart give a quadratic that can bend away
    from the target (tt, CI run of commit 59459b6), so two points make a line.
    """
    middle = setup.vdd / 2
    if abs(estimate - middle) < 0.05:
        values = [middle - 0.05, middle + 0.05]
    else:
        values = [middle, estimate, estimate + (estimate - middle) / 4]
    low, high = WINDOW
    return sorted(float(np.clip(value, low - 0.05, high + 0.05)) for value in values)


def macro_frequencies(setup, channel, band, levels, tag):
    """Ring frequency in the macro, pump off and counters running, at each vctrl.

    Each level is its own deck, and the decks run side by side.
    """
    controls = {"en": 1, "pfd_rst": 1, "div_start": [(DIVIDER_START / 4, 1)]}
    step = max_step(channel.f_out_hz)
    stop = FIT_SKIP + (FIT_PERIODS + 1.5) / (0.9 * channel.f_out_hz)
    circuit = macro(setup, channel, band, controls, None, filter_level=None)

    def point(number, level):
        body = [f".param vfit={level:.6f}"] + circuit + [
            ".ic v(xjm.vctrl)={vfit} v(xjm.vc1)={vfit}", ".options klu", ".control",
            "set num_threads=1",
            "save v(xjm.xvco.s0p) v(xjm.xvco.s0n) v(xjm.vctrl)",
            f"tran 2p {stop:.4e} 0 {step:.4e}",
            f"meas tran first when {MACRO_STAGE} rise=1 td={FIT_SKIP:.4e}",
            f"meas tran last when {MACRO_STAGE} rise={FIT_PERIODS + 1} td={FIT_SKIP:.4e}",
            f"meas tran held find v(xjm.vctrl) at={stop:.4e}",
            "echo fit point $&first $&last $&held",
            ".endc",
        ]
        text = run_deck(setup, f"fit_{tag}_{number}", "\n".join(body))
        match = re.search(r"(?m)^fit point (\S+) (\S+) (\S+)$", text)
        if not match:
            raise BenchError(f"macro fit point {number} gave no period")
        first, last, held = (float(value) for value in match.groups())
        if not last > first > 0:
            raise BenchError(f"macro fit point {number}: the ring did not run")
        if abs(held - level) > 2e-3:
            raise BenchError(f"macro fit point {number}: vctrl moved from {level:.4f} "
                             f"to {held:.4f} V with the pump off")
        return FIT_PERIODS / (last - first)

    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(levels)) as pool:
        jobs = [pool.submit(point, number, level) for number, level in enumerate(levels)]
        result = [job.result() for job in jobs]
    seconds = time.monotonic() - began
    note(f"ring in the macro ({tag}, {len(levels)} points side by side in {seconds:.0f} s): "
         + ", ".join(f"{f / 1e6:.2f} MHz at {v:.4f} V" for v, f in zip(levels, result)))
    return result


class RingFit:
    """Frequency against vctrl through the macro's points, a line for two points."""

    def __init__(self, levels, frequencies):
        self.centre = float(levels[len(levels) // 2])
        self.poly = np.polyfit(np.asarray(levels) - self.centre, frequencies,
                               min(2, len(levels) - 1))
        self.poly = np.concatenate([np.zeros(3 - self.poly.size), self.poly])

    def frequency(self, vctrl):
        return float(np.polyval(self.poly, vctrl - self.centre))

    def gain(self, vctrl):
        return float(np.polyval(np.polyder(self.poly), vctrl - self.centre))

    def level_for(self, target_hz, near):
        roots = np.roots(self.poly - np.array([0.0, 0.0, target_hz]))
        real = [root.real + self.centre for root in roots if abs(root.imag) < 1e-9]
        if not real:
            raise BenchError(f"the ring fit never reaches {target_hz / 1e6:.2f} MHz")
        return float(min(real, key=lambda level: abs(level - near)))

    def stand_in(self, phase_reference_hz):
        c, b, a = self.poly
        return {"bhv_f0": phase_reference_hz, "bhv_vfit": self.centre,
                "bhv_fa": a, "bhv_fb": b, "bhv_fc": c}


def edges_stop(channel):
    """End of the first-edges run, past counter 0's second edge."""
    cycles = channel.n + 14 + channel.n + 2
    return DIVIDER_START + 1.05 * cycles / channel.f_out_hz


def first_edges(setup, channel, band, level, tag):
    """Merged edges after the divider start with the pump off: latency and slots."""
    stop = edges_stop(channel)
    controls = {"en": 1, "pfd_rst": 1, "div_start": [(DIVIDER_START, 1)],
                "pump_en": [(DIVIDER_START, 1)]}
    body = macro(setup, channel, band, controls, None, filter_level=level)
    body += [".options klu"]
    body += control_block(["v(fb)", "v(div_start)"], stop, max_step(channel.f_out_hz))
    body += [f"wrdata {tag}_edges.txt v(fb) v(div_start)", ".endc"]
    began = time.monotonic()
    run_deck(setup, f"{tag}_edges", "\n".join(body))
    seconds = time.monotonic() - began
    _, _, edges = edges_of(setup.folder / f"{tag}_edges.txt", ["fb", "div_start"],
                           setup.vdd / 2, ["fb", "div_start"])
    fb = edges["fb"][edges["fb"] > DIVIDER_START]
    if fb.size < FIRST_EDGES or edges["div_start"].size != 1:
        raise BenchError(f"{tag}: {fb.size} merged edges after the divider start, "
                         f"{FIRST_EDGES} needed")
    note(f"first merged edges ({tag}, {stop * 1e9:.0f} ns of the macro in {seconds:.0f} s): "
         + ", ".join(f"{edge * 1e9:.3f}" for edge in fb[:FIRST_EDGES]) + " ns")
    return edges["div_start"][0], fb[:FIRST_EDGES]


def merged_rise(setup, tag):
    """10 to 90 % rise time of the merged edges of a first-edges run."""
    t, vectors, _ = edges_of(setup.folder / f"{tag}_edges.txt", ["fb", "div_start"],
                             setup.vdd / 2, [])
    try:
        rise = measure.rise_time(t, vectors["fb"], 0.1 * setup.vdd, 0.9 * setup.vdd,
                                 after=DIVIDER_START)
    except ValueError as error:
        raise BenchError(f"{tag}: merged edges: {error}") from None
    note(f"merged edges rise in {rise * 1e12:.1f} ps from 10 to 90 % ({tag})")
    return rise


def divider_fit(start, edges, frequency_hz, channel):
    """Latency to counter 0's first edge and the slots of counters 1 and 2, in VCO cycles.

    Counter 0's second edge must come N cycles of the fitted ring after its first;
    the slots are then read in cycles of that period.
    """
    division = (edges[3] - edges[0]) * frequency_hz
    if abs(division - channel.n) > 0.1:
        raise BenchError(f"counter 0 divides by {division:.3f}, not {channel.n}")
    cycle = (edges[3] - edges[0]) / channel.n
    return ((edges[0] - start) / cycle, (edges[1] - edges[0]) / cycle,
            (edges[2] - edges[0]) / cycle)


def merged_edge(edges, index):
    """Time of merged edge index from the first four, by counter and its period."""
    return edges[index % 3] + (index // 3) * (edges[3] - edges[0])


# -----------------------------------------------------------------------------
# Settling run: ring and dividers behavioural, fitted at this corner
# -----------------------------------------------------------------------------
def settle(base, channel, band, fit, latency, slots, lag=None, edge=None, whole=False,
           figures=True):
    """Settling from the VDD/2 preset at N = 23: lock spread and time to lock.

    In the two-run form the ring and dividers are the phase-domain stand-ins
    fitted to the macro, the ring with the control lag of the transistor
    ring alone and the merged edges with the macro's rise time; whole runs
    the transistor macro instead.
    """
    preset_hz = fit.frequency(base.vdd / 2)
    if whole:
        run, form = base, "whole transistor macro"
    else:
        values = fit.stand_in(channel.f_out_hz)
        values.update({"bhv_n": channel.n, "bhv_first": preset_hz * SETTLE_START + latency,
                       "bhv_slot1": slots[0], "bhv_slot2": slots[1], "bhv_lag": lag,
                       "bhv_sharp": 2.197 * channel.n / (np.pi * channel.f_out_hz * edge)})
        run = Setup(base.env, base.stand_ins | {"ring"}, "settle", ring_values=values)
        form = (f"two-run form, ring and dividers behavioural, fitted to the macro at "
                f"{base.corner}, control lag {lag * 1e9:.1f} ns, merged edges "
                f"{edge * 1e12:.0f} ps")

    # The ring holds about the preset frequency until the pump is enabled, so
    # the merged edges ahead of that are known: the fourth is compared first.
    # Where the start still lands within 1 ns, the reference moves on.
    merged = (latency + channel.n) / preset_hz + SETTLE_START
    for attempt in range(1 if whole else 2):
        lead = (WHOLE_ERROR if whole else SETTLE_ERROR) + attempt * REF_PERIOD / 3
        began = time.monotonic()
        t, vectors, ref, errors, release = settle_run(
            run, channel, band, merged + lead, WHOLE_CYCLES if whole else SETTLE_CYCLES,
            max_step(channel.f_out_hz) if whole else SETTLE_STEP)
        seconds = time.monotonic() - began
        if abs(errors[0]) >= 1e-9:
            break
        note(f"settling run from {errors[0] * 1e12:.0f} ps, under 1 ns, so the reference "
             "is moved by a third of a period")
    if abs(errors[0]) < 1e-9:
        raise BenchError(f"initial phase error {errors[0] * 1e12:.0f} ps is under 1 ns")
    spread = measure.lock_spread(errors, LOCK_CYCLES)
    final = measure.static_error(errors, LOCK_CYCLES)
    note(f"settling run ({form}): N {channel.n}, band {band}, filter preset at VDD/2 "
         f"({preset_hz / 1e6:.2f} MHz against {channel.f_out_hz / 1e6:.2f} MHz), initial "
         f"error {errors[0] * 1e12:.0f} ps, {errors.size} cycles in {seconds:.0f} s, final "
         f"mean error {final * 1e12:.1f} ps")
    locked_at = measure.settle_time(ref, errors, LOCK_BAND, LOCK_CYCLES) - release
    if figures:
        figure("lock_ps", spread * 1e12)
        figure("lock_time_us", locked_at * 1e6)
        figure("phase_error_ps", final * 1e12)
        plot(base, t, vectors["vctrl"], ref, errors, channel, form)
    return final


def settle_run(run, channel, band, compared, cycles, step):
    """One settling deck: preset release, divider start, detector release, pump enable."""
    ref_edges = compared + REF_PERIOD * np.arange(-int(compared / REF_PERIOD) + 1, cycles + 1)
    release = compared - RELEASE_LEAD
    enable = compared + PUMP_LAG
    stop = ref_edges[-1] + REF_PERIOD / 2
    controls = {"en": 1, "preset": [(0, 1), (PRESET_RELEASE, 0)],
                "div_start": [(SETTLE_START, 1)],
                "pfd_rst": [(0, 1), (release, 0)], "pump_en": [(enable, 1)]}
    body = macro(run, channel, band, controls, ref_edges)
    body += [".options klu"]
    body += control_block(["v(ref)", "v(fb)", "v(xjm.vctrl)"], stop, step)
    body += ["wrdata settle.txt v(ref) v(fb) v(xjm.vctrl)", ".endc"]
    run_deck(run, "settle", "\n".join(body))

    t, vectors, edges = edges_of(run.folder / "settle.txt", ["ref", "fb", "vctrl"],
                                 run.vdd / 2, ["ref", "fb"])
    ref = edges["ref"][edges["ref"] > release]
    errors = measure.phase_errors(ref, edges["fb"])
    if errors.size < cycles - 2:
        raise BenchError(f"settling run gave {errors.size} phase errors")
    return t, vectors, ref, errors, release


# -----------------------------------------------------------------------------
# Phase step on transistors, started in lock
# -----------------------------------------------------------------------------
def in_lock(base, channel, band, level, edges, settled_error, cycles, name, step=0.0):
    """Whole macro at N = 23 started in lock at settled_error, with a reference step
    after LOCKED_CYCLES where step is not zero: edges, filter nodes and errors."""
    compared = merged_edge(edges, STEP_FROM_EDGE) - settled_error
    ref_edges = compared + REF_PERIOD * np.arange(-int(compared / REF_PERIOD) + 1, cycles + 1)
    if step:
        stepped = compared + LOCKED_CYCLES * REF_PERIOD
        ref_edges = np.where(ref_edges >= stepped - REF_PERIOD / 2, ref_edges + step, ref_edges)
    release = compared - RELEASE_LEAD
    stop = ref_edges[-1] + REF_PERIOD / 2
    controls = {"en": 1, "div_start": [(DIVIDER_START, 1)], "pump_en": [(DIVIDER_START, 1)],
                "pfd_rst": [(0, 1), (release, 0)]}
    body = macro(base, channel, band, controls, ref_edges, filter_level=level)
    # The run must keep the first-edges run's time step, or the ring's phase
    # ahead of the compared edge moves the reference off lock (jujumerge
    # design notes, section 16.5).
    body += [".options klu"]
    body += control_block(["v(ref)", "v(fb)", "v(xjm.vctrl)", "v(xjm.vc1)"], stop,
                          max_step(channel.f_out_hz))
    body += [f"wrdata {name}.txt v(ref) v(fb) v(xjm.vctrl) v(xjm.vc1)", ".endc"]
    began = time.monotonic()
    run_deck(base, name, "\n".join(body))
    seconds = time.monotonic() - began

    t, vectors, found = edges_of(base.folder / f"{name}.txt", ["ref", "fb", "vctrl", "vc1"],
                                  base.vdd / 2, ["ref", "fb"])
    ref = found["ref"][found["ref"] > release]
    fb = found["fb"]
    window = (fb > ref[0] - REF_PERIOD / 2) & (fb < ref[-1] + REF_PERIOD / 2)
    count = int(np.count_nonzero(window))
    errors = measure.phase_errors(ref, fb)
    if count != ref.size:
        raise BenchError(f"{name} run: {count} merged edges in {ref.size} reference cycles")
    return t, vectors, ref, errors, seconds


def phase_step(base, channel, band, level, start, edges, settled_error, ring_sign):
    """Whole macro at N = 23 in lock, then a reference step: count and sign."""
    t, vectors, ref, errors, seconds = in_lock(base, channel, band, level, edges,
                                               settled_error, LOCKED_CYCLES + AFTER_STEP,
                                               "step", step=PHASE_STEP)
    before = errors[:LOCKED_CYCLES]
    after = errors[LOCKED_CYCLES:]
    static = measure.static_error(before, STATIC_CYCLES)
    vctrl = vectors["vctrl"]
    # A type-II loop returns vctrl to its lock point after a phase step, so the
    # sign is read over the first cycles of the correction.
    moved = float(np.interp(ref[LOCKED_CYCLES + SIGN_CYCLES] - PUMP_LAG, t, vctrl)
                  - np.interp(ref[LOCKED_CYCLES] - PUMP_LAG, t, vctrl))
    source = "stand-ins " + ", ".join(sorted(base.stand_ins)) if base.stand_ins else "transistors"
    note(f"phase-step run on {source}: N {channel.n}, band {band}, vctrl {level:.4f} V, "
         f"{ref.size} merged edges in {ref.size} reference cycles, error in lock "
         f"{before[0] * 1e12:.1f} to {before[-1] * 1e12:.1f} ps, after the "
         f"{PHASE_STEP * 1e9:.1f} ns step {after[0] * 1e12:.0f} ps falling to "
         f"{after[-1] * 1e12:.0f} ps, vctrl moved {moved * 1e3:+.2f} mV over the first "
         f"{SIGN_CYCLES} cycles after it, {seconds:.0f} s")
    np.savetxt(base.folder / "step_response.txt",
               np.column_stack([ref - ref[LOCKED_CYCLES], errors]),
               header="reference edge after the step (s), phase error fb - ref (s)")
    # A later reference leaves the ring too fast, so vctrl moves toward the
    # slower ring: down for a ring that rises with vctrl, up for one that falls.
    if not moved * ring_sign < 0:
        raise BenchError(f"vctrl moved {moved * 1e3:+.2f} mV after the reference moved later, "
                         f"on a ring that {'rises' if ring_sign > 0 else 'falls'} with vctrl")
    if not abs(after[-1] - static) < 0.8 * abs(after[0] - static):
        raise BenchError("the phase error did not shrink after the step")
    begin = ref[0] - REF_PERIOD / 2
    start = pll.StepStart(vctrl=float(np.interp(begin, t, vctrl)),
                          vc1=float(np.interp(begin, t, vectors["vc1"])), error=float(errors[0]))
    return errors, ref[0], start


def held_lock(base, channel, band, level, edges, seed, cycles):
    """Whole macro at N = 23 started in lock at the seed error and held until settled."""
    t, vectors, ref, errors, seconds = in_lock(base, channel, band, level, edges, seed,
                                               cycles, "held")
    static = measure.static_error(errors, LOCK_CYCLES)
    spread = measure.lock_spread(errors, LOCK_CYCLES)
    drift = measure.static_drift(errors, DRIFT_WINDOW)
    note(f"held run on transistors: N {channel.n}, band {band}, vctrl {level:.4f} V, "
         f"started at {seed * 1e12:.1f} ps, {ref.size} cycles in {seconds:.0f} s, mean "
         f"error over the last {LOCK_CYCLES} cycles {static * 1e12:.1f} ps, moved "
         f"{drift * 1e12:+.2f} ps between the last two {DRIFT_WINDOW}-cycle windows, vctrl "
         f"{vectors['vctrl'][-1]:.4f} V at the end")
    np.savetxt(base.folder / "held_errors.txt", np.column_stack([ref, errors]),
               header="reference edge (s), phase error fb - ref (s)")
    figure("phase_error_ps", static * 1e12)
    figure("lock_ps", spread * 1e12)
    figure("drift_ps", drift * 1e12)
    if abs(drift) > SETTLED_DRIFT:
        raise BenchError(f"the held run had not settled: its mean error moved "
                         f"{drift * 1e12:+.2f} ps, more than {SETTLED_DRIFT * 1e12:.0f} ps")


def held_runs(base, cycles=HELD_CYCLES):
    """Static phase error of the whole transistor loop, settled from the two-run seed."""
    channel = plan.channel(SETTLE_N)
    band, estimate = search_band(base, channel.f_out_hz, "settle")
    levels = fit_points(base, estimate)
    fit_hz = macro_frequencies(base, channel, band, levels, "settle")
    fit = RingFit(levels, fit_hz)
    level = fit.level_for(channel.f_out_hz, estimate)
    sign = 1 if fit.gain(level) > 0 else -1
    with ThreadPoolExecutor(max_workers=1) as pool:
        response = pool.submit(ring_response, base, band, level, channel.f_out_hz,
                               LAG_AT + LAG_AFTER, sign, at=LAG_AT, after=LAG_AFTER)
        start, edges = first_edges(base, channel, band, level, "lock")
        lag = response.result()[1]
    latency, *slots = divider_fit(start, edges, fit.frequency(level), channel)
    note_divider(channel, latency, slots)
    seed = settle(base, channel, band, fit, latency, slots, lag=lag,
                  edge=merged_rise(base, "lock"), figures=False)
    held_lock(base, channel, band, level, edges, seed, cycles)


def model_agreement(base, channel, band, fit_levels, fit_hz, latency, slots, measured,
                    stepped, settled, response):
    """Largest difference of the edge model's and the transistors' step responses.

    The model starts from the transistor run's state at its first compared
    reference edge and runs the same cycles.  Its ring carries the lag and the
    start-up drift of the ring alone, and its pump the idle charge that gives
    the settling run's static error.
    """
    pump, lpf, _ = measured
    errors, compared, start = stepped
    _, lag, (times, offsets) = response
    ring = pll.Ring.from_points([(band, v, f) for v, f in zip(fit_levels, fit_hz)],
                                lag=lag, lagged=1.0)
    pump = dataclasses.replace(pump, idle=pump.idle_for(start.vctrl, settled))
    divider = pll.Divider(latency={channel.n: latency},
                          slots={channel.n: (0.0, slots[0], slots[1])})
    model = pll.step_run(ring, pump, lpf, divider, band, channel.n, PHASE_STEP, start,
                         LOCKED_CYCLES, errors.size - LOCKED_CYCLES, vdd=base.vdd,
                         drift=(times - compared, offsets))
    transistors = errors[LOCKED_CYCLES:] - measure.static_error(errors[:LOCKED_CYCLES],
                                                                STATIC_CYCLES)
    edge_model = model[LOCKED_CYCLES:] - measure.static_error(model[:LOCKED_CYCLES],
                                                              STATIC_CYCLES)
    worst = float(np.max(np.abs(edge_model - transistors)))
    note(f"edge model from the transistors' start ({start.error * 1e12:.1f} ps, vctrl "
         f"{start.vctrl:.4f} V, vc1 {start.vc1:.4f} V), pump idle {pump.idle * 1e9:+.1f} nA: "
         f"{model[0] * 1e12:.1f} to {model[LOCKED_CYCLES - 1] * 1e12:.1f} ps in lock against "
         f"{errors[0] * 1e12:.1f} to {errors[LOCKED_CYCLES - 1] * 1e12:.1f} ps, after the "
         f"{PHASE_STEP * 1e9:.1f} ns step {edge_model[0] * 1e12:.0f} to "
         f"{edge_model[-1] * 1e12:.0f} ps against {transistors[0] * 1e12:.0f} to "
         f"{transistors[-1] * 1e12:.0f} ps; largest difference {worst * 1e12:.1f} ps")
    np.savetxt(base.folder / "model_step.txt", np.column_stack([errors, model]),
               header="phase error of the transistors and of the edge model (s)")
    figure("model_err_pct", 100 * worst / PHASE_STEP)


def note_divider(channel, latency, slots):
    note(f"divider in the macro: first edge {latency:.3f} VCO cycles after start, slots "
         f"{slots[0]:.4f} and {slots[1]:.4f} (plan {channel.slot(1):.4f} and "
         f"{channel.slot(2):.4f})")


def closed_loop(base, whole=False, beside=None):
    """Settling, phase-step and agreement runs at N = 23, with beside run
    alongside the settling and step runs."""
    channel = plan.channel(SETTLE_N)
    band, estimate = search_band(base, channel.f_out_hz, "settle")
    levels = fit_points(base, estimate)
    fit_hz = macro_frequencies(base, channel, band, levels, "settle")
    settled_runs(base, channel, band, levels, fit_hz, estimate, whole, beside)


def settled_runs(base, channel, band, levels, fit_hz, estimate, whole, beside):
    fit = RingFit(levels, fit_hz)
    level = fit.level_for(channel.f_out_hz, estimate)
    note(f"lock point in the macro: {level:.4f} V, gain {fit.gain(level) / 1e6:.0f} MHz/V "
         f"({fit.gain(level) / channel.f_out_hz:.3f} /V)")
    if whole:
        start, edges = first_edges(base, channel, band, level, "lock")
        latency, *slots = divider_fit(start, edges, fit.frequency(level), channel)
        note_divider(channel, latency, slots)
        settle(base, channel, band, fit, latency, slots, whole=True)
        return

    # The power runs go beside the runs below, which take one macro deck at a
    # time, so that from here on a bench holds two macro decks.
    failure = None
    with ThreadPoolExecutor(max_workers=1) as power_pool:
        job = power_pool.submit(beside, base) if beside else None
        try:
            locked_runs(base, channel, band, levels, fit_hz, fit, level)
        except (BenchError, ValueError) as error:
            failure = error
        beside_failure = job.exception() if job else None
    if failure is not None:
        if beside_failure is not None:
            print(f"error: {beside_failure}", file=sys.stderr, flush=True)
        raise failure
    if beside_failure is not None:
        raise beside_failure


def locked_runs(base, channel, band, levels, fit_hz, fit, level):
    # The ring alone runs beside the first edges, held as long as the step run
    # can last, since the merged edge that the step run starts on lies before
    # the end of the first-edges run, and at least as long as the stepped run,
    # whose edges the lag fit reads up to the held run's end.
    until = max(edges_stop(channel) + (LOCKED_CYCLES + AFTER_STEP + 2) * REF_PERIOD,
                RESPONSE_AT + RESPONSE_AFTER)
    sign = 1 if fit.gain(level) > 0 else -1
    pool = ThreadPoolExecutor(max_workers=1)
    measured = pool.submit(blocks.loop_blocks, base.env)
    response = pool.submit(ring_response, base, band, level, channel.f_out_hz, until, sign)
    try:
        start, edges = first_edges(base, channel, band, level, "lock")
    finally:
        pool.shutdown(wait=True)
    latency, *slots = divider_fit(start, edges, fit.frequency(level), channel)
    note_divider(channel, latency, slots)
    measured, response = measured.result(), response.result()

    settled = settle(base, channel, band, fit, latency, slots, lag=response[1],
                     edge=merged_rise(base, "lock"))
    stepped = phase_step(base, channel, band, level, start, edges, settled, sign)
    model_agreement(base, channel, band, levels, fit_hz, latency, slots, measured, stepped,
                    settled, response)


# -----------------------------------------------------------------------------
# Power: ten cycles at N = 24 on transistors, started in lock
# -----------------------------------------------------------------------------
def power(base):
    channel = plan.channel(POWER_N)
    band, estimate = search_band(base, channel.f_out_hz, "power")
    start, edges = first_edges(base, channel, band, estimate, "power")
    compared = merged_edge(edges, 4)
    ref_edges = compared + REF_PERIOD * np.arange(-int(compared / REF_PERIOD) + 1,
                                                  POWER_CYCLES + 1)
    release = compared - RELEASE_LEAD
    stop = ref_edges[-1] + REF_PERIOD / 2
    first = compared - REF_PERIOD / 2
    controls = {"en": 1, "div_start": [(DIVIDER_START, 1)], "pump_en": [(DIVIDER_START, 1)],
                "pfd_rst": [(0, 1), (release, 0)]}
    body = macro(base, channel, band, controls, ref_edges, filter_level=estimate)
    body += [".options klu"]
    body += control_block(["v(ref)", "v(fb)", "i(vdd)"], stop, max_step(channel.f_out_hz))
    body += [f"meas tran supply avg i(vdd) from={first:.5e} to={stop:.5e}",
             "echo supply current $&supply",
             "wrdata power.txt v(ref) v(fb)", ".endc"]
    text = run_deck(base, "power", "\n".join(body))
    match = re.search(r"(?m)^supply current (\S+)$", text)
    if not match:
        raise BenchError("the power run gave no supply current")
    milliwatts = -float(match.group(1)) * base.vdd * 1e3
    if not milliwatts > 0:
        raise BenchError(f"supply power {milliwatts} mW is not positive")

    _, _, found = edges_of(base.folder / "power.txt", ["ref", "fb"], base.vdd / 2,
                             ["ref", "fb"])
    ref = found["ref"][found["ref"] > release]
    window = (found["fb"] > first) & (found["fb"] < stop)
    count = int(np.count_nonzero(window))
    errors = measure.phase_errors(ref, found["fb"])
    note(f"power run on transistors: N {channel.n}, band {band}, vctrl {estimate:.4f} V "
         f"(ring alone), {count} merged edges in {ref.size} reference cycles, phase error "
         f"{errors[0] * 1e12:.0f} to {errors[-1] * 1e12:.0f} ps")
    if count != ref.size:
        raise BenchError(f"{count} merged edges in {ref.size} reference cycles")
    figure("power_mw", milliwatts)


# -----------------------------------------------------------------------------
# Model mode: linear loop at N = 16 and 24 from the corner's blocks
# -----------------------------------------------------------------------------
def ring_gain(base, channel, band, estimate):
    """Kvco of the ring alone across the lock point, and the vctrl there."""
    levels = (estimate - GAIN_SPAN, estimate + GAIN_SPAN)
    low, high = ring_frequencies(base, [(band, v) for v in levels], f"gain_n{channel.n}",
                                 channel.f_out_hz)
    gain = (high - low) / (2 * GAIN_SPAN)
    rates, order = ([low, high], levels) if gain > 0 else ([high, low], levels[::-1])
    level = float(np.interp(channel.f_out_hz, rates, order))
    return gain, level


def lock_point(base, channel):
    """Band, Kvco and lock-point vctrl of the ring alone at a channel."""
    band, estimate = search_band(base, channel.f_out_hz, f"model_n{channel.n}")
    gain, level = ring_gain(base, channel, band, estimate)
    return band, gain, level


def control_lag(base, channel, band, gain, level):
    """Control lag of the ring alone after a vctrl step at the lock point."""
    sign = 1 if gain > 0 else -1
    _, lag, _ = ring_response(base, band, level, channel.f_out_hz, LAG_AT + LAG_AFTER, sign,
                              f"response_n{channel.n}", at=LAG_AT, after=LAG_AFTER)
    return lag


def model_figures(base):
    # The block decks, the band table, each channel's lock point and then its
    # lag and noise runs share no file and no result, so each starts as soon
    # as what it needs is done, in the deck slots that the machine leaves.
    with ThreadPoolExecutor(max_workers=MODEL_WORKERS) as pool:
        measured = pool.submit(blocks.loop_blocks, base.env)
        table = pool.submit(band_table, base)
        points = {pool.submit(lock_point, base, plan.channel(n)): n for n in MODEL_N}
        found, lags, rings = {}, {}, {}
        for job in as_completed(points):
            n = points[job]
            channel = plan.channel(n)
            found[n] = job.result()
            band, gain, level = found[n]
            lags[n] = pool.submit(control_lag, base, channel, band, gain, level)
            rings[n] = pool.submit(jitter.ring_runs, base, channel, band, level)
        pump, lpf, overlaps = measured.result()
        locks = pool.submit(lock_figures, base, pump, lpf, table.result())
        lags = {n: job.result() for n, job in lags.items()}
        rings = {n: job.result() for n, job in rings.items()}

        note(f"filter at {base.corner}: R {lpf.r / 1e3:.3f} kOhm, C1 {lpf.c1 * 1e12:.1f} pF, "
             f"C2 {lpf.c2 * 1e12:.2f} pF; detector overlap {pump.overlap * 1e12:.1f} ps")
        estimates = {}
        for n in MODEL_N:
            channel = plan.channel(n)
            band, gain, level = found[n]
            lag = lags[n]
            up, down = pump.currents(level)
            bandwidth, margin = pll.loop_figures(n, up, down, gain, channel.f_out_hz,
                                                 lpf.r, lpf.c1, lpf.c2, lag,
                                                 polarity=pump.polarity)
            note(f"linear loop at N {n}: band {band}, vctrl {level:.3f} V, Kvco "
                 f"{gain / 1e6:.0f} MHz/V ({gain / channel.f_out_hz:.3f} /V), control lag "
                 f"{lag * 1e9:.1f} ns, pump code "
                 f"{pump.code} up {up * 1e6:.2f} uA dn {down * 1e6:.2f} uA")
            figure(f"bw_n{n}_mhz", bandwidth)
            figure(f"pm_n{n}_deg", margin)
            estimates[n] = jitter.estimate(base, channel, band, level, gain, lag, pump, lpf,
                                           runs=rings[n])
        jitter.report(estimates, base.folder, base.corner)
        locks.result()


# -----------------------------------------------------------------------------
# Model mode: lock times with the controller RTL around the loop model
# -----------------------------------------------------------------------------
def band_table(setup):
    """Ring frequency and stage swing of every band at both edges of W.

    Each edge of W is one ngspice call that runs from band 0 down, and every
    point takes its time step from the point before, which is faster, so
    that the step rule holds without knowing the ring.  A band may run no
    slower than the one before divided by TABLE_SPREAD, or its periods fall
    past the stop.  The two edges share nothing and run side by side.
    """
    with ThreadPoolExecutor(max_workers=len(WINDOW)) as pool:
        jobs = [pool.submit(band_edge, setup, level) for level in WINDOW]
        edges = [job.result() for job in jobs]
    table = {}
    for level, (rows, seconds) in zip(WINDOW, edges):
        for band, row in rows.items():
            table.setdefault(band, {})[level] = row
    note(f"band table ({len(WINDOW) * TABLE_BANDS} points, ring alone, in "
         f"{' and '.join(f'{seconds:.0f}' for _, seconds in edges)} s): " + ", ".join(
             f"{band} {table[band][WINDOW[0]][0] / 1e6:.0f} to "
             f"{table[band][WINDOW[1]][0] / 1e6:.0f}" for band in sorted(table)) + " MHz")
    return table


def band_edge(setup, level):
    """{band: (Hz, low, high)} of every band at one edge of W, and the run's seconds."""
    body = ring_alone(setup)
    for band in range(TABLE_BANDS):
        if band == 0:
            body += [f"let fprev = {benchlib.RING_TOP_HZ:.6e}",
                     f"let fslow = {TABLE_FLOOR:.6e}"]
        else:
            body += [f"let fslow = fprev / {TABLE_SPREAD}"]
        body += [
            f"let step = 1 / ({STEPS_PER_CYCLE} * fprev)",
            f"let stop = {TABLE_SKIP:.4e} + {TABLE_PERIODS + 1.5} / fslow",
            f"alterparam band_code={band}",
            f"alterparam vtune={level:.5f}",
            "reset",
            "tran 5p $&stop 0 $&step",
            *longer_read(band, TABLE_PERIODS, TABLE_SKIP, "$&step"),
            f"let first_{band} = 0",
            f"let last_{band} = 0",
            f"meas tran first_{band} when {STAGE} rise=1 td={TABLE_SKIP:.3e}",
            f"meas tran last_{band} when {STAGE} rise={TABLE_PERIODS + 1} "
            f"td={TABLE_SKIP:.3e}",
            f"meas tran high_{band} max v(xvco.s0p) from={TABLE_SKIP:.3e} to=$&stop",
            f"meas tran low_{band} min v(xvco.s0p) from={TABLE_SKIP:.3e} to=$&stop",
            f"echo band point {band} $&first_{band} $&last_{band} $&high_{band} "
            f"$&low_{band} $&fprev",
            f"let fprev = {TABLE_PERIODS} / (last_{band} - first_{band})",
            "destroy all",
        ]
    body += [".endc"]
    began = time.monotonic()
    name = "band_table_" + ("low" if level == WINDOW[0] else "high")
    text = run_deck(setup, name, "\n".join(body))
    seconds = time.monotonic() - began

    rows = {}
    for band in range(TABLE_BANDS):
        match = re.search(rf"(?m)^band point {band} (\S+) (\S+) (\S+) (\S+) (\S+)$", text)
        if not match:
            raise BenchError(f"band table point {band} at {level} V gave no period")
        first, last, high, low, ceiling = (float(value) for value in match.groups())
        # A crossing close after td can be interpolated a little before it.
        if not (last > first > TABLE_SKIP / 2):
            raise BenchError(f"band {band} at {level} V did not run {TABLE_PERIODS} periods")
        hz = TABLE_PERIODS / (last - first)
        if hz > ceiling * 1.0001:
            raise BenchError(f"band {band} at {level} V runs {hz / 1e6:.1f} MHz, faster "
                             f"than the {ceiling / 1e6:.1f} MHz that its step was set for")
        rows[band] = (hz, low, high)
    return rows, seconds


def write_band_table(table, path, corner):
    lines = [f"# Ring frequency per band at both edges of W, {corner}, schematic, ring alone.",
             "band,vctrl_low_v,mhz_low,vctrl_high_v,mhz_high"]
    low, high = WINDOW
    for band in sorted(table):
        lines.append(f"{band},{low},{table[band][low][0] / 1e6:.4f},{high},"
                     f"{table[band][high][0] / 1e6:.4f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def divider_latency(setup, channel, swing):
    """VCO cycles from div_start to the first merged edge, three-phase clock at the channel.

    The clocks run from the start of the deck so that the d2s are biased when
    the counters are released, as they are in the running macro.
    """
    period = 1 / channel.f_out_hz
    low, high = swing
    stop = LATENCY_START + (LATENCY_CYCLES + channel.n / 3 + 1.5) * period
    body = divider.supply_and_bias() + [
        f"vstart start_source 0 pulse(0 {{vdd}} {LATENCY_START:.4e} 80p 80p 1 2)",
        "rstart start_source start 500",
        benchlib.DIVIDER,
        "cin_fb fb 0 3f"]
    body += divider.clock_lines(period, low, high)
    body += benchlib.code_sources(channel, setup.vdd)
    body += [".options klu", ".control", "set num_threads=1",
             f"tran 2p {stop:.5e} 0 {max_step(channel.f_out_hz):.4e}",
             f"meas tran began when v(start)={{vdd/2}} rise=1",
             f"meas tran first when v(fb)={{vdd/2}} rise=1 td={LATENCY_START:.4e}",
             f"meas tran second when v(fb)={{vdd/2}} rise=2 td={LATENCY_START:.4e}",
             "echo latency edges $&began $&first $&second",
             ".endc"]
    began = time.monotonic()
    text = run_deck(setup, f"latency_n{channel.n}", "\n".join(body))
    seconds = time.monotonic() - began
    match = re.search(r"(?m)^latency edges (\S+) (\S+) (\S+)$", text)
    if not match:
        raise BenchError(f"the latency run at N {channel.n} gave no edges")
    start, first, second = (float(value) for value in match.groups())
    if not second > first > start > 0:
        raise BenchError(f"the latency run at N {channel.n} gave edges out of order")
    latency = (first - start) / period
    spacing = (second - first) / period
    if abs(spacing - channel.slot(1)) > 0.5:
        raise BenchError(f"merged edges {spacing:.2f} VCO cycles apart at N {channel.n}, "
                         f"not {channel.slot(1):.2f}")
    note(f"divider latency at N {channel.n}: first merged edge {latency:.3f} VCO cycles "
         f"after div_start, next {spacing:.3f} later, {seconds:.0f} s")
    return latency


def plant_latencies(setup, table):
    """Plant latency at every N: measured latency less one reference period."""
    runs = {}
    with ThreadPoolExecutor(max_workers=len(LATENCY_N)) as pool:
        for n in LATENCY_N:
            channel = plan.channel(n)
            nearest = min(((band, level) for band in table for level in WINDOW),
                          key=lambda key: abs(table[key[0]][key[1]][0] - channel.f_out_hz))
            _, low, high = table[nearest[0]][nearest[1]]
            runs[n] = pool.submit(divider_latency, setup, channel, (low, high))
        measured = {n: job.result() for n, job in runs.items()}
    result = {}
    for n in range(plan.N_MIN, plan.N_MAX + 1):
        cycles = float(np.interp(n, list(measured), [measured[m] - m for m in measured])) + n
        result[n] = cycles - n / pll.PHASES
        if not result[n] > 0:
            raise BenchError(f"divider latency at N {n} is under one reference period")
    return result


def run_lock_cases(folder, parameters, ring_sign):
    """Controller RTL around the plant in cocotb on Icarus; traces in folder/traces.

    The controller's range-end preset is built for the ring's direction.
    """
    sys.path.insert(0, str(ROOT / "tb"))
    import logic
    from cocotb_tools.runner import get_runner

    traces = folder / "traces"
    traces.mkdir(exist_ok=True)
    for old in traces.glob("*.json"):
        old.unlink()
    runner = get_runner("icarus")
    build = folder / "lock_build"
    runner.build(sources=logic.RTL, hdl_toplevel=logic.TOP, build_dir=build,
                 timescale=("1ns", "1ps"), build_args=["-g2012"], always=True,
                 parameters=logic.direction_parameters(ring_sign),
                 log_file=folder / "lock_build.log")
    environment = {"PYTHONPATH": os.pathsep.join(
        [str(ROOT / "tb"), str(ROOT), os.environ.get("PYTHONPATH", "")]),
        "JM_PLANT": str(parameters), "JM_TRACES": str(traces)}
    results = folder / "lock_results.xml"
    results.unlink(missing_ok=True)
    runner.test(test_module="lock_cases", hdl_toplevel=logic.TOP, build_dir=build,
                test_dir=folder, results_xml=str(results), extra_env=environment,
                seed=logic.SEED, log_file=folder / "lock_cases.log")
    try:
        failed = [name for name, passed in logic.case_results(results) if not passed]
    except logic.LogicError as error:
        raise BenchError(str(error)) from None
    if failed:
        raise BenchError("lock cases did not finish: " + ", ".join(failed))
    return traces


def lock_times(traces):
    """{case: (kind, microseconds, record)} from the traces; unsettled cases raise at the end."""
    sys.path.insert(0, str(ROOT / "tb"))
    import json
    import settling

    names = [f"cold_{n}" for n in range(plan.N_MIN, plan.N_MAX + 1)]
    names += [f"relock_{n}_{n + 1}" for n in range(plan.N_MIN, plan.N_MAX)]
    names += [f"relock_{n + 1}_{n}" for n in range(plan.N_MIN, plan.N_MAX)]
    results, unsettled = {}, []
    for name in names:
        path = traces / f"{name}.json"
        if not path.is_file():
            raise BenchError(f"the lock cases left no trace of {name}")
        try:
            record = json.loads(path.read_text())
            if record["misses"]:
                raise BenchError(f"{name}: the controller broke a rule: {record['misses'][0]}")
            errors = [np.nan if value is None else value for value in record["errors_s"]]
            seconds, final = settling.lock_time(record["times_s"], errors, record["written_s"])
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise BenchError(f"unreadable trace of {name}: {error}") from None
        except settling.SettlingError as error:
            note(f"{name}: N {record.get('n')}, band {record.get('band')}, no lock time: {error}")
            unsettled.append(name)
            continue
        note(f"{name}: N {record['n']}, band {record['band']}, vctrl {record['vctrl']:.3f} V, "
             f"settled in {seconds * 1e6:.2f} us to {final * 1e12:.1f} ps, lock flag after "
             f"{record['lock_cycles']} cycles")
        results[name] = seconds * 1e6
    if unsettled:
        raise BenchError("no lock time for " + ", ".join(unsettled))
    return results


def lock_figures(base, pump, lpf, table):
    """cold_lock_us and relock_us from jm_ctrl around the edge model of this corner."""
    sys.path.insert(0, str(ROOT / "tb"))
    import plant

    bands = write_band_table(table, base.folder / "bands.csv", base.corner)
    latency = plant_latencies(base, table)
    parameters = base.folder / "plant.json"
    plant.write_parameters(parameters, bands, pump, lpf, latency, base.vdd)
    try:
        ring_sign = plant.Plant.from_file(parameters).ring.direction
    except (plant.PlantError, ValueError) as error:
        raise BenchError(f"the plant refuses the measured parameters: {error}") from None

    began = time.monotonic()
    times = lock_times(run_lock_cases(base.folder, parameters, ring_sign))
    note(f"lock cases: {len(times)} runs of jm_ctrl around the edge model in "
         f"{time.monotonic() - began:.0f} s; lock time is from the write of N to the "
         "reference edge after which the mean phase error over three merged edges stays "
         "within 10 ps of its final value, with 3 us or more of the run after it")
    (worst_cold, cold), (worst_relock, relock) = worst_lock_times(times)
    note(f"worst cold lock {worst_cold}, worst relock {worst_relock}")
    figure("cold_lock_us", cold)
    figure("relock_us", relock)


def worst_lock_times(times):
    """(case, us) of the longest cold lock and of the longest relock."""
    worst = []
    for kind in ("cold_", "relock_"):
        cases = {name: value for name, value in times.items() if name.startswith(kind)}
        if not cases:
            raise BenchError(f"no {kind.rstrip('_')} case has a lock time")
        name = max(cases, key=cases.get)
        worst.append((name, cases[name]))
    return worst


def plot(setup, t, vctrl, ref_edges, errors, channel, form):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    canvas, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(ref_edges[:errors.size] * 1e6, errors * 1e12, ".", markersize=2)
    top.set_yscale("symlog", linthresh=10)
    top.set_ylabel("fb - ref (ps)")
    top.grid(True, alpha=0.3)
    bottom.plot(t * 1e6, vctrl, linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    canvas.suptitle(f"Settling from the VDD/2 preset, N = {channel.n}, {setup.corner}, "
                    f"schematic\n{form}", fontsize=9)
    canvas.tight_layout()
    canvas.savefig(setup.folder / "lock.png", dpi=90)
    plt.close(canvas)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="closed-loop runs of the macro")
    parser.add_argument("--stand-in", default="",
                        help="comma-separated blocks replaced by their model/behave stand-ins")
    parser.add_argument("--mode", choices=("model", "loop"), default="loop",
                        help="model: block figures and the linear loop; loop: transistor runs")
    parser.add_argument("--only", choices=("loop", "power"))
    parser.add_argument("--held", action="store_true",
                        help="hold the whole transistor macro in lock from the settling "
                             "run's error until its static error has settled")
    parser.add_argument("--held-cycles", type=int,
                        default=int(os.environ.get("LOOP_HELD_CYCLES", HELD_CYCLES)),
                        help="reference cycles of the held run (LOOP_HELD_CYCLES sets it too)")
    parser.add_argument("--whole", action="store_true",
                        default=os.environ.get("LOOP_WHOLE") == "1",
                        help="settle the whole transistor macro from the preset "
                             "(LOOP_WHOLE=1 sets it too), with no other run")
    args = parser.parse_args()
    failed = False
    try:
        base = Setup(benchlib.signoff_environment(), filter(None, args.stand_in.split(",")),
                     "macro")
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        failed = True

    if not failed:
        if args.mode == "model":
            runs = [model_figures]
        elif args.whole:
            runs = [lambda setup: closed_loop(setup, whole=True)]
        elif args.held:
            runs = [lambda setup: held_runs(setup, args.held_cycles)]
        elif args.only == "loop":
            runs = [closed_loop]
        elif args.only == "power":
            runs = [power]
        else:
            runs = [lambda setup: closed_loop(setup, beside=power)]
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            for job in [pool.submit(run, base) for run in runs]:
                try:
                    job.result()
                except (BenchError, ValueError) as error:
                    print(f"error: {error}", file=sys.stderr, flush=True)
                    failed = True
    benchlib.report_cpu()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
