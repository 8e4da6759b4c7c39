# =============================================================================
# merge.py -- merged-edge spacing of ring and divider
# =============================================================================

import time

import numpy as np

import blocks
from benchlib import (DIVIDER, RING_SETTLE, RING_TOP_HZ, WIRE_CAP, BenchError, bus_alters,
                      bus_sources, check_start_cycles, circuit_text,
                      code_sources, control_text, cpu_seconds, deck_text,
                      diode_load, figure, initial_conditions, kick_nodes,
                      main, max_step, note,
                      pump_codes, read_operating_point, read_vectors,
                      ring_kick, run_ngspice, spice_level, sweep_periods)
from model import direction, measure, plan, pll, sideband, spur

# A mismatch sample runs at ss, where every one of its channels lies in
# bands 0 to 10, and the interpolation over those bands is the same with or
# without the sweep point beyond, so a sample sweeps three of the four.
NOMINAL_N      = list(range(plan.N_MIN, plan.N_MAX + 1))
MISMATCH_N     = [16, 17, 22, 23, 24]
SWEEP_BANDS    = [0, 5, 10, 15]
MISMATCH_BANDS = [0, 5, 10]
SIDEBAND_N     = [22, 23, 24]
BAND_LAST      = 15

# The controller raises div_start 48 reference cycles after the ring is
# enabled, and engen needs start low for at least three tap-0 cycles of a
# running ring (jujumerge design notes, section 4.4). A mismatch sample at ss
# whose operating point comes from the transient op can take 8 ns to reach
# full swing from the kick, so start rises at 16 ns, and a channel whose ring
# made fewer than START_CYCLES full tap-0 cycles before start fails.
T_SWEEP      = 30e-9
T_START      = 16e-9
EDGE         = 80e-12
START_CYCLES = 3

# Counter 0's first edge came 16.1 to 17.4 ring cycles after start at every
# N of tt, ss and ff and of 34 mismatch samples at ss, and counter j's k_j
# and a third of a cycle per tap later. The run stops
# MARGIN cycles after counter 2's planned edge behind the latest of them.
LATENCY_LEAST = 16
LATENCY_MOST  = 17.5
MARGIN        = 0.5

# A channel runs coarsely through the ring's start-up and the counters'
# latency, where no figure is read, saves its node voltages LEAD cycles
# before the earliest counter 0 edge and goes on from them at its own step.
# The coarse run's ring is about 0.7 % slow at 20 steps a cycle, and 3 % at
# 10, which would push counter 2's edge past the stop time. Counter 0's
# first edge must come at least GUARD cycles into the fine part.
COARSE_STEPS = 20
COARSE_TRTOL = 25
LEAD         = 3
GUARD        = 1

# Below 0 C the coarse part costs more than it saves: at ff and -40 C, N = 18
# took 80 s of analysis to 36 ns against 41 s at the bench's step, and 13 s at
# 27 C. Channels of a cold corner run in one part.
COARSE_COLDEST = 0.0

# Ring gain from two points either side of the vctrl at which the band would
# run the channel, placed by a first guess of the relative gain. The ring's
# period still rings by about 1 % over its first 10 ns while the bias
# settles, so only the later half of each run is used.
GAIN_SPAN     = 0.06
RELATIVE_GAIN = 0.6
T_GAIN        = 20e-9
GAIN_SETTLE   = 10e-9


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def circuit(env, band, chan, divider=True, resumed=False):
    """Bias, ring and divider, with the ring free-running at VDD/2.

    A resumed circuit starts from a saved state, so start is held high and
    the ring gets no kick.
    """
    vdd = env.vdd
    lines = [
        "* supply, enable and control voltage",
        "vdd vdd 0 {vdd}",
        "ven en 0 dc {vdd}",
        f"vvctrl vctrl_source 0 dc {vdd / 2}",
        "rvctrl vctrl_source vctrl 1k",
        "",
        "* bias and its consumers outside this bench",
        "xbias vdd 0 en ib_cp ib_vco ib_d2s0 ib_d2s1 ib_d2s2 ib_d2s3 "
        "ib_d2s4 ib_d2s5 bias",
        diode_load("mcp", "ib_cp"),
        "",
        "* ring with its six d2s",
        "xvco vdd 0 en vctrl band_3 band_2 band_1 band_0 ib_vco ib_d2s0 "
        "ib_d2s1 ib_d2s2 ib_d2s3 ib_d2s4 ib_d2s5 tap0 tap1 tap2 clk vco",
    ]
    nets = ["vctrl", "ib_cp", "ib_vco", "ib_d2s0", "ib_d2s1", "ib_d2s2",
            "ib_d2s3", "ib_d2s4", "ib_d2s5", "tap0", "tap1", "tap2", "clk"]
    if divider:
        lines += [
            "",
            "* divider, started by a controller edge",
            "vstart start_source 0 dc {vdd}" if resumed else
            f"vstart start_source 0 pulse(0 {{vdd}} {T_START} {EDGE} {EDGE} "
            "1 2)",
            "rstart start_source start 500",
            DIVIDER,
            "cin_fb fb 0 3f"]
        nets += ["start", "fb"]
    lines += ["", "* wires and the clkbuf input on clk"]
    lines += [f"cw_{net} {net} 0 {WIRE_CAP}" for net in nets]
    lines += ["cin_clk clk 0 5f", "", "* codes"]
    lines += bus_sources("band", plan.to_bits(band, 4), vdd)
    if divider:
        lines += code_sources(chan, vdd)
    lines += [""]
    if not resumed:
        lines += ring_kick(vdd)
    lines += [".save v(tap0) v(fb)" if divider else ".save v(xvco.s0p) v(xvco.s0n)"]
    return lines


# -----------------------------------------------------------------------------
# Band sweep
# -----------------------------------------------------------------------------
def sweep_bands(env, levels, bands):
    """Ring period of each of bands at VDD/2.

    The ring runs alone here. Its stages see only the d2s inputs, so the
    divider's load on the taps does not move its period.
    """
    step = max_step(RING_TOP_HZ)
    control = []
    for band in bands:
        control += bus_alters("band", plan.to_bits(band, 4), env.vdd)
        control += [f"tran {step:.4g} {T_SWEEP} 0 {step:.4g}",
                    f"wrdata sweep_band{band}.txt v(xvco.s0p) v(xvco.s0n)",
                    "destroy all"]
    text = deck_text("merge bench of jujumerge, band sweep", env, levels[:1],
                     circuit(env, bands[0], None, divider=False),
                     control)
    _, seconds = run_ngspice(env.folder / "merge_sweep.sp", text)
    periods = sweep_periods(env.folder, "sweep_band", bands, RING_SETTLE)
    return periods, seconds


def pick_band(periods, target):
    """Band whose period, interpolated over the sweep, is nearest target.

    The band bank is binary-weighted capacitance, so the period is close to
    linear in the band code and the interpolation holds between sweep points.
    A target slower than the slowest swept band, where that is not the last
    band of the bank, lies outside the sweep and fails.
    """
    bands = sorted(periods)
    if bands[-1] < BAND_LAST and target > periods[bands[-1]]:
        raise BenchError(f"a {1e-6 / target:.1f} MHz ring is slower than band "
                         f"{bands[-1]}, the slowest swept")
    every = np.arange(bands[0], bands[-1] + 1)
    estimate = np.interp(every, bands, [periods[band] for band in bands])
    index = int(np.argmin(np.abs(estimate - target)))
    return int(every[index]), float(estimate[index])


# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------
def stop_time(chan, vco_period):
    """Start, then counter 2's first edge with a margin."""
    cycles = LATENCY_MOST + chan.slot(2) + MARGIN
    return T_START + 1.02 * cycles * vco_period


def handover_time(vco_period):
    """End of the coarse run, LEAD cycles before the earliest counter 0 edge.

    The latency is counted at the estimated period without the 2 % of the
    stop time, so a ring slower than the estimate hands over earlier still.
    """
    return T_START + (LATENCY_LEAST - LEAD) * vco_period


def two_parts(env):
    """Whether the corner's channels run a coarse part first."""
    return env.temp >= COARSE_COLDEST


def channel_points(env, levels, choices):
    """DC state of bias and ring alone in each channel's band.

    The operating point of a whole channel deck can fail every stepping at
    a mismatch sample, with the ring balanced at VDD/2 and every TSPC node of
    the divider half on, and ngspice's transient op then runs until the time
    limit (jujumerge design notes, section 12.14). The ring alone always
    converges. The divider loads the taps with gates only, so this is also
    the DC state of the ring and bias in the channel deck.
    """
    # Channels that share a band share its operating point.
    bands = sorted({band for band, _ in choices.values()})
    control = []
    for band in bands:
        control += bus_alters("band", plan.to_bits(band, 4), env.vdd)
        control += ["op", f"print all > point_band{band}.txt", "destroy all"]
    # Every node is saved, or 'print all' lists the saved vector alone.
    lines = [line for line in circuit(env, bands[0], None, divider=False)
             if not line.startswith(".save")]
    text = deck_text("merge bench of jujumerge, operating points", env,
                     levels[:1], lines, control)
    _, seconds = run_ngspice(env.folder / "merge_points.sp", text)
    points = {band: read_operating_point(env.folder / f"point_band{band}.txt",
                                         required=kick_nodes() + ["tap0", "vctrl"])
              for band in bands}
    return {n: points[band] for n, (band, _) in choices.items()}, seconds


def run_channels(env, levels, periods, channel_list):
    """Every channel in one ngspice call, each from its own ring start.

    Each channel is a circuit of its own that the call sources in turn, so
    that each starts (uic) from the DC state of its band; the divider's
    nodes start at 0 V and settle long before start rises. The coarse run
    of a channel hands its state to the same circuit with start held high,
    which places the first edges at the channel's step.
    """
    choices = {}
    for chan in channel_list:
        choices[chan.n] = pick_band(periods, 3.0 / (plan.F_REF_HZ * chan.n))
    points, point_seconds = channel_points(env, levels, choices)

    control = []
    for chan in channel_list:
        band, estimate = choices[chan.n]
        name = f"channel_n{chan.n}"
        title = f"merge bench of jujumerge, channel N = {chan.n}"
        step = max_step(1.0 / estimate)
        lines = circuit(env, band, chan)
        lines += initial_conditions(points[chan.n], keep_out=kick_nodes())
        if not two_parts(env):
            (env.folder / f"{name}.cir").write_text(circuit_text(title, env, levels, lines))
            control += [f"source {name}.cir",
                        f"tran {step:.4g} {stop_time(chan, estimate):.6g} 0 {step:.4g} uic",
                        f"wrdata {name}.txt v(tap0) v(fb)",
                        "destroy all", "remcirc"]
            continue
        lines += [f".options trtol={COARSE_TRTOL}"]
        (env.folder / f"{name}.cir").write_text(circuit_text(title, env, levels, lines))

        # The saved state lacks the device-internal nodes, the body nodes
        # among them, which uic would start at 0 V and which then pulled the
        # ring 0.05 % fast. An operating point with every other node held
        # gives them their values.
        lines = circuit(env, band, chan, resumed=True)
        lines += [f'.include "{name}_state.ic"']
        (env.folder / f"{name}_resumed.cir").write_text(
            circuit_text(title + ", resumed", env, levels, lines))

        coarse = estimate / COARSE_STEPS
        handover = handover_time(estimate)
        rest = stop_time(chan, estimate) - handover
        control += [f"source {name}.cir",
                    f"tran {coarse:.4g} {handover:.6g} 0 {coarse:.4g} uic",
                    f"wrdata {name}_early.txt v(tap0) v(fb)",
                    f"wrnodev {name}_state.ic",
                    "destroy all", "remcirc",
                    f"source {name}_resumed.cir",
                    f"tran {step:.4g} {rest:.6g} 0 {step:.4g}",
                    f"wrdata {name}_late.txt v(tap0) v(fb)",
                    "destroy all", "remcirc"]
    text = control_text("merge bench of jujumerge, channels", control)
    _, seconds = run_ngspice(env.folder / "merge_channels.sp", text)
    return choices, point_seconds + seconds


def joined_run(early, late):
    """One waveform of a coarse run and the run resumed from its end.

    Each is a time array and its vectors. The resumed run's first point is
    the state the coarse run ended in, so it is dropped. Returns the time,
    the vectors and the time of the hand-over.
    """
    (t_early, early_vectors), (t_late, late_vectors) = early, late
    if set(early_vectors) != set(late_vectors):
        raise BenchError("the coarse and the resumed run hold different vectors")
    if t_early.size < 2 or t_late.size < 2:
        raise BenchError("a channel run holds fewer than two points")
    if t_late[0] != 0:
        raise BenchError(f"the resumed run starts at {t_late[0]:.4g} s, not at 0")
    t = np.concatenate([t_early, t_early[-1] + t_late[1:]])
    vectors = {name: np.concatenate([early_vectors[name], late_vectors[name][1:]])
               for name in early_vectors}
    return t, vectors, t_early[-1]


def channel_run(env, chan):
    """Time, vectors and hand-over of one channel's run.

    A run in one part hands over at start, before which no edge is read.
    """
    name = f"channel_n{chan.n}"
    if not two_parts(env):
        return (*read_vectors(env.folder / f"{name}.txt", ["tap0", "fb"]), T_START)
    return joined_run(*[read_vectors(env.folder / f"{name}_{part}.txt", ["tap0", "fb"])
                        for part in ("early", "late")])


def check_handover(first, handover, vco_period, label):
    """Fails a run whose counter 0 edge is not GUARD cycles into its fine part.

    Edges in or near the coarse part are placed at its step, so such a run
    must not give a figure.
    """
    into = (first - handover) / vco_period
    if into < GUARD:
        raise BenchError(f"{label}: counter 0's first edge at {first * 1e9:.2f} ns came "
                         f"{into:+.2f} cycles after the fine part began at "
                         f"{handover * 1e9:.2f} ns, {GUARD} needed")
    return into


def measure_channel(env, chan):
    """Spacing error, counter slots, ring drift and counter 0's latency in
    cycles after start of one channel's run."""
    t, vectors, handover = channel_run(env, chan)
    level = env.vdd / 2
    try:
        fb_edges = measure.crossings(t, vectors["fb"], level, "rise")
    except ValueError:
        raise BenchError(f"N = {chan.n}: fb never rises") from None

    check_start_cycles(t, vectors["tap0"], level, T_START, START_CYCLES,
                       f"N = {chan.n}")

    # The first three after start are counters 0, 1 and 2 in turn.
    first = fb_edges[fb_edges > T_START][:3]
    if first.size < 3:
        raise BenchError(f"N = {chan.n}: {first.size} fb edges between start and the "
                         f"run's end at {t[-1] * 1e9:.2f} ns, 3 needed")

    window = (t >= first[0]) & (t <= first[-1])
    try:
        vco_period = measure.period(t[window], vectors["tap0"][window], level)
        check_handover(first[0], handover, vco_period, f"N = {chan.n}")
        error, _, slots = measure.first_edge_spacing(first, vco_period,
                                                     chan.n)
    except ValueError as error:
        raise BenchError(f"N = {chan.n}: {error}") from None

    # A ring still settling makes the intervals unequal by itself.
    middle = (first[0] + first[-1]) / 2
    halves = [(t >= first[0]) & (t <= middle), (t >= middle) & (t <= first[-1])]
    drift = np.subtract(*[measure.period(t[half], vectors["tap0"][half], level)
                          for half in reversed(halves)])
    return error, vco_period, slots, drift, (first[0] - T_START) / vco_period


# -----------------------------------------------------------------------------
# Sideband: ring gain, pump current and filter at this corner
# -----------------------------------------------------------------------------
def gain_points(env, vco_period, target_hz, polarity=None):
    """Two vctrl levels around the guessed lock point of a band.

    vco_period is the band's period at VDD/2 from the sweep.
    """
    # The pump's wiring tells which way the ring must tune before it is read.
    if polarity is None:
        polarity = direction.macro_polarity()
    guess = env.vdd / 2 + (target_hz * vco_period - 1) / (RELATIVE_GAIN * polarity)
    return (guess - GAIN_SPAN, guess + GAIN_SPAN)


def ring_gains(env, levels, runs):
    """Ring frequency at each channel's two gain points, ring alone.

    runs maps N to its band, its period at VDD/2 and its two vctrl levels.
    """
    control = []
    for n, (band, estimate, points) in runs.items():
        step = max_step(1.1 / estimate)
        control += bus_alters("band", plan.to_bits(band, 4), env.vdd)
        for index, level in enumerate(points):
            control += [f"alter vvctrl dc = {level:.4f}",
                        f"tran {step:.4g} {T_GAIN} 0 {step:.4g}",
                        f"wrdata gain_n{n}_{index}.txt v(xvco.s0p) v(xvco.s0n)",
                        "destroy all"]
    first = next(iter(runs.values()))[0]
    text = deck_text("merge bench of jujumerge, ring gain", env, levels[:1],
                     circuit(env, first, None, divider=False), control)
    _, seconds = run_ngspice(env.folder / "merge_gain.sp", text)

    frequencies = {}
    for n, (band, _, points) in runs.items():
        found = []
        for index, level in enumerate(points):
            t, vectors = read_vectors(env.folder / f"gain_n{n}_{index}.txt",
                                      ["s0p", "s0n"])
            settled = t >= GAIN_SETTLE
            stage = vectors["s0p"][settled] - vectors["s0n"][settled]
            try:
                found.append(1 / measure.period(t[settled], stage, 0.0))
            except ValueError as error:
                raise BenchError(f"ring gain, band {band} at {level:.3f} V: "
                                 f"{error}") from None
        frequencies[n] = found
    return frequencies, seconds


def operating_point(points, frequencies, target_hz):
    """Loop gain (Kvco times the pump's polarity, Hz/V) of a band and the vctrl
    at which it runs target_hz."""
    (low, high), (f_low, f_high) = points, frequencies
    try:
        sign = direction.ring_direction([(low, f_low), (high, f_high)])
        polarity = direction.macro_polarity()
        direction.loop_sign(sign, polarity)
    except ValueError as error:
        raise BenchError(f"the ring runs {f_low / 1e6:.2f} MHz at {low:.3f} V and "
                         f"{f_high / 1e6:.2f} MHz at {high:.3f} V: {error}") from None
    gain = (f_high - f_low) / (high - low)
    middle = (low + high) / 2
    return gain * polarity, middle + (target_hz - (f_low + f_high) / 2) / gain


def divide_by_n(n, up, down, overlap, gain, lpf, merged):
    """Merged loop against a plain divide-by-N on the same pump, filter and ring.

    Both loops leave out the ring's control lag, which this bench does not
    measure.
    """
    f_out = plan.channel(n).f_out_hz
    merged_bandwidth, merged_margin = pll.loop_figures(n, up, down, gain, f_out, *lpf)
    plain_bandwidth, plain_margin = pll.loop_figures(n, up, down, gain, f_out, *lpf, phases=1)
    merged_spur = spur.loop_spur(up, down, overlap, gain, *lpf, phases=plan.PHASES)
    plain_spur = spur.loop_spur(up, down, overlap, gain, *lpf, phases=1)
    note(f"spur cost N {n}: merged loop {merged_bandwidth:.3f} MHz {merged_margin:.1f} deg, "
         f"sideband {merged.dbc:.1f} dBc at {merged.offset_hz / 1e6:.1f} MHz, "
         f"reference spur {merged_spur.ripple_v * 1e6:.4f} uV and {merged_spur.dbc:.1f} dBc "
         f"at {merged_spur.offset_hz / 1e6:.1f} MHz, divide-by-N loop "
         f"{plain_bandwidth:.3f} MHz {plain_margin:.1f} deg, "
         f"reference spur {plain_spur.ripple_v * 1e6:.4f} uV and {plain_spur.dbc:.1f} dBc "
         f"at {plain_spur.offset_hz / 1e6:.1f} MHz, merging costs "
         f"{merged.dbc - plain_spur.dbc:.1f} dB")


def sidebands(env, levels, choices, spacing):
    """Sideband at f_ref / 3 of each channel in SIDEBAND_N, from this run's blocks."""
    began = cpu_seconds()
    numbers = [n for n in SIDEBAND_N if n in spacing]
    if numbers != SIDEBAND_N:
        raise BenchError("the sideband needs channels " + ", ".join(
            str(n) for n in SIDEBAND_N))
    runs = {}
    for n in numbers:
        band, estimate = choices[n]
        runs[n] = (band, estimate,
                   gain_points(env, estimate, plan.channel(n).f_out_hz))
    frequencies, gain_seconds = ring_gains(env, levels, runs)

    # Pump at the lowest and highest gain point, linear between them
    every = [level for *_, points in runs.values() for level in points]
    span = (min(every), max(every))
    codes = pump_codes()
    pumps = {}
    for code in sorted({codes[n] for n in numbers}):
        vctrl, up, down = blocks.pump_currents(env, code, span)
        pumps[code] = pll.Pump(up=up, down=down, overlap=0.0, code=code, vctrl=vctrl)
    r, c1, c2 = blocks.filter_values(env)
    note(f"filter at {env.corner}: R {r / 1e3:.3f} kOhm, C1 {c1 * 1e12:.1f} pF, "
         f"C2 {c2 * 1e12:.2f} pF")

    # Nominal corners only, to keep the mismatch run's time
    compared = cpu_seconds()
    overlap = None if env.mismatch else blocks.detector_overlap(env)[0.0]

    levels_dbc = {}
    for n in numbers:
        chan = plan.channel(n)
        band, _, points = runs[n]
        gain, vctrl = operating_point(points, frequencies[n], chan.f_out_hz)
        up, down = pumps[codes[n]].currents(vctrl)
        slots, vco_period = spacing[n]
        errors = [(slots[j] - chan.slot(j)) * vco_period for j in range(3)]

        # The larger current bounds the pattern's charge on whichever side of
        # the reference each merged edge falls.
        icp = max(up, down)
        first = sideband.sideband(errors, icp, gain, r, c1, c2)
        second = sideband.sideband(errors, icp, gain, r, c1, c2, harmonic=2)
        levels_dbc[n] = first.dbc
        outside = not points[0] <= vctrl <= points[1]
        pattern = " ".join(f"{error * 1e12:+.2f}" for error in errors)
        note(f"sideband N {n}: band {band}, Kvco {gain / 1e6:.0f} MHz/V at "
             f"{vctrl:.3f} V{', outside the gain points' if outside else ''}, "
             f"pump code {codes[n]} up {up * 1e6:.2f} uA dn {down * 1e6:.2f} uA, "
             f"slot errors {pattern} ps, {first.current_a * 1e9:.2f} nA "
             f"through {first.impedance_ohm:.0f} Ohm gives "
             f"{first.ripple_v * 1e6:.3f} uV and {first.dbc:.1f} dBc at "
             f"{first.offset_hz / 1e6:.1f} MHz ({second.dbc:.1f} dBc at "
             f"{second.offset_hz / 1e6:.1f} MHz)")
        if overlap is not None:
            divide_by_n(n, up, down, overlap, gain, (r, c1, c2), first)

    if overlap is not None:
        note(f"spur cost against divide-by-N at {env.corner}: detector overlap "
             f"{overlap * 1e12:.1f} ps, {cpu_seconds() - compared:.1f} s CPU")
    worst_n, worst_dbc = sideband.worst(levels_dbc)
    figure("sideband_dbc", worst_dbc)
    note(f"worst sideband at N {worst_n}, ring gain run {gain_seconds:.0f} s, "
         f"sideband runs {cpu_seconds() - began:.0f} s CPU")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def bench(env):
    started = time.monotonic()
    levels = [spice_level("vco.spice"), spice_level("divider.spice")]
    numbers = MISMATCH_N if env.mismatch else NOMINAL_N
    channel_list = [plan.channel(n) for n in numbers]

    periods, sweep_seconds = sweep_bands(
        env, levels, MISMATCH_BANDS if env.mismatch else SWEEP_BANDS)
    note("ring sweep at VDD/2: " + ", ".join(
        f"band {band} {1e-6 / period:.1f} MHz"
        for band, period in sorted(periods.items())))

    choices, run_seconds = run_channels(env, levels, periods, channel_list)

    errors = {}
    spacing = {}
    for chan in channel_list:
        error, vco_period, slots, drift, latency = measure_channel(env, chan)
        errors[chan.n] = error
        spacing[chan.n] = (slots, vco_period)
        band = choices[chan.n][0]
        planned = " ".join(f"{chan.slot(j):.3f}" for j in range(3))
        found = " ".join(f"{slot:.3f}" for slot in slots)
        offsets = ", ".join(
            f"counter {j} {(slots[j] - chan.slot(j)) * vco_period * 1e12:+.2f} ps"
            for j in (1, 2))
        note(f"N {chan.n} band {band} ring {1e-6 / vco_period:.1f} MHz, "
             f"slots {found} VCO cycles (plan {planned}), {offsets}, "
             f"spacing error {error * 1e12:.2f} ps, "
             f"ring period drift {drift * 1e12:+.2f} ps, "
             f"counter 0 {latency:.2f} cycles after start")

    worst_n, worst_error = measure.worst(errors)
    figure("spacing_ps", worst_error * 1e12)
    note(f"worst channel N {worst_n}, sweep {sweep_seconds:.0f} s, "
         f"channels {run_seconds:.0f} s in {'two parts' if two_parts(env) else 'one part'}, "
         f"wall {time.monotonic() - started:.0f} s")

    sidebands(env, levels, choices, spacing)


if __name__ == "__main__":
    main(bench)
