# =============================================================================
# d2s.py -- converter delay spread, and settling after power-up
# =============================================================================

import dataclasses
import re
import time
from pathlib import Path

import numpy as np

from benchlib import (RING_SETTLE, RING_TOP_HZ, ROOT, WIRE_CAP, BenchError,
                      bus_alters, bus_sources, deck_text, diode_load, figure,
                      main, max_step, note, read_vectors, ring_kick,
                      run_ngspice, spice_level, sweep_periods)
from model import measure, plan

SAMPLES     = 30
TARGET_HZ   = 533.3e6
SWEEP_BANDS = [0, 5, 10, 15]

T_SWEEP      = 30e-9
T_SETTLE     = 8e-9
CYCLES       = 10

# Power-up run: the supply rises in T_RAMP, and each converter's delay from
# its stage is read until AFTER_WAIT past the controller's start-up wait.
T_RAMP        = 20e-9
AFTER_WAIT    = 100e-9
FOLLOW_BAND   = 5e-12
FOLLOW_CYCLES = 30
CONTROLLER    = ROOT / "rtl" / "jm_ctrl.sv"
STARTUP       = re.compile(r"^\s*localparam\s+logic\s*\[\d+:0\]\s*STARTUP_CYCLES\s*=\s*"
                           r"\d+'d(\d+)\s*;", re.MULTILINE)

MISMATCH_SWITCH = re.compile(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$",
                             re.IGNORECASE | re.MULTILINE)
SEED_OPTION     = re.compile(r"^\s*\.option\s+seed\s*=\s*\S+\s*$",
                             re.IGNORECASE | re.MULTILINE)


# -----------------------------------------------------------------------------
# Mismatch samples
# -----------------------------------------------------------------------------
def sample_header(text, seed):
    """The corner's header turned into mismatch sample seed.

    The sign-off draws sample k from the same header with the mismatch
    switch on and the simulator seed set to k, so the samples here are the
    ones a sampled run of this corner would draw.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise BenchError(f"a sample seed must be a positive integer, "
                         f"not {seed!r}")
    for pattern, what in ((MISMATCH_SWITCH, "MC_MM_SWITCH parameter"),
                          (SEED_OPTION, "seed option")):
        count = len(pattern.findall(text))
        if count != 1:
            raise BenchError(f"the header holds {count} lines with the "
                             f"{what}, exactly one is needed")
    text = MISMATCH_SWITCH.sub(".param MC_MM_SWITCH=1", text)
    return SEED_OPTION.sub(f".option seed={seed}", text)


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------
def edge_skew(t, first, second, level, settle, least=CYCLES):
    """Mean time of first's rising edges less second's, after settle.

    Each rising edge of first is paired with the nearest rising edge of
    second, and every pair must lie within a quarter period.
    """
    window = t >= settle
    if np.count_nonzero(window) < 2:
        raise ValueError(f"no waveform after {settle:.3g} s")
    t = t[window]
    try:
        ours = measure.crossings(t, first[window], level, "rise")
        theirs = measure.crossings(t, second[window], level, "rise")
    except ValueError as error:
        raise ValueError(f"converter output: {error}") from None
    if ours.size < least + 2 or theirs.size < 2:
        raise ValueError(f"{ours.size} rising edges after settling, "
                         f"{least + 2} needed")

    # The first and last edges may lack a partner inside the window.
    ours = ours[1:-1]
    nearest = np.clip(np.searchsorted(theirs, ours), 1, theirs.size - 1)
    left, right = theirs[nearest - 1], theirs[nearest]
    partner = np.where(ours - left < right - ours, left, right)
    skews = ours - partner
    cycle = np.mean(np.diff(ours))
    if np.max(np.abs(skews)) > cycle / 4:
        raise ValueError("the two outputs are not on the same edge")
    return float(np.mean(skews))


def edge_delay(t, output, stage, level, settle):
    """Mean time from each rising stage crossing to the next output rise."""
    window = t >= settle
    if np.count_nonzero(window) < 2:
        raise ValueError(f"no waveform after {settle:.3g} s")
    t = t[window]
    try:
        inputs = measure.crossings(t, stage[window], 0.0, "rise")
        outputs = measure.crossings(t, output[window], level, "rise")
    except ValueError as error:
        raise ValueError(f"converter delay: {error}") from None
    outputs = outputs[outputs > inputs[0]]
    if outputs.size < 2:
        raise ValueError("converter delay: too few output edges")
    before = inputs[np.searchsorted(inputs, outputs) - 1]
    return float(np.mean(outputs - before))


def stage_delays(t, output, stage, level):
    """Each rising stage crossing and the delay to the next output rise.

    A ring edge that the converter drops shows as a delay a period longer.
    """
    try:
        inputs = measure.crossings(t, stage, 0.0, "rise")
        outputs = measure.crossings(t, output, level, "rise")
    except ValueError as error:
        raise ValueError(f"converter delay: {error}") from None
    inputs = inputs[inputs < outputs[-1]]
    if inputs.size == 0:
        raise ValueError("converter delay: no output rise after a stage rise")
    following = outputs[np.searchsorted(outputs, inputs, side="right")]
    return inputs, following - inputs


def follow_time(t, output, stage, level, band=FOLLOW_BAND, cycles=FOLLOW_CYCLES):
    """Settled delay of a converter and the time from which it stays within band of it.

    The settled delay is the mean over the last cycles of the run, which
    must all lie within band and drift by less than half of it; otherwise
    the converter has not settled.
    """
    inputs, delays = stage_delays(t, output, stage, level)
    settled = measure.static_error(delays, cycles)
    since = measure.settle_time(inputs, delays, band, cycles)
    slope = np.polyfit(inputs[-cycles:] - inputs[-cycles], delays[-cycles:], 1)[0]
    drift = slope * (inputs[-1] - inputs[-cycles])
    if abs(drift) > band / 2:
        raise ValueError(f"the delay still moves {drift * 1e12:+.1f} ps over the last "
                         f"{cycles} cycles")
    return settled, since


def startup_wait(path=CONTROLLER):
    """The controller's start-up wait in seconds, from its STARTUP_CYCLES."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no controller: {path} is not there")
    found = STARTUP.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError(f"{path.name} sets STARTUP_CYCLES {len(found)} times, not once")
    cycles = int(found[0])
    if cycles < 1:
        raise BenchError(f"{path.name} sets STARTUP_CYCLES to {cycles}")
    return cycles / plan.F_REF_HZ


def converter_pairs(text):
    """(output, stage) of each converter in the vco level, outputs as the bench names them.

    Outputs that are ports of the vco level are nets of the bench, the
    others nets inside its instance xvco.
    """
    text = re.sub(r"\n\+", " ", text)
    match = re.search(r"(?ims)^\.subckt\s+vco\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not match:
        raise BenchError("the vco level has no .subckt vco")
    ports = match.group(1).split()
    pairs = []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[-1] != "d2s":
            continue
        if len(words) != 8 or words[3] != words[4][:-1] + "p" or not words[4].endswith("n"):
            raise BenchError(f"unexpected converter line: {line.strip()}")
        output = words[6]
        pairs.append((output if output in ports else f"xvco.{output}", words[3][:-1]))
    if not pairs:
        raise BenchError("the vco level holds no converter")
    return pairs


def spread(skews):
    """Three standard deviations of the sample skews (unbiased)."""
    values = np.asarray(skews, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise ValueError(f"{values.size} samples, at least 3 needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample skew is not finite")
    return 3.0 * float(np.std(values, ddof=1))


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def circuit(env, band, saves="v(tap0) v(clk) v(xvco.s0p) v(xvco.s0n) i(vdd)",
            ramp=False):
    """Ring at VDD/2 with its six converters and equal output loads.

    tap0 and clk both sense stage 0, so their edge skew is the converters'
    own mismatch, the bias outputs that feed them included. With ramp the
    supply, the enable and vctrl rise together from 0 V.
    """
    vdd = env.vdd
    if ramp:
        supplies = [f"vdd vdd 0 pwl(0 0 {T_RAMP:.4e} {vdd})",
                    "ven en vdd 0",
                    f"vvctrl vctrl_source 0 pwl(0 0 {T_RAMP:.4e} {vdd / 2})"]
    else:
        supplies = ["vdd vdd 0 {vdd}",
                    "ven en 0 dc {vdd}",
                    f"vvctrl vctrl_source 0 dc {vdd / 2}"]
    lines = [
        "* supply, enable and control voltage",
        *supplies,
        "rvctrl vctrl_source vctrl 1k",
        "",
        "* bias and its consumer outside this bench",
        "xbias vdd 0 en ib_cp ib_vco ib_d2s0 ib_d2s1 ib_d2s2 ib_d2s3 "
        "ib_d2s4 ib_d2s5 bias",
        diode_load("mcp", "ib_cp"),
        "",
        "* ring with its six converters",
        "xvco vdd 0 en vctrl band_3 band_2 band_1 band_0 ib_vco ib_d2s0 "
        "ib_d2s1 ib_d2s2 ib_d2s3 ib_d2s4 ib_d2s5 tap0 tap1 tap2 clk vco",
        "",
        "* one kit inverter and the wire on every output",
        ".subckt d2s_load vdd in",
        "xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1",
        "xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1",
        f"cw in 0 {WIRE_CAP}",
        ".ends d2s_load",
    ]
    lines += [f"xload_{net} vdd {net} d2s_load"
              for net in ("tap0", "tap1", "tap2", "clk")]
    lines += ["", "* codes"]
    lines += bus_sources("band", plan.to_bits(band, 4), vdd)
    lines += [
        "",
        *ring_kick(vdd),
        f".save {saves}"]
    return lines


# -----------------------------------------------------------------------------
# Band
# -----------------------------------------------------------------------------
def sweep_bands(env, levels):
    step = max_step(RING_TOP_HZ)
    control = []
    for band in SWEEP_BANDS:
        control += bus_alters("band", plan.to_bits(band, 4), env.vdd)
        control += [f"tran {step:.4g} {T_SWEEP} 0 {step:.4g}",
                    f"wrdata d2s_band{band}.txt v(xvco.s0p) v(xvco.s0n)",
                    "destroy all"]
    text = deck_text("d2s bench of jujumerge, band sweep", env, levels,
                     circuit(env, SWEEP_BANDS[0]), control)
    run_ngspice(env.folder / "d2s_sweep.sp", text)
    periods = sweep_periods(env.folder, "d2s_band", SWEEP_BANDS, RING_SETTLE)
    return periods


def pick_band(periods, target_hz):
    """Band whose interpolated frequency at VDD/2 is nearest the target."""
    bands = sorted(periods)
    every = np.arange(bands[0], bands[-1] + 1)
    estimate = np.interp(every, bands, [1 / periods[band] for band in bands])
    index = int(np.argmin(np.abs(estimate - target_hz)))
    return int(every[index]), float(estimate[index])


# -----------------------------------------------------------------------------
# One sample
# -----------------------------------------------------------------------------
def run_sample(env, levels, band, frequency, name, header):
    """Skew of tap0 against clk, converter delay and supply current."""
    folder = env.folder
    header_path = folder / f"{name}_header.spice"
    header_path.write_text(header)
    step = max_step(frequency)
    # The margin covers a sample whose ring runs slower than the sweep.
    stop = T_SETTLE + (CYCLES + 3) / (0.85 * frequency)
    control = [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
               f"wrdata {name}.txt v(tap0) v(clk) v(xvco.s0p) v(xvco.s0n) "
               "i(vdd)"]
    sample_env = dataclasses.replace(env, header=header_path)
    text = deck_text(f"d2s bench of jujumerge, {name}", sample_env, levels,
                     circuit(env, band), control)
    run_ngspice(folder / f"{name}.sp", text)

    t, vectors = read_vectors(folder / f"{name}.txt",
                              ["tap0", "clk", "s0p", "s0n", "supply"])
    level = env.vdd / 2
    try:
        skew = edge_skew(t, vectors["tap0"], vectors["clk"], level, T_SETTLE)
        stage = vectors["s0p"] - vectors["s0n"]
        delay = edge_delay(t, vectors["tap0"], stage, level, T_SETTLE)
        cycle = measure.period(t[t >= T_SETTLE], stage[t >= T_SETTLE], 0.0)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    window = t >= T_SETTLE
    current = -np.trapezoid(vectors["supply"][window], t[window]) \
        / (t[window][-1] - t[window][0])
    return skew, delay, 1 / cycle, current


# -----------------------------------------------------------------------------
# Power-up
# -----------------------------------------------------------------------------
def powerup(env, levels, band, frequency):
    """Each converter after the supply ramp against the controller's start-up wait."""
    wait = startup_wait()
    pairs = converter_pairs(levels[0].read_text())
    stages = sorted({stage for _, stage in pairs})
    vectors = [output for output, _ in pairs]
    vectors += [f"xvco.{stage}{side}" for stage in stages for side in "pn"]
    saves = " ".join(f"v({name})" for name in vectors)
    step = max_step(frequency)
    stop = T_RAMP + wait + AFTER_WAIT
    control = [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata d2s_powerup.txt {saves}"]
    text = deck_text("d2s bench of jujumerge, power-up", env, levels,
                     circuit(env, band, saves, ramp=True), control)
    run_ngspice(env.folder / "d2s_powerup.sp", text)

    t, found = read_vectors(env.folder / "d2s_powerup.txt", vectors)
    since = {}
    for output, stage in pairs:
        difference = found[f"xvco.{stage}p"] - found[f"xvco.{stage}n"]
        name = output.split(".")[-1]
        try:
            settled, since[name] = follow_time(t, found[output], difference, env.vdd / 2)
        except ValueError as error:
            note(f"power-up: converter {name} on {stage} does not hold within "
                 f"{FOLLOW_BAND * 1e12:.0f} ps of a settled delay by the end of the "
                 f"{stop * 1e9:.0f} ns run ({error})")
            continue
        note(f"power-up: converter {name} on {stage} holds within "
             f"{FOLLOW_BAND * 1e12:.0f} ps of its settled delay of {settled * 1e12:.1f} ps "
             f"from {(since[name] - T_RAMP) * 1e9:.1f} ns after the supply ramp")
    if len(since) < len(pairs):
        note(f"power-up: {len(pairs) - len(since)} converters have not settled "
             f"{(stop - T_RAMP) * 1e9:.0f} ns after the supply ramp, past the controller's "
             f"start-up wait of {wait * 1e9:.0f} ns")
        return
    name = max(since, key=since.get)
    latest = since[name] - T_RAMP
    note(f"power-up: the last converter, {name}, settles {latest * 1e9:.1f} ns after the "
         f"supply ramp, {'within' if latest <= wait else 'past'} the controller's start-up "
         f"wait of {wait * 1e9:.0f} ns")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def bench(env):
    started = time.monotonic()
    levels = [spice_level("vco.spice")]
    header = env.header.read_text()

    periods = sweep_bands(env, levels)
    band, estimate = pick_band(periods, TARGET_HZ)
    note("ring sweep at VDD/2: " + ", ".join(
        f"band {number} {1e-6 / period:.1f} MHz"
        for number, period in sorted(periods.items()))
        + f"; band {band} picked, about {estimate * 1e-6:.1f} MHz")

    # A sampled run of the sign-off is measured as the one sample it is.
    if env.mismatch:
        skew, delay, frequency, current = run_sample(
            env, levels, band, estimate, "d2s_given", header)
        note(f"ring {frequency * 1e-6:.1f} MHz, converter delay "
             f"{delay * 1e12:.1f} ps")
        figure("skew_ps", skew * 1e12)
        return

    powerup(env, levels, band, estimate)

    skews = []
    for seed in range(1, SAMPLES + 1):
        skew, delay, frequency, current = run_sample(
            env, levels, band, estimate, f"d2s_sample{seed}",
            sample_header(header, seed))
        skews.append(skew)
        note(f"sample {seed}: skew {skew * 1e12:+.2f} ps, delay "
             f"{delay * 1e12:.1f} ps, ring {frequency * 1e-6:.1f} MHz, "
             f"ring and converters {current * 1e3:.3f} mA")

    result = spread(skews)
    note(f"{SAMPLES} samples at band {band}, skew mean "
         f"{np.mean(skews) * 1e12:+.2f} ps, wall "
         f"{time.monotonic() - started:.0f} s")
    figure("spread_ps", result * 1e12)


if __name__ == "__main__":
    main(bench)
