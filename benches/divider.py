# =============================================================================
# divider.py -- counter and engen speed over the fastest ring
# =============================================================================

import time

import numpy as np

from benchlib import (DIVIDER, RING_TOP_HZ, WIRE_CAP, BenchError,
                      bus_sources, check_start_cycles, code_sources,
                      deck_text, diode_load, figure,
                      main, max_step, note, read_vectors, ring_kick,
                      run_ngspice, spice_level)
from model import direction, measure, plan

# Every select pattern, (0, 1, 2), (0, 2, 1) and (0, 0, 0), and both parities
# of k2 (10, 11 and 16)
CHECKED_N  = [16, 17, 24]
FASTEST    = {"band": 0, "edges": (1.2, 0.6)}

# Clock over the fastest ring. After the ring's own clock the search tries
# the row's ratio and halves toward TOP_RATIO or the ring, or below a ring
# that fails toward LOW_RATIO.
ROW_RATIO  = 1.2
TOP_RATIO  = 2.0
LOW_RATIO  = 0.4
RUNS       = 4

# engen needs start low for at least three tap-0 cycles of running clocks
# (jujumerge design notes, section 4.4), as the controller gives it. The
# clock sources begin at T_CLOCK, the d2s toggle a few nanoseconds later,
# and start rises at T_START; a run whose tap 0 made fewer than START_CYCLES
# full cycles before start fails (design notes, section 12.15).
T_RING       = 20e-9
T_CLOCK      = 1e-9
T_START      = 16e-9
START_CYCLES = 3
EDGE         = 80e-12
SOURCE_RES = "1k"
USED_EDGES = 6
SLIP       = 0.25

# Counter 0's first edge comes about SETTLE plus LATENCY clock cycles after
# start, because the d2s take some nanoseconds to bias up from the first
# clock edge. A run that ends while edges are still due is run again with
# LATENCY more cycles, so that a late start never reads as a miscount.
SETTLE     = 4e-9
LATENCY    = 15
MARGIN     = 3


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
    """Period and swing of stage 0 at band 0 and the edge of W where it runs fastest.

    Both edges are run, the top first, and the ring's direction from the two
    picks the faster.
    """
    lines = supply_and_bias() + [
        "",
        "* ring at band 0 and an edge of the control window",
        f"vvctrl vctrl_source 0 dc {FASTEST['edges'][0]}",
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
        *ring_kick(env.vdd),
        ".save v(xvco.s0p) v(xvco.s0n)"]

    step = max_step(RING_TOP_HZ)
    control = []
    for number, level in enumerate(FASTEST["edges"]):
        if number:
            control += [f"alter vvctrl dc = {level}"]
        control += [f"tran {step:.4g} {T_RING + 10e-9} 0 {step:.4g}",
                    f"wrdata {ring_file(level)} v(xvco.s0p) v(xvco.s0n)", "destroy all"]
    text = deck_text("divider bench of jujumerge, fastest ring", env,
                     levels[:1], lines, control)
    _, seconds = run_ngspice(env.folder / "divider_ring.sp", text)

    runs = {level: ring_run(env.folder / ring_file(level)) for level in FASTEST["edges"]}
    edge = fast_edge(runs)
    vco_period, t, vectors, keep = runs[edge]
    note("band 0 runs " + " and ".join(
        f"{1e-6 / runs[level][0]:.1f} MHz at {level} V" if runs[level][0] else
        f"too slow to read at {level} V" for level in FASTEST["edges"])
        + f"; the fastest ring is at {edge} V")
    if 1 / vco_period > RING_TOP_HZ:
        raise BenchError(f"the ring runs at {1e-6 / vco_period:.0f} MHz, "
                         f"above the {RING_TOP_HZ / 1e6:.0f} MHz that its "
                         "time step was set for")
    stage = np.concatenate([vectors["s0p"][keep], vectors["s0n"][keep]])
    low, high = np.percentile(stage, [2, 98])
    if high - low < 0.05:
        raise BenchError(f"ring stage 0 swings only {high - low:.3f} V")
    return vco_period, float(low), float(high), seconds


def ring_file(level):
    return f"ring_{level:.1f}.txt"


def ring_run(path):
    """(period, t, vectors, kept samples) of stage 0 in one edge's run; the period
    is None where the window holds too few crossings."""
    t, vectors = read_vectors(path, ["s0p", "s0n"])
    keep = t >= T_RING
    try:
        period = measure.period(t[keep], vectors["s0p"][keep] - vectors["s0n"][keep],
                                0.0, skip=1)
    except ValueError:
        period = None
    return period, t, vectors, keep


def fast_edge(runs):
    """Edge of W where band 0 runs fastest, from {vctrl: (period, ...)} of both edges.

    A ring too slow to read in the window is the slower edge; both too slow fail.
    """
    read = {level: run[0] for level, run in runs.items() if run[0] is not None}
    if not read:
        raise BenchError("band 0 gave no period at either edge of W")
    if len(read) < len(runs):
        return next(iter(read))
    try:
        sign = direction.ring_direction([(level, 1 / period) for level, period in read.items()])
    except ValueError as error:
        raise BenchError(f"band 0 over W: {error}") from None
    return direction.fast_edge(sign, sorted(read))


# -----------------------------------------------------------------------------
# Divider from three-phase sources
# -----------------------------------------------------------------------------
def clock_lines(clock_period, low, high):
    """Three differential sources 120 degrees apart, each into a d2s.

    The sources are sines of the ring stage's swing. A pulse source would
    set four breakpoints a cycle on each of six sources, which costs more
    time points than the step rule itself.
    """
    middle, amplitude = (low + high) / 2, (high - low) / 2
    lines = ["", "* three-phase clock through a source impedance into d2s"]
    for tap in range(3):
        delay = T_CLOCK + tap * clock_period / 3
        for side, phase in (("p", 0), ("n", 180)):
            lines += [f"vclk{tap}{side} clk{tap}{side}_source 0 sin({middle:.6g} "
                      f"{amplitude:.6g} {1 / clock_period:.6g} {delay:.6g} 0 "
                      f"{phase})",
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


def stop_time(chan, clock_period, longer=False):
    """Start, then the edges checked with a margin.

    Six edges hold a second pulse of every counter, enough to see a count
    off by one, and the clocks are ideal, so no edge is skipped.
    """
    cycles = (2 if longer else 1) * LATENCY
    cycles += (USED_EDGES - 1) * chan.n / 3 + MARGIN
    return T_START + SETTLE + cycles * clock_period


def divides(env, levels, clock_period, low, high, index, order):
    """True when every checked N gives merged edges at the right spacing.

    Each N is its own ngspice run, and the search stops at the first N that
    fails, which then leads the order of the next clock.
    """
    lines = supply_and_bias() + [
        "",
        "* divider, started by a controller edge",
        f"vstart start_source 0 pulse(0 {{vdd}} {T_START} {EDGE} {EDGE} 1 2)",
        "rstart start_source start 500",
        DIVIDER,
        "cin_fb fb 0 3f"]
    lines += clock_lines(clock_period, low, high)
    lines += [".save v(tap0) v(tap1) v(tap2) v(fb)"]
    step = max_step(1 / clock_period)

    verdicts, seconds = [], 0.0
    for n in list(order):
        chan = plan.channel(n)
        for longer in (False, True):
            name = f"clock{index}_n{n}" + ("_longer" if longer else "")
            stop = stop_time(chan, clock_period, longer)
            control = [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                       f"wrdata {name}.txt v(tap0) v(tap1) v(tap2) v(fb)"]
            text = deck_text(f"divider bench of jujumerge, clock step, N {n}",
                             env, levels, lines + code_sources(chan, env.vdd),
                             control)
            _, run_seconds = run_ngspice(env.folder / f"divider_{name}.sp",
                                         text)
            seconds += run_seconds
            ok, why, due = check_channel(env, chan, clock_period, name, stop)
            if not due:
                break
        if due:
            why += " with edges still due in the longer run"
        verdicts.append(why)
        if not ok:
            order.remove(n)
            order.insert(0, n)
            return False, verdicts, seconds
    return True, verdicts, seconds


def check_channel(env, chan, clock_period, name, stop):
    """Verdict, its reason, and whether edges were still due at the stop."""
    t, vectors = read_vectors(env.folder / f"{name}.txt",
                              ["tap0", "tap1", "tap2", "fb"])
    level = env.vdd / 2
    after = t > T_START

    check_start_cycles(t, vectors["tap0"], level, T_START, START_CYCLES,
                       f"N {chan.n}")

    # A d2s that stops toggling is told apart from a counter that miscounts.
    for tap in ("tap0", "tap1", "tap2"):
        try:
            found = measure.period(t[after], vectors[tap][after], level)
        except ValueError:
            return False, f"N {chan.n} {tap} does not toggle", False
        if abs(found / clock_period - 1) > 0.02:
            return False, f"N {chan.n} {tap} runs at the wrong rate", False

    try:
        edges = measure.crossings(t[after], vectors["fb"][after], level,
                                  "rise")
    except ValueError:
        edges = np.array([])
    if edges.size >= 4:
        error, _ = measure.spacing_error(edges, clock_period, chan.n)
        if error > SLIP * clock_period:
            return False, (f"N {chan.n} spacing off by "
                           f"{error / clock_period:.2f} clock cycles"), False
    if edges.size < USED_EDGES:
        last = edges[-1] if edges.size else T_START
        due = stop - last < (chan.n / 3 + MARGIN) * clock_period
        return False, f"N {chan.n} {edges.size} fb edges", due
    return True, f"N {chan.n} spacing error {error * 1e12:.1f} ps", False


# -----------------------------------------------------------------------------
# Clock search
# -----------------------------------------------------------------------------
def search(passes):
    """Highest passing ratio of clock to ring and the (ratio, verdict) of each run.

    passes(ratio) runs the divider at ratio times the ring. The ratio is a
    lower bound: the divider may pass up to the next ratio that failed.
    """
    tried = []

    def run(ratio):
        ok = passes(ratio)
        tried.append((ratio, ok))
        return ok

    if not run(1.0):
        passing, failing = LOW_RATIO, 1.0
    elif run(ROW_RATIO):
        passing, failing = ROW_RATIO, TOP_RATIO
    else:
        passing, failing = 1.0, ROW_RATIO

    while len(tried) < RUNS:
        ratio = (passing + failing) / 2
        if run(ratio):
            passing = ratio
        else:
            failing = ratio

    if not any(ok for _, ok in tried):
        raise BenchError(f"the divider fails down to {ratio:.3f} of the ring")
    return passing, tried


def margin_pct(passing):
    """Margin over the ring of the highest passing ratio, rounded off float noise."""
    return round((passing - 1) * 100, 6)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def bench(env):
    started = time.monotonic()
    levels = [spice_level("vco.spice"), spice_level("divider.spice")]

    order = list(CHECKED_N)
    ring_period, low, high, ring_seconds = fastest_ring(env, levels)
    ring_hz = 1 / ring_period
    note(f"fastest ring {ring_hz / 1e6:.1f} MHz, stage swing {low:.3f} to "
         f"{high:.3f} V, {ring_seconds:.0f} s")

    def passes(ratio):
        index = len(runs)
        runs.append(ratio)
        ok, why, seconds = divides(env, levels, ring_period / ratio, low, high,
                                   index, order)
        note(f"clock {ratio * ring_hz / 1e6:.1f} MHz ({ratio:.3f} of the ring) "
             f"{'passes' if ok else 'fails'}: " + ", ".join(why)
             + f", {seconds:.0f} s")
        return ok

    runs = []
    passing, tried = search(passes)
    failed = [ratio for ratio, ok in tried if not ok and ratio > passing]
    above = (f", lowest failing clock {min(failed) * ring_hz / 1e6:.1f} MHz"
             if failed else ", no clock failed")
    note(f"highest passing clock {passing * ring_hz / 1e6:.1f} MHz{above}, "
         f"fastest ring {ring_hz / 1e6:.1f} MHz, wall "
         f"{time.monotonic() - started:.0f} s")
    note("margin_pct is a lower bound, from the highest clock that passed; "
         "the divider may pass up to the lowest clock that failed")
    figure("margin_pct", margin_pct(passing))

if __name__ == "__main__":
    main(bench)
