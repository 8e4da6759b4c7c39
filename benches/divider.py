# =============================================================================
# divider.py -- counter and engen speed over the fastest ring
# =============================================================================

import time

import numpy as np

from benchlib import (WIRE_CAP, BenchError, bus_alters, bus_nets, bus_sources,
                      deck_text, diode_load, figure, main, note, read_vectors,
                      run_ngspice, spice_level)
from model import measure, plan

CHECKED_N  = [16, 24]
FASTEST    = {"band": 0, "vctrl": 1.2}
STEPS      = 3
TOP_RATIO  = 2.5
LOW_RATIO  = 0.4

T_RING     = 20e-9
T_START    = 4e-9
EDGE       = 80e-12
MAX_STEP   = 40e-12
KICK       = 0.4
SOURCE_RES = "1k"
USED_EDGES = 6
LATENCY    = 24
SLIP       = 0.25

DIVIDER = ("xdiv vdd 0 tap0 tap1 tap2 start "
           f"{bus_nets('n', 5)} {bus_nets('sel1', 2)} {bus_nets('sel2', 2)} "
           f"{bus_nets('k1', 5)} {bus_nets('k2', 5)} fb divider")


def codes(env, chan):
    lines = []
    for name in plan.WIDTHS:
        lines += bus_sources(name, chan.bits[name], env.vdd)
    return lines


def code_alters(env, chan):
    lines = []
    for name in plan.WIDTHS:
        lines += bus_alters(name, chan.bits[name], env.vdd)
    return lines


def supply_and_bias():
    return [
        "* supply, enable and bias",
        "vdd vdd 0 {vdd}",
        "ven en 0 dc {vdd}",
        "xbias vdd 0 en ib_cp ib_vco ib_d2s0 ib_d2s1 ib_d2s2 ib_d2s3 "
        "ib_d2s4 ib_d2s5 bias",
        diode_load("mcp", "ib_cp"),
    ]


# -----------------------------------------------------------------------------
# Fastest ring
# -----------------------------------------------------------------------------
def fastest_ring(env, levels):
    """Period of tap 0 and swing of stage 0 at band 0 and the top of W."""
    lines = supply_and_bias() + [
        "",
        "* ring at band 0 and the top of the control window",
        f"vvctrl vctrl_source 0 dc {FASTEST['vctrl']}",
        "rvctrl vctrl_source vctrl 1k",
        "xvco vdd 0 en vctrl band_3 band_2 band_1 band_0 ib_vco ib_d2s0 "
        "ib_d2s1 ib_d2s2 ib_d2s3 ib_d2s4 ib_d2s5 tap0 tap1 tap2 clk vco",
        "cin_clk clk 0 5f",
    ]
    for net in ["vctrl", "ib_cp", "ib_vco", "ib_d2s0", "ib_d2s1", "ib_d2s2",
                "ib_d2s3", "ib_d2s4", "ib_d2s5", "tap0", "tap1", "tap2",
                "clk"]:
        lines.append(f"cw_{net} {net} 0 {WIRE_CAP}")
    lines += bus_sources("band", plan.to_bits(FASTEST["band"], 4), env.vdd)
    lines += [
        "",
        "* The ring starts from this split of stage 0 rather than from noise.",
        f".ic v(xvco.s0p)={env.vdd} v(xvco.s0n)={env.vdd - KICK}",
        ".save v(tap0) v(xvco.s0p) v(xvco.s0n)"]

    control = [f"tran 10p {T_RING + 10e-9} 0 10p",
               "wrdata ring.txt v(tap0) v(xvco.s0p) v(xvco.s0n)"]
    text = deck_text("divider bench of jujumerge, fastest ring", env,
                     levels[:1], lines, control)
    _, seconds = run_ngspice(env.folder / "divider_ring.sp", text)

    t, vectors = read_vectors(env.folder / "ring.txt", ["tap0", "s0p", "s0n"])
    keep = t >= T_RING
    vco_period = measure.period(t[keep], vectors["tap0"][keep], env.vdd / 2,
                                skip=1)
    stage = np.concatenate([vectors["s0p"][keep], vectors["s0n"][keep]])
    low, high = np.percentile(stage, [2, 98])
    if high - low < 0.05:
        raise BenchError(f"ring stage 0 swings only {high - low:.3f} V")
    return vco_period, float(low), float(high), seconds


# -----------------------------------------------------------------------------
# Divider from three-phase sources
# -----------------------------------------------------------------------------
def clock_lines(clock_period, low, high):
    """Three differential sources 120 degrees apart, each into a d2s."""
    edge = min(EDGE, clock_period / 5)
    width = clock_period / 2 - edge
    lines = ["", "* three-phase clock through a source impedance into d2s"]
    for tap in range(3):
        delay = T_START / 2 + tap * clock_period / 3
        for side, (first, second) in (("p", (low, high)), ("n", (high, low))):
            lines += [f"vclk{tap}{side} clk{tap}{side}_source 0 pulse({first} "
                      f"{second} {delay:.6g} {edge:.6g} {edge:.6g} "
                      f"{width:.6g} {clock_period:.6g})",
                      f"rclk{tap}{side} clk{tap}{side}_source clk{tap}{side} "
                      f"{SOURCE_RES}",
                      f"cw_clk{tap}{side} clk{tap}{side} 0 {WIRE_CAP}"]
        lines += [f"xd2s{tap} vdd 0 clk{tap}p clk{tap}n ib_d2s{tap} tap{tap} "
                  "d2s"]
    for spare in range(3, 6):
        lines.append(diode_load(f"md2s{spare}", f"ib_d2s{spare}"))
    lines.append(diode_load("mvco", "ib_vco"))
    for net in ["ib_cp", "ib_vco", "ib_d2s0", "ib_d2s1", "ib_d2s2", "ib_d2s3",
                "ib_d2s4", "ib_d2s5", "tap0", "tap1", "tap2", "start", "fb"]:
        lines.append(f"cw_{net} {net} 0 {WIRE_CAP}")
    return lines


def stop_time(chan, clock_period):
    """Start, latency to the first merged edge, then the edges checked.

    Six edges hold a second pulse of every counter, enough to see a count
    off by one, and the clocks are ideal, so no edge is skipped.
    """
    cycles = LATENCY + (USED_EDGES - 1) * chan.n / 3 + 1
    return T_START + 1.05 * cycles * clock_period


def divides(env, levels, clock_period, low, high, index):
    """True when every checked N gives merged edges at the right spacing."""
    chans = [plan.channel(n) for n in CHECKED_N]
    lines = supply_and_bias() + [
        "",
        "* divider, started by a controller edge",
        f"vstart start_source 0 pulse(0 {{vdd}} {T_START} {EDGE} {EDGE} 1 2)",
        "rstart start_source start 500",
        DIVIDER,
        "cin_fb fb 0 3f"]
    lines += clock_lines(clock_period, low, high)
    lines += codes(env, chans[0])
    lines += [".save v(tap0) v(tap1) v(tap2) v(fb)"]
    control = []
    for chan in chans:
        control += code_alters(env, chan)
        step = min(MAX_STEP, clock_period / 20)
        control += [f"tran {step:.4g} {stop_time(chan, clock_period):.6g} 0 "
                    f"{step:.4g}",
                    f"wrdata clock{index}_n{chan.n}.txt v(tap0) v(tap1) "
                    "v(tap2) v(fb)",
                    "destroy all"]
    text = deck_text("divider bench of jujumerge, clock step", env, levels,
                     lines, control)
    _, seconds = run_ngspice(env.folder / f"divider_clock{index}.sp", text)

    verdicts = []
    for chan in chans:
        verdicts.append(check_channel(env, chan, clock_period, index))
    return all(ok for ok, _ in verdicts), [why for _, why in verdicts], seconds


def check_channel(env, chan, clock_period, index):
    t, vectors = read_vectors(env.folder / f"clock{index}_n{chan.n}.txt",
                              ["tap0", "tap1", "tap2", "fb"])
    level = env.vdd / 2
    after = t > T_START

    # A d2s that stops toggling is told apart from a counter that miscounts.
    for tap in ("tap0", "tap1", "tap2"):
        try:
            found = measure.period(t[after], vectors[tap][after], level)
        except ValueError:
            return False, f"N {chan.n} {tap} does not toggle"
        if abs(found / clock_period - 1) > 0.02:
            return False, f"N {chan.n} {tap} runs at the wrong rate"

    try:
        edges = measure.crossings(t[after], vectors["fb"][after], level,
                                  "rise")
    except ValueError:
        return False, f"N {chan.n} no fb edge"
    if edges.size >= 4:
        error, _ = measure.spacing_error(edges, clock_period, chan.n)
        if error > SLIP * clock_period:
            return False, (f"N {chan.n} spacing off by "
                           f"{error / clock_period:.2f} clock cycles")
    if edges.size < USED_EDGES:
        return False, f"N {chan.n} {edges.size} fb edges"
    return True, f"N {chan.n} spacing error {error * 1e12:.1f} ps"


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def bench(env):
    started = time.monotonic()
    levels = [spice_level("vco.spice"), spice_level("divider.spice")]

    ring_period, low, high, ring_seconds = fastest_ring(env, levels)
    ring_hz = 1 / ring_period
    note(f"fastest ring {ring_hz / 1e6:.1f} MHz, stage swing {low:.3f} to "
         f"{high:.3f} V, {ring_seconds:.0f} s")

    # The ring's own clock must pass, or the search drops below it.
    ok, why, seconds = divides(env, levels, ring_period, low, high, 0)
    note(f"clock {ring_hz / 1e6:.1f} MHz {'passes' if ok else 'fails'}: "
         + ", ".join(why) + f", {seconds:.0f} s")
    passing, failing = (1.0, TOP_RATIO) if ok else (LOW_RATIO, 1.0)

    for step in range(1, STEPS + 1):
        ratio = (passing + failing) / 2
        ok, why, seconds = divides(env, levels, ring_period / ratio, low, high,
                                   step)
        note(f"clock {ratio * ring_hz / 1e6:.1f} MHz "
             f"{'passes' if ok else 'fails'}: " + ", ".join(why)
             + f", {seconds:.0f} s")
        if ok:
            passing = ratio
        else:
            failing = ratio

    if passing == LOW_RATIO:
        raise BenchError(f"the divider fails down to {LOW_RATIO} of the ring")
    note(f"highest clock {passing * ring_hz / 1e6:.1f} MHz, fastest ring "
         f"{ring_hz / 1e6:.1f} MHz, wall {time.monotonic() - started:.0f} s")
    figure("margin_pct", (passing - 1) * 100)


if __name__ == "__main__":
    main(bench)
