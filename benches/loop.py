#!/usr/bin/env python3
# =============================================================================
# loop.py -- closed-loop settling and power of the macro
# =============================================================================

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import benchlib
from benchlib import ROOT, BenchError, figure, note
from model import loopfilter, measure, plan

# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------
SETTLE_N        = 23
POWER_N         = 24
WINDOW          = (0.6, 1.2)
REF_PERIOD      = 10e-9
REF_EDGE        = 100e-12
START_AT        = 40e-9
PRE_RUN         = 80e-9
PHASE_STEP      = 1.1e-9
SETTLE_CYCLES   = 120
LOCK_CYCLES     = 30
POWER_CYCLES    = 10
MAX_STEP        = 40e-12
RING_RUN        = 80e-9
RING_SKIP       = 40e-9
ICP_CODE        = 14
OPTIONS         = ".option method=trap"
POWER_LAG       = 150e-12
FULL_CORNERS    = ("tt",)

STAND_INS = ("bias", "pfd", "cpump", "lpf", "vco", "divider", "clkbuf")
LEVELS    = {"vco": "spice/vco.spice", "divider": "spice/divider.spice"}
VERILOG   = {"divider": ("divider.v", "divider_model")}


# -----------------------------------------------------------------------------
# Environment and netlists
# -----------------------------------------------------------------------------
class Setup:
    def __init__(self, stand_ins, name="loop", vco_fit=None, latency=None):
        env = benchlib.signoff_environment()
        self.header = env.header
        self.netlist = env.netlist
        self.folder = env.folder
        self.vdd = env.vdd
        self.corner = env.corner
        self.stand_ins = set(stand_ins)
        unknown = self.stand_ins - set(STAND_INS)
        if unknown:
            raise BenchError(f"no stand-in for {sorted(unknown)}")
        self.vco_fit = vco_fit
        self.cells = self.folder / f"{name}_cells.spice"
        self.cells.write_text(self._cells())
        self._compile(latency)

    def _behaviour(self, name):
        path = ROOT / "model/behave" / f"{name}.spice"
        if name != "vco" or self.vco_fit is None:
            return path
        text = path.read_text()
        for parameter, value in self.vco_fit.items():
            text, count = re.subn(rf"(?m)^\.param {parameter}\s*=.*$",
                                  f".param {parameter} = {value:.6g}", text)
            if count != 1:
                raise BenchError(f"the ring stand-in has no parameter {parameter}")
        fitted = self.folder / "vco_fitted.spice"
        fitted.write_text(text)
        return fitted

    def _cells(self):
        text = self.netlist.read_text()
        for name in self.stand_ins - set(LEVELS):
            text = re.sub(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", "", text)
        lines = [text]
        for name in sorted(self.stand_ins - set(LEVELS)):
            lines.append(f".include {self._behaviour(name)}")
        for name, level in LEVELS.items():
            source = self._behaviour(name) if name in self.stand_ins else ROOT / level
            lines.append(f".include {source}")
        lines.append(f".include {ROOT / 'spice/jujumerge.spice'}")
        return "\n".join(lines) + "\n"

    def _compile(self, latency):
        for name in self.stand_ins & set(VERILOG):
            source, target = VERILOG[name]
            command = ["iverilog", "-g2012", "-o", str(self.folder / target)]
            if latency is not None:
                command.append(f"-P{target}.LATENCY={latency}")
            command.append(str(ROOT / "model/behave" / source))
            result = subprocess.run(command, capture_output=True, text=True)
            if result.returncode:
                raise BenchError(f"iverilog failed on {source}: {result.stderr}")


def run_deck(setup, name, body):
    """Write a deck, run ngspice in the run folder and return its log."""
    text = (f"* {name}\n.include {setup.header}\n.include {setup.cells}\n"
            f".param vdd={setup.vdd}\n{body}\n.end\n")
    output, _ = benchlib.run_ngspice(setup.folder / f"{name}.cir", text)
    return output


def bus(name, value, width):
    bits = plan.to_bits(value, width)
    return [(f"{name}[{width - 1 - i}]", bit) for i, bit in enumerate(bits)]


def controls(channel, band, icp):
    """Static control inputs of the macro as (net, level) pairs."""
    pairs = [("en", 1)]
    pairs += bus("n", channel.n, 5) + bus("sel1", channel.sel1, 2) + bus("sel2", channel.sel2, 2)
    pairs += bus("k1", channel.k1, 5) + bus("k2", channel.k2, 5)
    pairs += bus("band", band, 4) + bus("icp", icp, 5)
    return pairs


def drivers(pairs):
    lines = []
    for net, level in pairs:
        label = re.sub(r"\W", "_", net)
        lines.append(f"v_{label} d_{label} 0 {{{level}*vdd}}")
        lines.append(f"r_{label} d_{label} {net} 1k")
    return lines


def step(name, net, at):
    label = re.sub(r"\W", "_", net)
    return [f"v_{label} d_{label} 0 pwl(0 0 {at:.4e} 0 {at + REF_EDGE:.4e} {{vdd}})",
            f"r_{label} d_{label} {net} 1k"]


def fall(name, net, at):
    label = re.sub(r"\W", "_", net)
    return [f"v_{label} d_{label} 0 pwl(0 {{vdd}} {at:.4e} {{vdd}} {at + REF_EDGE:.4e} 0)",
            f"r_{label} d_{label} {net} 1k"]


MACRO_PORTS = ("vdd 0 ref clk_out fb en preset pump_en pfd_rst div_start "
               "n[4] n[3] n[2] n[1] n[0] sel1[1] sel1[0] sel2[1] sel2[0] "
               "k1[4] k1[3] k1[2] k1[1] k1[0] k2[4] k2[3] k2[2] k2[1] k2[0] "
               "band[3] band[2] band[1] band[0] icp[4] icp[3] icp[2] icp[1] icp[0]")


# -----------------------------------------------------------------------------
# Ring calibration: band and vctrl for a target
# -----------------------------------------------------------------------------
def kick(setup, instance):
    """Initial condition that starts the transistor ring in one mode."""
    if "vco" in setup.stand_ins:
        return ""
    return f".ic v({instance}.s0p)={setup.vdd:.3f} v({instance}.s0n)={setup.vdd - 0.6:.3f}"


def ring_frequencies(setup, points, tag):
    """Ring frequency for each (band, vctrl) point, one ngspice call."""
    params = [".param band_code=0", ".param vtune=0.9"]
    body = params + [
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
    body += [
        "xbias vdd 0 en ib_cp ib_vco ib0 ib1 ib2 ib3 ib4 ib5 bias",
        "rcp ib_cp 0 20k",
        "xvco vdd 0 en vctrl band[3] band[2] band[1] band[0] ib_vco ib0 ib1 ib2 ib3 ib4 ib5"
        " tap0 tap1 tap2 clk vco",
        "ct0 tap0 0 20f", "ct1 tap1 0 20f", "ct2 tap2 0 20f", "ck clk 0 20f",
        kick(setup, "xvco"),
        ".control",
        "set num_threads=1",
    ]
    for number, (band, vtune) in enumerate(points):
        body += [
            f"alterparam band_code={band}",
            f"alterparam vtune={vtune:.5f}",
            "reset",
            f"tran 5p {RING_RUN:.3e} 0 {MAX_STEP:.3e}",
            f"meas tran first_{number} when v(tap0)={{vdd/2}} rise=1 td={RING_SKIP:.3e}",
            f"meas tran tenth_{number} when v(tap0)={{vdd/2}} rise=11 td={RING_SKIP:.3e}",
            f"echo ring point {number} period $&tenth_{number} $&first_{number}",
            "destroy all",
        ]
    body += [".endc"]
    text = run_deck(setup, f"ring_{tag}", "\n".join(body))

    result = []
    for number, (band, vtune) in enumerate(points):
        match = re.search(rf"(?m)^ring point {number} period (\S+) (\S+)$", text)
        if not match:
            raise BenchError(f"ring point {number} gave no period")
        tenth, first = (float(value) for value in match.groups())
        if not (tenth > first > 0):
            raise BenchError(f"ring point {number} did not oscillate")
        result.append(10.0 / (tenth - first))
    return result


def calibrate(setup, target_hz, tag):
    """Band that a binary search picks at vdd/2, and the vctrl that hits the target."""
    middle = setup.vdd / 2
    centre = {}

    def measured(band):
        if band not in centre:
            centre[band] = ring_frequencies(setup, [(band, middle)], f"{tag}_band{band}")[0]
        return centre[band]

    fast, slow = 0, 15
    while slow - fast > 1:
        band = (fast + slow) // 2
        if measured(band) > target_hz:
            fast = band
        else:
            slow = band
    band = min((fast, slow), key=lambda b: abs(np.log(measured(b) / target_hz)))

    low, high = WINDOW
    ends = ring_frequencies(setup, [(band, low), (band, high)], f"{tag}_ends")
    if not ends[0] <= target_hz <= ends[1]:
        raise BenchError(f"band {band} spans {ends[0] / 1e6:.1f} to {ends[1] / 1e6:.1f} MHz "
                              f"and misses {target_hz / 1e6:.1f} MHz")

    points = [(low, ends[0]), (middle, centre[band]), (high, ends[1])]
    points.sort(key=lambda point: point[1])
    vtune = float(np.interp(target_hz, [p[1] for p in points], [p[0] for p in points]))
    for attempt in range(3):
        f = ring_frequencies(setup, [(band, vtune)], f"{tag}_fit{attempt}")[0]
        points.append((vtune, f))
        points.sort(key=lambda point: point[1])
        if abs(f / target_hz - 1) < 2e-4:
            break
        vtune = float(np.interp(target_hz, [p[1] for p in points], [p[0] for p in points]))
    below = [p for p in points if p[0] < vtune - 0.02]
    above = [p for p in points if p[0] > vtune + 0.02]
    if not below or not above:
        raise BenchError(f"vctrl {vtune:.3f} V lies at the edge of W")
    near = (max(below), min(above))
    gain = (near[1][1] - near[0][1]) / (near[1][0] - near[0][0])
    note(f"calibration {tag}: band {band}, vctrl {vtune:.4f} V, ring {f / 1e6:.2f} MHz, "
         f"gain {gain / 1e6:.0f} MHz/V near vctrl, {(ends[1] - ends[0]) / (high - low) / 1e6:.0f} MHz/V over W")
    return band, vtune, gain


# -----------------------------------------------------------------------------
# Macro runs
# -----------------------------------------------------------------------------
def macro_deck(setup, channel, band, vfilter, ref_first, release, stop, saves):
    body = [
        "vdd vdd 0 {vdd}",
        f"v_ref d_ref 0 pulse(0 {{vdd}} {ref_first - REF_EDGE / 2:.5e} {REF_EDGE:.3e} "
        f"{REF_EDGE:.3e} {REF_PERIOD / 2 - REF_EDGE:.4e} {REF_PERIOD:.4e})",
        "r_ref d_ref ref 100",
    ]
    body += drivers(controls(channel, band, ICP_CODE) + [("preset", 0)])
    # The pump is enabled with the dividers, so its own start-up is over by
    # the time the detector is released.
    body += step("div_start", "div_start", START_AT)
    body += step("pump_en", "pump_en", START_AT)
    body += fall("pfd_rst", "pfd_rst", release)
    body += [
        f"xjm {MACRO_PORTS} jujumerge",
        "cload clk_out 0 100f",
        f".ic v(xjm.vctrl)={vfilter:.5f} v(xjm.vc1)={vfilter:.5f}",
        kick(setup, "xjm.xvco"),
        OPTIONS,
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "save " + " ".join(saves),
        f"tran 2p {stop:.5e} 0 {MAX_STEP:.3e}",
    ]
    return body


def first_fb_edges(setup, channel, band, vtune, tag):
    """Feedback edges of the divider with the pump off, and the run's wall time."""
    body = macro_deck(setup, channel, band, vtune, ref_first=PRE_RUN * 2, release=PRE_RUN * 2,
                      stop=PRE_RUN, saves=["v(fb)", "v(ref)"])
    body += [f"wrdata {tag}_pre.txt v(fb)", ".endc"]
    began = time.monotonic()
    run_deck(setup, f"{tag}_pre", "\n".join(body))
    seconds = time.monotonic() - began
    t, vectors = measure.read_wrdata(setup.folder / f"{tag}_pre.txt", ["fb"])
    edges = measure.crossings(t, vectors["fb"], setup.vdd / 2, "rise")
    if edges.size < 2:
        raise BenchError(f"{tag}: the divider gave {edges.size} edges in {PRE_RUN * 1e9:.0f} ns")
    note(f"window {tag}: {PRE_RUN * 1e9:.0f} ns of the macro in {seconds:.1f} s, "
         f"first feedback edges at {', '.join(f'{e * 1e9:.3f}' for e in edges[:3])} ns")
    return edges, seconds


def two_run_setup(setup, channel, band, vtune, gain):
    """Ring and dividers behavioural, fitted to this corner's transistors."""
    edges, _ = first_fb_edges(setup, channel, band, vtune, "fit")
    period = 1 / channel.f_out_hz
    latency = int(np.floor((edges[0] - START_AT) / period)) - 1
    fit = {"bhv_fbase": channel.f_out_hz, "bhv_fstep": 0.0, "bhv_krel": gain / channel.f_out_hz,
           "bhv_vmid": vtune}
    note(f"two-run form at {setup.corner}: ring stand-in {channel.f_out_hz / 1e6:.2f} MHz at "
         f"{vtune:.4f} V with {gain / 1e6:.0f} MHz/V, divider stand-in latency {latency} cycles")
    return Setup(setup.stand_ins | {"vco", "divider"}, name="fitted", vco_fit=fit, latency=latency)


def settle(setup):
    channel = plan.channel(SETTLE_N)
    band, vtune, gain = calibrate(setup, channel.f_out_hz, "settle")
    run = setup if setup.corner in FULL_CORNERS else two_run_setup(setup, channel, band, vtune, gain)
    if run is not setup:
        form = "two-run form, ring and dividers fitted"
    elif setup.stand_ins:
        form = "stand-ins " + ", ".join(sorted(setup.stand_ins))
    else:
        form = "whole transistor macro"

    # Both filter nodes start off the lock point by the amount that leaves the
    # filter's slow mode out of the phase step, so the run settles in 1.2 us.
    offset = loopfilter.slow_mode_preset(ICP_CODE * loopfilter.ICP_STEP, gain, SETTLE_N,
                                         loopfilter.LPF_R, loopfilter.LPF_C1, loopfilter.LPF_C2,
                                         PHASE_STEP)
    edges, _ = first_fb_edges(run, channel, band, vtune + offset, "settle")

    ref_first = edges[1] - PHASE_STEP
    release = ref_first - 3e-9
    stop = ref_first + SETTLE_CYCLES * REF_PERIOD + REF_PERIOD / 2
    body = macro_deck(run, channel, band, vtune + offset, ref_first, release, stop,
                      saves=["v(fb)", "v(ref)", "v(xjm.vctrl)"])
    body += ["wrdata settle.txt v(ref) v(fb) v(xjm.vctrl)", ".endc"]
    began = time.monotonic()
    run_deck(run, "settle", "\n".join(body))
    seconds = time.monotonic() - began

    t, vectors = measure.read_wrdata(setup.folder / "settle.txt", ["ref", "fb", "vctrl"])
    level = setup.vdd / 2
    ref_edges = measure.crossings(t, vectors["ref"], level, "rise")
    fb_edges = measure.crossings(t, vectors["fb"], level, "rise")
    ref_edges = ref_edges[ref_edges > release]
    errors = measure.phase_errors(ref_edges, fb_edges)
    if errors.size < SETTLE_CYCLES - 2:
        raise BenchError(f"settling run gave {errors.size} phase errors")
    if abs(errors[0]) < 1e-9:
        raise BenchError(f"initial phase error {errors[0] * 1e12:.0f} ps is under 1 ns")

    spread = measure.lock_spread(errors, LOCK_CYCLES)
    mean = measure.static_error(errors, LOCK_CYCLES)
    note(f"settling run ({form}): N {SETTLE_N}, band {band}, vctrl {vtune:.4f} V, filter "
         f"preset {offset * 1e3:+.1f} mV off it, initial error {errors[0] * 1e12:.0f} ps, "
         f"{errors.size} cycles in {seconds:.0f} s")
    figure("lock_ps", spread * 1e12)
    figure("phase_error_ps", mean * 1e12)
    plot(setup, t, vectors["vctrl"], ref_edges, errors, form)


def power(setup):
    """Ten cycles on transistors started in lock: supply power, count and sign."""
    channel = plan.channel(POWER_N)
    band, vtune, gain = calibrate(setup, channel.f_out_hz, "power")
    edges, _ = first_fb_edges(setup, channel, band, vtune, "power")

    # Started with fb a little late, so the pump has a correction to show
    ref_first = edges[1] - POWER_LAG
    release = ref_first - 3e-9
    stop = ref_first + POWER_CYCLES * REF_PERIOD
    body = macro_deck(setup, channel, band, vtune, ref_first, release, stop,
                      saves=["v(fb)", "v(ref)", "v(xjm.vctrl)", "i(vdd)"])
    body += [f"meas tran supply avg i(vdd) from={ref_first:.5e} to={stop:.5e}",
             "echo supply current $&supply",
             "wrdata power.txt v(ref) v(fb) v(xjm.vctrl)", ".endc"]
    text = run_deck(setup, "power", "\n".join(body))
    match = re.search(r"(?m)^supply current (\S+)$", text)
    if not match:
        raise BenchError("the power run gave no supply current")
    milliwatts = -float(match.group(1)) * setup.vdd * 1e3
    if not milliwatts > 0:
        raise BenchError(f"supply power {milliwatts} mW is not positive")

    t, vectors = measure.read_wrdata(setup.folder / "power.txt", ["ref", "fb", "vctrl"])
    level = setup.vdd / 2
    ref_edges = measure.crossings(t, vectors["ref"], level, "rise")
    fb_edges = measure.crossings(t, vectors["fb"], level, "rise")
    window = (fb_edges > ref_first - REF_PERIOD / 2) & (fb_edges < stop - REF_PERIOD / 2)
    count = int(np.count_nonzero(window))
    errors = measure.phase_errors(ref_edges[ref_edges > release], fb_edges)
    moved = float(np.interp(stop, t, vectors["vctrl"]) - np.interp(ref_first, t, vectors["vctrl"]))
    lag = float(np.mean(errors))
    source = "stand-ins " + ", ".join(sorted(setup.stand_ins)) if setup.stand_ins else "transistors"
    note(f"ten-cycle run on {source}: N {POWER_N}, band {band}, vctrl {vtune:.4f} V, "
         f"{count} feedback edges in {POWER_CYCLES} reference cycles, phase error from "
         f"{errors[0] * 1e12:.0f} to {errors[-1] * 1e12:.0f} ps with mean {lag * 1e12:.0f} ps, "
         f"vctrl moved {moved * 1e3:+.2f} mV")
    if count != POWER_CYCLES:
        raise BenchError(f"{count} feedback edges in {POWER_CYCLES} reference cycles")
    if abs(lag) < 20e-12:
        raise BenchError(f"mean phase error {lag * 1e12:.1f} ps is too small to show the sign")
    if not moved * lag > 0:
        raise BenchError(f"vctrl moved {moved * 1e3:+.2f} mV against a mean lag of "
                         f"{lag * 1e12:.0f} ps")
    figure("power_mw", milliwatts)


def plot(setup, t, vctrl, ref_edges, errors, form):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    canvas, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(ref_edges[:errors.size] * 1e6, errors * 1e12, ".", markersize=2)
    top.set_ylabel("phase error (ps)")
    top.grid(True, alpha=0.3)
    bottom.plot(t[::20] * 1e6, vctrl[::20], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    canvas.suptitle(f"Settling at N = {SETTLE_N}, corner {setup.corner}, schematic ({form})",
                    fontsize=9)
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
    parser.add_argument("--only", choices=("settle", "power"))
    args = parser.parse_args()
    try:
        setup = Setup(filter(None, args.stand_in.split(",")))
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1

    # The power run is short and independent, so it goes beside the settling run.
    runs = [run for name, run in (("settle", settle), ("power", power)) if args.only in (None, name)]
    failed = False
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        for job in [pool.submit(run, setup) for run in runs]:
            try:
                job.result()
            except (BenchError, ValueError) as error:
                print(f"error: {error}", file=sys.stderr, flush=True)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
