# =============================================================================
# test_jitter.py -- ISF, noise rates, loop transfers and jitter integration
# =============================================================================

import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import jitter  # noqa: E402
from benchlib import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
KT = jitter.BOLTZMANN * 300.0


# -----------------------------------------------------------------------------
# Impulse sensitivity function
# -----------------------------------------------------------------------------
def sampled_isf(amplitude, offset, count=24):
    phases = 2 * np.pi * (np.arange(count) + 0.3) / count
    return jitter.Isf(phases, offset + amplitude * np.sin(phases))


def test_sinusoidal_isf_has_its_rms_dc_and_first_harmonic():
    isf = sampled_isf(0.8, 0.1, count=360)
    assert isf.rms == pytest.approx(math.sqrt(0.1 ** 2 + 0.8 ** 2 / 2), rel=1e-4)
    assert isf.dc == pytest.approx(0.1, abs=1e-6)
    shares = isf.shares(4)
    total = 0.1 ** 2 + 0.8 ** 2 / 2
    assert shares[0] == pytest.approx(0.1 ** 2 / total, rel=1e-3)
    assert shares[1] == pytest.approx(0.32 / total, rel=1e-3)
    assert shares.sum() == pytest.approx(1.0, abs=1e-12)


def test_isf_wraps_around_the_cycle():
    phases = [0.5, 1.5, 2.5, 3.5, 4.5, 5.5]
    isf = jitter.Isf(phases, [1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    middle = (5.5 + 0.5 + 2 * np.pi) / 2
    assert isf.at(middle) == pytest.approx(3.5)
    assert isf.at(middle - 2 * np.pi) == pytest.approx(3.5)


def test_isf_refuses_few_gapped_or_unequal_samples():
    with pytest.raises(BenchError):
        jitter.Isf([0.0, 1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(BenchError):
        jitter.Isf([0.0, 0.2, 0.4, 0.6, 3.0], [1.0] * 5)
    with pytest.raises(BenchError):
        jitter.Isf([0.0, 1.5, 3.0, 4.5], [1.0, 2.0, np.nan, 1.0])


def kicked_crossings(shifts, kicks, period=1.25e-9, creep=0.0, settle_error=0.0):
    """Crossings of a ring with known kick shifts and a period that creeps.

    creep (s) is where the settling of the period leaves the crossings in the
    end, reached with a 20 ns time constant.
    """
    half = np.arange(400)
    times = 10e-9 + half * period / 2 + 3e-12 * (half % 2)
    times = times + creep * (1 - np.exp(-times / 20e-9))
    for kick, shift in zip(kicks, shifts):
        times = np.where(times > kick, times + shift, times)
        near = (times > kick) & (times < kick + period)
        times = np.where(near, times + settle_error, times)
    return times[half % 2 == 0], times[half % 2 == 1]


def test_kick_fit_finds_shifts_phases_and_period_under_drift():
    period = 1.25e-9
    kicks = 30e-9 + np.arange(24) * (3 + 1 / 24) * period
    shifts = 4e-12 * np.sin(2 * np.pi * np.arange(24) / 24) * (-1.0) ** np.arange(24)
    # A creep of 30 ps, twice what the ring showed at tt, and a recovery error
    # in the first cycle after each kick, which the fit must leave out.
    rises, falls = kicked_crossings(shifts, kicks, period, creep=30e-12, settle_error=0.3e-12)
    fit = jitter.fit_kicks(rises, falls, kicks, 1.5 * period, 10e-12, 12 * period)
    assert np.max(np.abs(fit.shifts - shifts)) < 20e-15
    assert np.all(np.abs(fit.period / period - 1) < 1e-3)
    before = np.array([rises[rises < kick][-1] for kick in kicks])
    expected = 2 * np.pi * (kicks - before) / period
    wrapped = np.angle(np.exp(1j * (fit.phases - expected)))
    assert np.max(np.abs(wrapped)) < 0.005


def test_earlier_crossings_mean_a_positive_isf():
    fit = jitter.KickFit(period=np.array([1e-9, 1e-9]), shifts=np.array([-1e-12, 1e-12]),
                         phases=np.array([0.0, 1.0]), residual=0.0)
    per_charge = jitter.phase_per_charge(fit, [1e-15, 1e-15])
    assert per_charge[0] == pytest.approx(2 * np.pi * 1e-3 / 1e-15)
    assert per_charge[1] == pytest.approx(-per_charge[0])


def test_kick_fit_refuses_bad_crossings():
    period = 1.25e-9
    kicks = 30e-9 + np.arange(4) * 3.1 * period
    rises, falls = kicked_crossings(np.zeros(4), kicks, period)
    with pytest.raises(BenchError):
        jitter.fit_kicks(rises, falls[:-40], kicks, 1.5 * period, 0, 12 * period)
    with pytest.raises(BenchError):
        jitter.fit_kicks(rises, falls, kicks[::-1], 1.5 * period, 0, 12 * period)
    with pytest.raises(BenchError):
        jitter.fit_kicks(rises, falls, [kicks[0], kicks[0] + 0.2 * period], 1.5 * period, 0,
                         12 * period)


# -----------------------------------------------------------------------------
# Phase noise of the free-running ring
# -----------------------------------------------------------------------------
def test_white_noise_gives_hajimiri_lee():
    """L = Gamma_rms^2 S_i / (2 q_max^2 (2 pi f)^2) for one node of white noise."""
    q_max, current = 50e-15, 1e-23
    isf = sampled_isf(0.9, 0.05, count=48)
    frequencies = np.logspace(3, 10, 29)
    points = 2 * np.pi * np.arange(12) / 12
    spectra = [(isf.at(x) / q_max) ** 2 * current * np.ones_like(frequencies) for x in points]
    rate = jitter.thermal_rate(frequencies, spectra, 800e6, isf)
    f = np.array([1e5, 1e6, 1e7])
    ssb = jitter.phase_from_rate(f, rate) / 2
    expected = isf.rms ** 2 * current / (2 * q_max ** 2 * (2 * np.pi * f) ** 2)
    assert ssb == pytest.approx(expected, rel=0.02)


def test_coloured_noise_is_read_at_the_isf_harmonics():
    phases = 2 * np.pi * np.arange(64) / 64
    isf = jitter.Isf(phases, np.cos(phases))
    frequencies = np.logspace(3, 10, 57)
    spectra = np.array([frequencies ** 2 * 1e-40])
    rate = jitter.thermal_rate(frequencies, spectra, 800e6, isf)
    assert rate == pytest.approx((800e6) ** 2 * 1e-40, rel=0.01)


def test_thermal_rate_needs_a_sweep_past_the_harmonics():
    isf = sampled_isf(1.0, 0.0)
    frequencies = np.logspace(3, 9, 25)
    with pytest.raises(BenchError):
        jitter.thermal_rate(frequencies, np.ones((2, 25)), 800e6, isf)


def test_flicker_goes_through_the_dc_of_the_effective_isf():
    gammas = 0.3 + np.sin(2 * np.pi * np.arange(10) / 10)
    spectra = np.tile([4e-20, 4e-21], (10, 1))
    rate = jitter.flicker_rate(gammas, spectra, nodes=6)
    assert rate == pytest.approx(6 * 0.3 ** 2 * np.array([4e-20, 4e-21]), rel=1e-9)
    with pytest.raises(BenchError):
        jitter.flicker_rate(gammas[:5], spectra)


def test_coherent_mean_of_a_modulated_source():
    spectra = np.array([[0.0], [4.0]])
    assert jitter.coherent_mean(spectra)[0] == pytest.approx(1.0)


def test_phase_from_frequency_and_from_rate():
    assert jitter.phase_from_frequency(1e6, 1e4) == pytest.approx(1e-8)
    assert jitter.phase_from_rate(1e6, (2 * np.pi) ** 2 * 1e4) == pytest.approx(1e-8)


def test_gated_pump_current():
    assert jitter.gated_current(0.01, 1e-22, 1e-20) == pytest.approx(1e-24 + 1e-24)


def test_edge_and_reference_noise():
    sigma = jitter.edge_jitter(4, 1e10, 300.0, cap=10e-15)
    assert sigma == pytest.approx(math.sqrt(4 * KT / 10e-15) / 1e10)
    assert jitter.sampled_phase(1e-12, 100e6) == pytest.approx(2 * (2 * np.pi * 1e-4) ** 2 / 1e8)
    assert jitter.reference_phase(-150) == pytest.approx(2e-15)


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------
LOOP = jitter.Loop(n=24, icp=32.8e-6, kvco_hz=563e6, r=4e3, c1=110.9e-12, c2=3.64e-12,
                   lag=19.7e-9)


def test_loop_passes_the_ring_above_and_the_reference_below_bandwidth():
    assert LOOP.high_pass(1e3) < 1e-6
    assert LOOP.high_pass(3e8) == pytest.approx(1.0, rel=0.05)
    assert LOOP.low_pass(1e3) == pytest.approx(64.0, rel=1e-3)
    assert LOOP.low_pass(3e8) < 1e-3


def test_filter_resistor_below_the_filter_poles():
    f = 1e3
    volts = 4 * KT * 4e3 * (110.9 / (110.9 + 3.64)) ** 2
    assert LOOP.resistor(f, 300.0) == pytest.approx(563e6 ** 2 * volts / f ** 2, rel=1e-3)


# -----------------------------------------------------------------------------
# Integration and the worst channel
# -----------------------------------------------------------------------------
def test_one_over_f_squared_integrates_to_the_closed_form():
    f = jitter.offsets((10e3, 50e6), 60)
    level = 1e-2
    ssb = level / f ** 2
    area = level * (1 / 10e3 - 1 / 50e6)
    assert jitter.integrate(f, ssb) == pytest.approx(area, rel=1e-9)
    expected = math.sqrt(2 * area) / (2 * math.pi * 800e6)
    assert jitter.jitter_seconds(f, ssb, 800e6) == pytest.approx(expected, rel=1e-9)


def test_flat_and_one_over_f_densities():
    f = np.array([1e4, 1e5, 1e6])
    assert jitter.integrate(f, np.full(3, 2.0)) == pytest.approx(2 * (1e6 - 1e4))
    assert jitter.integrate(f, 1 / f) == pytest.approx(math.log(100), rel=1e-9)


def test_integration_refuses_bad_densities():
    with pytest.raises(BenchError):
        jitter.integrate([1e4, 1e5], [1.0, -1.0])
    with pytest.raises(BenchError):
        jitter.integrate([1e5, 1e4], [1.0, 1.0])
    with pytest.raises(BenchError):
        jitter.integrate([1e4, 1e5], [1.0, np.nan])


def test_worst_channel_in_both_orders():
    assert jitter.worst_channel({16: 3e-12, 24: 5e-12}) == (24, 5e-12)
    assert jitter.worst_channel({16: 5e-12, 24: 3e-12}) == (16, 5e-12)


def test_worst_channel_refuses_missing_or_bad_values():
    with pytest.raises(BenchError):
        jitter.worst_channel({})
    with pytest.raises(BenchError):
        jitter.worst_channel({16: 3e-12, 24: float("nan")})
    with pytest.raises(BenchError):
        jitter.worst_channel({16: 0.0})


def test_estimate_sums_its_sources():
    f = jitter.offsets((10e3, 50e6), 40)
    phase = {"one": 1e-6 / f ** 2, "two": 3e-6 / f ** 2}
    estimate = jitter.Estimate(n=24, f_out=800e6, offsets=f, phase=phase)
    assert estimate.jitter() == pytest.approx(math.hypot(estimate.jitter("one"),
                                                         estimate.jitter("two")), rel=1e-9)
    assert estimate.jitter("two") == pytest.approx(math.sqrt(3) * estimate.jitter("one"))


# -----------------------------------------------------------------------------
# ngspice noise output
# -----------------------------------------------------------------------------
NAMES = ["frequency", "inoise_spectrum", "onoise.m.xvco.xcore.x5.msky130_fd_pr__nfet_01v8",
         "onoise.m.xvco.xcore.x5.msky130_fd_pr__nfet_01v8.1overf",
         "onoise.m.xvco.xcore.x5.msky130_fd_pr__nfet_01v8.id",
         "onoise_r.xbias.xr1.rbody", "onoise_r.xbias.xr1.rbody_1overf",
         "onoise_r.xbias.xr1.rbody_thermal", "onoise_rcp", "onoise_spectrum"]


def raw_bytes(names=NAMES, table=None, plotname="Noise Spectral Density Curves"):
    """A binary raw file laid out as ngspice writes it."""
    if table is None:
        f = np.array([1e3, 1e4, 1e5])
        flicker, channel, body, load = 3e-9 / np.sqrt(f), np.full(3, 4e-12), 2e-12, 1e-12
        device = np.sqrt(flicker ** 2 + channel ** 2)
        total = np.sqrt(device ** 2 + body ** 2 + load ** 2)
        table = np.column_stack([f, total / 2, device, flicker, channel, np.full(3, body),
                                 np.zeros(3), np.full(3, body), np.full(3, load), total])
    lines = ["Title: * test", "Date: today", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    header = ("\n".join(lines) + "\nBinary:\n").encode()
    return header + struct.pack(f"<{table.size}d", *table.ravel())


def test_noise_raw_file_and_its_parts(tmp_path):
    path = tmp_path / "good.raw"
    path.write_bytes(raw_bytes())
    frequencies, vectors = jitter.read_noise_raw(path)
    assert list(frequencies) == [1e3, 1e4, 1e5]
    parts = jitter.noise_parts(vectors)
    assert set(parts) == {("xvco.xcore.x5.msky130_fd_pr__nfet_01v8.1overf", True),
                          ("xvco.xcore.x5.msky130_fd_pr__nfet_01v8.id", False),
                          ("xbias.xr1.rbody_1overf", True), ("xbias.xr1.rbody_thermal", False),
                          ("rcp", False)}
    flicker = jitter.group_density(parts, ["xvco.xcore."], True)
    assert flicker == pytest.approx(9e-18 / frequencies)
    assert jitter.group_density(parts, ["xbias."], False) == pytest.approx(np.full(3, 4e-24))
    with pytest.raises(BenchError):
        jitter.group_density(parts, ["xvco.xcore."], True, exclude=["xvco.xcore.x5."])
    assert jitter.gain_of(vectors) == pytest.approx(np.full(3, 2.0))


def test_garbled_or_missing_noise_output_fails(tmp_path):
    with pytest.raises(BenchError):
        jitter.read_noise_raw(tmp_path / "absent.raw")
    good = raw_bytes()
    cases = {
        "short": good[:-8],
        "text": good.replace(b"Binary:\n", b"Values:\n"),
        "plot": raw_bytes(plotname="Integrated Noise"),
        "count": good.replace(b"No. Variables: 10", b"No. Variables: 11"),
        "nan": good[:-8] + struct.pack("<d", float("nan")),
    }
    for name, data in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_bytes(data)
        with pytest.raises(BenchError):
            jitter.read_noise_raw(path)


def test_a_nan_part_is_silent_only_where_its_density_is_at_most_zero(tmp_path):
    f = np.array([1e3, 1e4, 1e5])
    flicker, body, load = 3e-9 / np.sqrt(f), 2e-12, 1e-12
    total = np.sqrt(flicker ** 2 + body ** 2 + load ** 2)
    table = np.column_stack([f, total / 2, flicker, flicker, np.full(3, np.nan),
                             np.full(3, body), np.zeros(3), np.full(3, body),
                             np.full(3, load), total])
    path = tmp_path / "silent.raw"
    path.write_bytes(raw_bytes(table=table))
    _, vectors = jitter.read_noise_raw(path)
    parts = jitter.noise_parts(vectors)
    assert parts[("xvco.xcore.x5.msky130_fd_pr__nfet_01v8.id", False)] == pytest.approx(np.zeros(3))
    assert parts[("xvco.xcore.x5.msky130_fd_pr__nfet_01v8.1overf", True)] == pytest.approx(flicker ** 2)

    # the device's total holds more than its finite parts: the NaN part carried noise
    loud = table.copy()
    loud[:, 2] = 2 * flicker
    path.write_bytes(raw_bytes(table=loud))
    with pytest.raises(BenchError):
        jitter.read_noise_raw(path)

    # parts that overshoot the device's total leave a negative density
    over = table.copy()
    over[:, 2] = 0.97 * flicker
    path.write_bytes(raw_bytes(table=over))
    _, vectors = jitter.read_noise_raw(path)
    assert vectors["onoise.m.xvco.xcore.x5.msky130_fd_pr__nfet_01v8.id"] == pytest.approx(np.zeros(3))

    # a NaN total or output is never silent
    for column in (2, 9):
        broken = table.copy()
        broken[:, column] = np.nan
        path.write_bytes(raw_bytes(table=broken))
        with pytest.raises(BenchError):
            jitter.read_noise_raw(path)


def test_parts_that_miss_the_total_fail(tmp_path):
    path = tmp_path / "sum.raw"
    table = np.column_stack([[1e3, 1e4], [1, 1], [1, 1], [1, 1], [0, 0], [0, 0], [0, 0],
                             [0, 0], [0, 0], [3, 3]]).astype(float)
    path.write_bytes(raw_bytes(table=table))
    _, vectors = jitter.read_noise_raw(path)
    with pytest.raises(BenchError):
        jitter.noise_parts(vectors)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def test_tails_are_the_core_devices_on_vbn():
    tails = jitter.tail_devices(CASES / "jitter_cells.spice")
    assert tails == ("xvco.xcore.x46.", "xvco.xcore.x131.")


def test_tails_need_a_core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(BenchError):
        jitter.tail_devices(path)


def test_probed_ring_brings_the_bias_outputs_out():
    text = jitter.probed_ring(CASES / "jitter_cells.spice")
    assert text.splitlines()[0].startswith(".subckt vco_jitter ")
    assert text.splitlines()[0].endswith(" vbn_bias vbp_bias vbn vbp")
    assert " en vctrl ib_vco vbn_bias vbp_bias vcobias" in text
    assert "vbn vbp band[3]" in text
    assert text.rstrip().endswith(".ends vco_jitter")


def test_pulses_carry_their_charge():
    line = jitter.pulses("ik", "n1", [(1e-9, 2e-15)])
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()]
    times, amps = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(amps, times) == pytest.approx(2e-15, rel=1e-5)
    assert line.startswith("ik 0 n1 ")


# -----------------------------------------------------------------------------
# Phase-noise file and its plot reader
# -----------------------------------------------------------------------------
def test_phase_noise_file_reads_back(tmp_path):
    import phase_noise_plot

    f = jitter.offsets((10e3, 50e6), 20)
    phase = {"ring thermal": 2e-6 / f ** 2, "divider, merge and reference": np.full(20, 2e-14)}
    path = tmp_path / "phase_noise_n24.csv"
    jitter.write_csv(jitter.Estimate(n=24, f_out=800e6, offsets=f, phase=phase), path, "tt")
    title, offsets, sources = phase_noise_plot.read_csv(path)
    assert "N 24, tt, model estimate" in title
    assert phase_noise_plot.title_of(title) == "N 24, tt (model estimate)"
    assert offsets == pytest.approx(f, rel=1e-6)
    assert sources["ring thermal"] == pytest.approx(10 * np.log10(1e-6 / f ** 2), abs=2e-3)
    assert sources["divider merge and reference"] == pytest.approx(np.full(20, -140.0), abs=2e-3)
    total = 10 * np.log10(1e-6 / f ** 2 + 1e-14)
    assert sources["total"] == pytest.approx(total, abs=2e-3)


def test_garbled_phase_noise_file_fails(tmp_path):
    import phase_noise_plot

    path = tmp_path / "bad.csv"
    path.write_text("# title\noffset_hz,ring_thermal,total\n1e4,-80,-80\n2e4,abc,-86\n")
    with pytest.raises(SystemExit):
        phase_noise_plot.read_csv(path)
    path.write_text("# title\noffset_hz,ring_thermal,total\n1e4,-80,-80\n2e4,-86\n")
    with pytest.raises(SystemExit):
        phase_noise_plot.read_csv(path)
    with pytest.raises(OSError):
        phase_noise_plot.read_csv(tmp_path / "absent.csv")


def test_control_gain_is_checked_by_size_for_either_direction():
    from types import SimpleNamespace
    kicked = SimpleNamespace(linearity=0.0)
    q_max = abs(jitter.KICK_CHARGE) * 100
    for kvco in (1.2e9, -1.2e9):
        jitter.check_run("n16", kicked, SimpleNamespace(kvco_hz=1.21e9), q_max, kvco)
    for held in (0.6e9, 2.4e9):
        with pytest.raises(BenchError, match="sensitivities give Kvco"):
            jitter.check_run("n16", kicked, SimpleNamespace(kvco_hz=held), q_max, -1.2e9)
