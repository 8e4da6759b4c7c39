# =============================================================================
# vco.py -- tuning range of the ring over all bands
# =============================================================================

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import jitter
from benchlib import (RING_TOP_HZ, BenchError, deck_text, figure, main, max_step,
                      note, read_vectors, run_ngspice)
from model import measure, plan

WINDOW   = (0.6, 1.2)
RUN      = 48e-9
SKIP     = 30e-9
PERIODS  = 3

# Second read of a ring too slow for RUN, sized from its first crossings
SLOWEST_HZ  = 150e6
LONG_MARGIN = 1.2

# Power-up run: band 0 at the top of W from the ramp, every plate on vss at
# PLATES_DOWN, band 0 at the bottom of W again at PLATES_UP. The first
# reading comes 0.5 us after the ramp, the start-up time of the cold lock,
# the second 160 ns after the band steps, the controller's wait before a
# count. Each reading must end before the next step: six periods of band 0
# at 1.2 V take 26.7 ns at ss (224.5 MHz), so PLATES_DOWN leaves 60 ns, which
# holds six periods down to 100 MHz.
RAMP        = 20e-9
PLATES_DOWN = 580e-9
PLATES_UP   = 620e-9
UP_STOP     = 800e-9
UP_READS    = ((RAMP + 500e-9, PLATES_DOWN, WINDOW[1]),
               (PLATES_UP + 160e-9, UP_STOP, WINDOW[0]))
UP_PERIODS  = 6
SWITCH      = 0.1e-9

# Bias sensitivities at the end channels, central differences
END_CHANNELS = (16, 24)
NUDGE        = 5e-3
FINE_PERIODS = 8
NUDGED       = (("vctrl", "vctl"), ("vbn", "vsn"), ("vbp", "vsp"))

# Every frequency is read on the crossings of stage 0's two sides, never
# through a converter, whose self-bias may still be moving.
STAGE = "v(xdut.s0p) v(xdut.s0n)"


# -----------------------------------------------------------------------------
# Circuit
# -----------------------------------------------------------------------------
def band_levels(band, vdd):
    """Levels of band[3] to band[0]."""
    return [vdd * bit for bit in plan.to_bits(band, 4)]


def circuit(env, powerup=False):
    """Bias, ring with its converters and a kit inverter on each output.

    The ring's vbn and vbp come from vcobias through series sources, zero
    unless a sensitivity run steps them. In the power-up run the supply
    rises from 0 V with band 0 and vctrl at the top of W, and the kick is
    spent while the supply is still at 0 V.
    """
    vdd = env.vdd
    low, high = WINDOW
    if powerup:
        plates = (f"pwl(0 0 {PLATES_DOWN:.4e} 0 {PLATES_DOWN + SWITCH:.4e} {vdd} "
                  f"{PLATES_UP:.4e} {vdd} {PLATES_UP + SWITCH:.4e} 0)")
        lines = [
            "vsup supply 0 {vdd}",
            f"vrise vdd supply pwl(0 {-vdd} {RAMP:.4e} 0)",
            f"vctl vcs 0 pwl(0 0 {RAMP:.4e} {high} {PLATES_DOWN:.4e} {high} "
            f"{PLATES_DOWN + SWITCH:.4e} {low})"]
        lines += [f"vb{bit} b{bit} 0 {plates}" for bit in (3, 2, 1, 0)]
    else:
        lines = ["vdd vdd 0 {vdd}", f"vctl vcs 0 dc {vdd / 2}"]
        lines += [f"vb{bit} b{bit} 0 dc 0" for bit in (3, 2, 1, 0)]
    lines += [
        "ven en vdd 0",
        "rctl vcs vctrl 1k",
        "xbias vdd 0 en ib_cp ib_vco ib0 ib1 ib2 ib3 ib4 ib5 bias",
        "xcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1",
        "xdut vdd 0 en vctrl b3 b2 b1 b0 ib_vco ib0 ib1 ib2 ib3 ib4 ib5 tap0 tap1 tap2 clk "
        "vbn_bias vbp_bias vbn vbp vco_jitter",
        "vsn vbn vbn_bias dc 0",
        "vsp vbp vbp_bias dc 0",
        ".subckt nextstage vdd in",
        "xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1",
        "xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1",
        "cw in 0 10f",
        ".ends nextstage",
    ]
    lines += [f"xload_{net} vdd {net} nextstage" for net in ("tap0", "tap1", "tap2", "clk")]
    # The kick starts the ring in the same mode in every run from the
    # operating point.
    lines += [".ic v(xdut.s0p)={vdd} v(xdut.s0n)={vdd-0.6}"]
    return lines


def run_points(env, name, points, stop, powerup=False):
    """One deck, a transient for each (tag, alters) point, stage 0 written per tag."""
    ring = env.folder / "vco_probed.spice"
    step = max_step(RING_TOP_HZ)
    control = []
    for tag, alters in points:
        control += [f"alter {source} dc = {value:.6f}" for source, value in alters]
        control += [f"save {STAGE}", f"tran {step:.4g} {stop:.5e} 0 {step:.4g}",
                    f"wrdata {tag}.txt {STAGE}", "destroy all"]
    text = deck_text(f"vco bench of jujumerge, {name}", env, [ring],
                     circuit(env, powerup), control)
    run_ngspice(env.folder / f"{name}.sp", text)


def stage_hz(env, tag, after, cycles, before=math.inf):
    """Stage 0's frequency over cycles periods from after, all of them before the given time."""
    t, vectors = read_vectors(env.folder / f"{tag}.txt", ["s0p", "s0n"])
    try:
        return window_hz(t, vectors["s0p"], vectors["s0n"], after, before, cycles)
    except ValueError as error:
        raise BenchError(f"{tag}: {error}") from None


def window_hz(t, plus, minus, after, before, cycles):
    """Frequency over cycles periods that start after one time and end before another."""
    t = np.asarray(t, dtype=float)
    keep = t < before
    if not np.any(keep):
        raise ValueError(f"no samples before {before:.4g} s")
    return measure.stage_frequency(t[keep], np.asarray(plus)[keep], np.asarray(minus)[keep],
                                   after, cycles)


def band_alters(band, vdd):
    return [(f"vb{bit}", level) for bit, level in zip((3, 2, 1, 0), band_levels(band, vdd))]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def powerup_run(env):
    """Band 0 read after the ramp at the top of W, and after band steps at the bottom."""
    run_points(env, "vco_powerup", [("powerup", [])], UP_STOP, powerup=True)
    return [stage_hz(env, "powerup", at, UP_PERIODS, before) for at, before, _ in UP_READS]


def table_run(env):
    """Every band at both edges of W from the operating point, one deck an edge."""
    with ThreadPoolExecutor(max_workers=len(WINDOW)) as pool:
        edges = [job.result() for job in
                 [pool.submit(table_edge, env, level) for level in WINDOW]]
    return list(zip(*edges))


def table_edge(env, level):
    """Every band at one edge of W, band 0 first."""
    edge = "low" if level == WINDOW[0] else "high"
    points = [(f"band{band}_{level}", band_alters(band, env.vdd) + [("vctl", level)])
              for band in range(plan.BANDS)]
    run_points(env, f"vco_table_{edge}", points, RUN)
    read_slow_again(env, f"vco_table_{edge}_long", points)
    return [stage_hz(env, f"band{band}_{level}", SKIP, PERIODS) for band in range(plan.BANDS)]


def middle_hz(env, band):
    """Band at the preset level VDD/2, as the controller's search counts it."""
    tag = f"middle{band}"
    points = [(tag, band_alters(band, env.vdd))]
    run_points(env, f"vco_{tag}", points, RUN)
    read_slow_again(env, f"vco_{tag}_long", points)
    return stage_hz(env, tag, SKIP, PERIODS)


def stage_rises(env, tag, after):
    t, vectors = read_vectors(env.folder / f"{tag}.txt", ["s0p", "s0n"])
    try:
        rises = measure.crossings(t, vectors["s0p"] - vectors["s0n"], 0.0, "rise")
    except ValueError:
        return np.array([])
    return rises[rises > after]


def long_stop(rises):
    """Stop of a second read from the crossings of the first, or from SLOWEST_HZ."""
    period = (rises[-1] - rises[0]) / (rises.size - 1) if rises.size >= 2 else 1 / SLOWEST_HZ
    return SKIP + (PERIODS + 1.5) * LONG_MARGIN * period


def read_slow_again(env, name, points):
    """Points whose window held too few stage crossings, run again for longer.

    A ring at the slow edge of W in the slow bands can run near 200 MHz, under
    the reach of RUN; the faster points keep their first read.
    """
    slow = []
    for tag, alters in points:
        rises = stage_rises(env, tag, SKIP)
        if rises.size < PERIODS + 1:
            slow.append((tag, alters, long_stop(rises)))
    if slow:
        run_points(env, name, [(tag, alters) for tag, alters, _ in slow],
                   max(stop for _, _, stop in slow))
        note(f"{name}: {len(slow)} points read again for {max(s for *_, s in slow) * 1e9:.0f} ns")


def sensitivity_run(env, n, band, level):
    """df/dvctrl, df/dvbn and df/dvbp of the band at level (Hz/V)."""
    target = plan.channel(n).f_out_hz
    stop = SKIP + (FINE_PERIODS + 1.5) / (0.9 * target)
    base = band_alters(band, env.vdd) + [("vctl", level), ("vsn", 0.0), ("vsp", 0.0)]
    points = []
    for name, source in NUDGED:
        for sign in (1, -1):
            centre = level if source == "vctl" else 0.0
            points.append((f"n{n}_{name}_{'up' if sign > 0 else 'down'}",
                           base + [(source, centre + sign * NUDGE)]))
    run_points(env, f"vco_n{n}_sensitivity", points, stop)
    found = {tag: stage_hz(env, tag, SKIP, FINE_PERIODS) for tag, _ in points}
    return {name: central_difference(found[f"n{n}_{name}_up"], found[f"n{n}_{name}_down"],
                                     NUDGE)
            for name, _ in NUDGED}


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def band_range(ends):
    """Least and greatest frequency of a band over W, whatever the sign of its gain."""
    values = [float(value) for value in ends]
    if len(values) != 2 or not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"a band needs two positive frequencies, not {ends!r}")
    return min(values), max(values)


def overlap_pct(table):
    """Least overlap of adjacent bands, as a share of the narrower band's span."""
    ranges = [band_range(ends) for ends in table]
    if len(ranges) < 2:
        raise ValueError(f"{len(ranges)} bands, two or more needed")
    worst = math.inf
    for (low_a, high_a), (low_b, high_b) in zip(ranges, ranges[1:]):
        narrow = min(high_a - low_a, high_b - low_b)
        shared = min(high_a, high_b) - max(low_a, low_b)
        worst = min(worst, 100 * shared / narrow if narrow > 0 else -100.0)
    return worst


def powerup_diff_pct(readings, table):
    """Largest change of a power-up reading against band 0 at the same vctrl."""
    if len(readings) != len(UP_READS):
        raise ValueError(f"{len(readings)} power-up readings, {len(UP_READS)} needed")
    rows = []
    for value, (_, _, level) in zip(readings, UP_READS):
        settled = dict(zip(WINDOW, table[0]))[level]
        if not (math.isfinite(value) and value > 0 and settled > 0):
            raise ValueError(f"no power-up reading at {level} V")
        rows.append((level, value, settled, 100 * abs(value - settled) / settled))
    return rows


def central_difference(up, down, half):
    if not (math.isfinite(up) and math.isfinite(down) and half > 0):
        raise ValueError("a central difference needs two finite frequencies")
    return (up - down) / (2 * half)


def lock_level(points, target_hz):
    """vctrl at which a band runs target_hz, through its (vctrl, Hz) points.

    The frequency must move one way across the points, up or down; a target
    outside their range gives None.
    """
    levels, frequencies = zip(*sorted(points))
    steps = np.diff(frequencies)
    if len(points) < 2 or not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("the band's frequency does not move one way with vctrl")
    if not min(frequencies) <= target_hz <= max(frequencies):
        return None
    order = np.argsort(frequencies)
    return float(np.interp(target_hz, np.asarray(frequencies)[order],
                           np.asarray(levels)[order]))


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def searched_band(n, middle):
    return plan.search_band(middle, plan.channel(n).f_out_hz)


def end_channel(env, n, band, table, middle):
    """Sensitivities of the band that channel n locks in, at its lock point."""
    target = plan.channel(n).f_out_hz
    points = list(zip(WINDOW, table[band])) + [(env.vdd / 2, middle(band))]
    level = lock_level(points, target)
    where = "lock point"
    if level is None:
        level = min(WINDOW, key=lambda edge: abs(dict(points)[edge] - target))
        where = "edge of W nearest the target, which the band misses"
    found = sensitivity_run(env, n, band, level)
    return (f"sensitivity at N {n}: band {band} at {level:.4f} V ({where}), df/dvctrl "
            f"{found['vctrl'] / 1e6:+.0f} MHz/V, df/dvbn {found['vbn'] / 1e6:+.0f} MHz/V, "
            f"df/dvbp {found['vbp'] / 1e6:+.0f} MHz/V")


def bench(env):
    (env.folder / "vco_probed.spice").write_text(jitter.probed_ring(env.netlist))
    middles = {}

    def middle(band):
        if band not in middles:
            middles[band] = middle_hz(env, band)
        return middles[band]

    def search():
        return {n: searched_band(n, middle) for n in END_CHANNELS}

    # The power-up run and the search beside the table's two decks, as the
    # machine's deck slots allow
    with ThreadPoolExecutor(max_workers=2) as pool:
        powerup = pool.submit(powerup_run, env)
        searched = pool.submit(search)
        table = table_run(env)
        readings, bands = powerup.result(), searched.result()

    print("band f(0.6 V) MHz f(1.2 V) MHz", flush=True)
    for band, (low, high) in enumerate(table):
        print(f"{band} {low / 1e6:.6g} {high / 1e6:.6g}", flush=True)
    try:
        rows = powerup_diff_pct(readings, table)
        overlap = overlap_pct(table)
    except ValueError as error:
        raise BenchError(str(error)) from None
    print("powerup band vctrl V f MHz f op MHz diff %", flush=True)
    for level, value, settled, diff in rows:
        print(f"powerup 0 {level} {value / 1e6:.6g} {settled / 1e6:.6g} {diff:.4g}", flush=True)

    with ThreadPoolExecutor(max_workers=len(END_CHANNELS)) as pool:
        jobs = [pool.submit(end_channel, env, n, bands[n], table, middle) for n in END_CHANNELS]
        for job in jobs:
            note(job.result())

    every = [value for ends in table for value in ends]
    figure("fmin_mhz", min(every) / 1e6)
    figure("fmax_mhz", max(every) / 1e6)
    figure("overlap_pct", overlap)
    figure("powerup_diff_pct", max(row[3] for row in rows))
    note("powerup_diff_pct is the largest change of a tuning point read after power-up and "
         "band steps against the same point from the operating point")


if __name__ == "__main__":
    main(bench)
