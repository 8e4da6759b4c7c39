#!/usr/bin/env python3
# =============================================================================
# blocks.py -- pump, detector and filter figures for the loop model
# =============================================================================

import argparse
import math
import re
import sys

import benchlib
from benchlib import WIRE_CAP, BenchError, deck_text, diode_load, figure, note, run_ngspice
from model import direction, plan, pll

WINDOW_POINTS   = (0.6, 0.75, 0.9, 1.05, 1.2)
ICP_CODE        = 13
LOCK_POINT      = 0.9
REF_PERIOD      = pll.REF_PERIOD
REF_AT          = 3e-9
EDGE            = 70e-12
HIGH_TIME       = 4e-9
SOURCE_R        = 100
PUMP_OFFSET     = 2e-9
OVERLAP_OFFSETS = (0.0, 1e-9, -1e-9)
TIME_STEP       = 10e-12
LPF_FREQUENCIES = (1e5, 1e6)

# Ring-alone decks: the bias cell with the pump's bias drawn by a resistor,
# and 20 fF on each tap and on the clock output
RING_BIAS  = ["xbias vdd 0 en ib_cp ib_vco ib0 ib1 ib2 ib3 ib4 ib5 bias", "rcp ib_cp 0 20k"]
RING_LOADS = ["ct0 tap0 0 20f", "ct1 tap1 0 20f", "ct2 tap2 0 20f", "ck clk 0 20f"]


# -----------------------------------------------------------------------------
# Instances by port name
# -----------------------------------------------------------------------------
def ports(netlist, cell):
    """Port names of cell in the netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not match:
        raise BenchError(f"the netlist has no .subckt {cell}")
    return match.group(1).split()


def instance(netlist, cell, name, nets):
    """Instance line with every port of cell wired from nets (bus ports as a list)."""
    wired = []
    for port in ports(netlist, cell):
        bus = re.fullmatch(r"(\w+)\[(\d+)\]", port)
        if port in nets:
            wired.append(nets[port])
        elif bus and bus.group(1) in nets:
            wired.append(nets[bus.group(1)][-1 - int(bus.group(2))])
        else:
            raise BenchError(f"no net for port {port} of {cell}")
    return f"{name} {' '.join(wired)} {cell}"


# -----------------------------------------------------------------------------
# Detector and pump deck
# -----------------------------------------------------------------------------
def clock_source(name, node, offsets):
    """PWL clock, one rising edge a reference period, each moved by its offset."""
    points = ["0 0"]
    for cycle, offset in enumerate(offsets):
        rise = cycle * REF_PERIOD + REF_AT + offset
        points += [f"{rise:.5e} 0", f"{rise + EDGE:.5e} {{vdd}}",
                   f"{rise + HIGH_TIME:.5e} {{vdd}}", f"{rise + HIGH_TIME + EDGE:.5e} 0"]
    return [f"v{name} {name}_source 0 pwl({' '.join(points)})",
            f"r{name} {name}_source {node} {SOURCE_R}",
            f"cw_{node} {node} 0 {WIRE_CAP}"]


def pump_circuit(env, code, offsets):
    """Bias, detector and pump with vctrl and vc1 held by the ammeter vhold."""
    bits = plan.to_bits(code, pll.ICP_BITS)
    lines = ["* supply and bias",
             "vdd vdd 0 {vdd}",
             instance(env.netlist, "bias", "xbias",
                      {"vdd": "vdd", "vss": "0", "en": "vdd", "ib_cp": "ib_cp",
                       "ib_vco": "ib_vco", **{f"ib_d2s{i}": f"ib_d2s{i}" for i in range(6)}}),
             diode_load("mvco", "ib_vco")]
    lines += [diode_load(f"md2s{i}", f"ib_d2s{i}") for i in range(6)]
    lines += ["", "* reference leads when the offset is positive"]
    lines += clock_source("ref", "ref", [0.0] * len(offsets))
    lines += clock_source("fb", "fb", offsets)
    lines += ["",
              "* detector, cleared for its first nanosecond",
              "vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)",
              instance(env.netlist, "pfd", "xpfd",
                       {"vdd": "vdd", "vss": "0", "rst": "rst", "ref": "ref", "fb": "fb",
                        "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"}),
              "", "* pump at its code into the held filter nodes"]
    lines += [f"vicp{bit} icp{bit} 0 {{{value}*vdd}}"
              for bit, value in zip(range(len(bits) - 1, -1, -1), bits)]
    lines += [instance(env.netlist, "cpump", "xcp",
                       {"vdd": "vdd", "vss": "0", "en": "vdd", "up": "up", "upb": "upb",
                        "dn": "dn", "dnb": "dnb", "ib": "ib_cp", "vctrl": "vctrl",
                        "vc1": "vctrl", "preset": "0", "plevel": ["0", "0"],
                        "icp": [f"icp{bit}" for bit in range(len(bits) - 1, -1, -1)]}),
              ".param vhold=0.9",
              "vhold vctrl 0 {vhold}"]
    lines += [f"cw_{net} {net} 0 {WIRE_CAP}" for net in ("up", "upb", "dn", "dnb", "ib_cp")]
    return lines


def pump_currents(env, code=ICP_CODE, points=WINDOW_POINTS):
    """Up and dn currents (A) at each vctrl point, from the charge of a 2 ns offset.

    The zero-offset charge of cycles 1 and 3 is taken off, so the overlap and
    any idle current drop out of each figure.
    """
    offsets = (0.0, 0.0, PUMP_OFFSET, 0.0, -PUMP_OFFSET)
    stop = len(offsets) * REF_PERIOD
    control = ["option reltol=1e-4"]
    for index, vctrl in enumerate(points):
        control += [f"alterparam vhold={vctrl:.4f}", "reset",
                    f"tran {TIME_STEP:.3e} {stop:.4e}"]
        for cycle in range(1, len(offsets)):
            control.append(f"meas tran q{cycle}_{index} integ i(vhold) "
                           f"from={cycle * REF_PERIOD:.4e} to={(cycle + 1) * REF_PERIOD:.4e}")
        charges = " ".join(f"$&q{cycle}_{index}" for cycle in range(1, len(offsets)))
        control += [f"echo pump point {index} {charges}", "destroy all"]
    control.append("rusage time")
    text = deck_text("* pump currents for the loop model", env, [],
                     pump_circuit(env, code, offsets), control)
    log, _ = run_ngspice(env.folder / "blocks_pump.cir", text)
    return read_currents(log, points)


def read_currents(log, points):
    up, down = [], []
    for index, vctrl in enumerate(points):
        match = re.search(rf"(?m)^pump point {index} (\S+) (\S+) (\S+) (\S+)\s*$", log)
        if not match:
            raise BenchError(f"the pump run gave no charges at {vctrl} V")
        zero, lead, again, lag = (float(value) for value in match.groups())
        idle = (zero + again) / 2
        up.append((lead - idle) / PUMP_OFFSET)
        down.append((idle - lag) / PUMP_OFFSET)
    for vctrl, i_up, i_down in zip(points, up, down):
        if not (i_up > 0 and i_down > 0):
            raise BenchError(f"the pump gives up {i_up * 1e6:.2f} uA and dn "
                             f"{i_down * 1e6:.2f} uA at {vctrl} V")
    return list(points), up, down


def detector_overlap(env):
    """Time both steering pairs are on (s) at each reference-to-feedback offset.

    The pump's steering pairs are the detector's load, so they stay in.
    """
    offsets = (0.0,) + OVERLAP_OFFSETS
    stop = len(offsets) * REF_PERIOD
    control = ["option reltol=1e-4", f"tran {TIME_STEP / 2:.3e} {stop:.4e}"]
    for cycle in range(1, len(offsets)):
        begin = cycle * REF_PERIOD
        for signal, pair in (("up", "v(up)=v(upb)"), ("dn", "v(dn)=v(dnb)")):
            control += [f"meas tran {signal}on{cycle} when {pair} rise=1 td={begin:.4e}",
                        f"meas tran {signal}off{cycle} when {pair} fall=1 td={begin:.4e}"]
        control.append(f"echo overlap cycle {cycle} $&upon{cycle} $&upoff{cycle} "
                       f"$&dnon{cycle} $&dnoff{cycle}")
    control.append("rusage time")
    text = deck_text("* detector overlap for the loop model", env, [],
                     pump_circuit(env, ICP_CODE, offsets), control)
    log, _ = run_ngspice(env.folder / "blocks_overlap.cir", text)
    return read_overlaps(log)


def read_overlaps(log):
    overlaps = []
    for cycle, offset in enumerate(OVERLAP_OFFSETS, start=1):
        match = re.search(rf"(?m)^overlap cycle {cycle} (\S+) (\S+) (\S+) (\S+)\s*$", log)
        if not match:
            raise BenchError(f"the overlap run gave no crossings in cycle {cycle}")
        up_on, up_off, down_on, down_off = (float(value) for value in match.groups())
        begin, end = cycle * REF_PERIOD, (cycle + 1) * REF_PERIOD
        if not all(begin < t < end for t in (up_on, up_off, down_on, down_off)):
            raise BenchError(f"the steering crossings of cycle {cycle} lie outside it")
        if not (up_on < up_off and down_on < down_off):
            raise BenchError(f"a steering pulse in cycle {cycle} ends before it starts")
        lead = down_on - up_on
        if abs(lead - offset) > 0.2e-9:
            raise BenchError(f"up leads dn by {lead * 1e12:.0f} ps at an offset of "
                             f"{offset * 1e12:.0f} ps")
        overlaps.append(min(up_off, down_off) - max(up_on, down_on))
    if not all(0 < value < 1e-9 for value in overlaps):
        raise BenchError("an overlap is outside 0 to 1 ns: "
                         + ", ".join(f"{value * 1e12:.0f} ps" for value in overlaps))
    return dict(zip(OVERLAP_OFFSETS, overlaps))


# -----------------------------------------------------------------------------
# Filter deck
# -----------------------------------------------------------------------------
def filter_values(env, bias=LOCK_POINT):
    """R, C1 and C2 of the lpf cell from its admittances at bias.

    One copy is driven at vc1 and one at vctrl, the other node held by an
    ammeter.  The current into the held node gives R alone, free of the
    resistor's own capacitance to vss, which goes to the node it hangs on.
    """
    lines = ["* vc1 driven, vctrl held",
             instance(env.netlist, "lpf", "xone", {"vctrl": "held1", "vc1": "drive1", "vss": "0"}),
             f"vdrive1 drive1 0 dc {bias} ac 1",
             f"vheld1 held1 0 dc {bias}",
             "* vctrl driven, vc1 held",
             instance(env.netlist, "lpf", "xtwo", {"vctrl": "drive2", "vc1": "held2", "vss": "0"}),
             f"vdrive2 drive2 0 dc {bias} ac 1",
             f"vheld2 held2 0 dc {bias}"]
    control = []
    for point, frequency in enumerate(LPF_FREQUENCIES):
        control.append(f"ac lin 1 {frequency:.4e} {frequency:.4e}")
        names = []
        for side in ("1", "2"):
            for kind, source in (("drive", f"vdrive{side}"), ("held", f"vheld{side}")):
                for part in ("real", "imag"):
                    names.append(f"{kind}{side}_{part}{point}")
                    control.append(f"let {names[-1]} = {part}(i({source}))")
        control.append(f"echo lpf admittances {point} "
                       + " ".join(f"$&{name}" for name in names))
    control.append("rusage time")
    text = deck_text("* filter values for the loop model", env, [], lines, control)
    log, _ = run_ngspice(env.folder / "blocks_lpf.cir", text)
    return read_filter(log, same_device=not env.mismatch)


def read_filter(log, same_device=True):
    """(R, C1, C2); the two copies must agree on R unless mismatch sets them apart."""
    names = [f"{kind}{side}_{part}" for side in ("1", "2") for kind in ("drive", "held")
             for part in ("real", "imag")]
    readings = []
    for point in range(len(LPF_FREQUENCIES)):
        match = re.search(rf"(?m)^lpf admittances {point} (.*)$", log)
        values = match.group(1).split() if match else []
        if len(values) != len(names):
            raise BenchError(f"the filter run gave no admittances at point {point}")
        try:
            readings.append(dict(zip(names, (float(value) for value in values))))
        except ValueError:
            raise BenchError(f"unreadable admittances at point {point}") from None

    figures = []
    for point, frequency in enumerate(LPF_FREQUENCIES):
        omega = 2 * math.pi * frequency
        # An ammeter's current is positive into its + node, so a driving
        # source reads minus the admittance and a held node plus the transfer.
        reading = readings[point]
        conductance = [reading[f"held{side}_real"] for side in ("1", "2")]
        capacitance = [-reading[f"drive{side}_imag"] / omega for side in ("1", "2")]
        if not all(g > 0 for g in conductance) or not all(c > 0 for c in capacitance):
            raise BenchError(f"the filter admittances at {frequency:.0e} Hz have the wrong sign")
        if same_device and abs(conductance[0] / conductance[1] - 1) > 1e-3:
            raise BenchError("the two copies of the filter show different R")
        figures.append((1 / conductance[0], capacitance[0], capacitance[1]))
    for low_value, high_value in zip(*figures):
        if abs(high_value / low_value - 1) > 0.02:
            raise BenchError("the filter values move by over 2 % from 100 kHz to 1 MHz")
    return figures[-1]


# -----------------------------------------------------------------------------
# Command-line entry
# -----------------------------------------------------------------------------
def loop_blocks(env, code=ICP_CODE):
    """Pump and filter of the loop model at the corner of env."""
    r, c1, c2 = filter_values(env)
    overlaps = detector_overlap(env)
    points, up, down = pump_currents(env, code)
    try:
        polarity = direction.macro_polarity()
    except ValueError as error:
        raise BenchError(str(error)) from None
    pump = pll.Pump(up=up, down=down, overlap=overlaps[0.0], code=code, vctrl=points,
                    polarity=polarity)
    return pump, pll.Filter(r, c1, c2), overlaps


def bench(env, relative_gain=None):
    pump, lpf, overlaps = loop_blocks(env)
    figure("lpf_r_kohm", lpf.r / 1e3)
    figure("lpf_c1_pf", lpf.c1 * 1e12)
    figure("lpf_c2_pf", lpf.c2 * 1e12)
    figure("overlap_ps", pump.overlap * 1e12)
    note("overlap with ref 1 ns ahead and behind: "
         f"{overlaps[1e-9] * 1e12:.1f} and {overlaps[-1e-9] * 1e12:.1f} ps")

    up, down = pump.currents(LOCK_POINT)
    figure("icp_up_ua", up * 1e6)
    figure("icp_dn_ua", down * 1e6)
    for vctrl in WINDOW_POINTS:
        i_up, i_down = pump.currents(vctrl)
        note(f"code {pump.code} at {vctrl:.2f} V: up {i_up * 1e6:.3f} uA, "
             f"dn {i_down * 1e6:.3f} uA")

    if relative_gain is not None:
        for n in (plan.N_MIN, plan.N_MAX):
            f_out = plan.channel(n).f_out_hz
            bandwidth, margin = pll.loop_figures(n, up, down, relative_gain * f_out, f_out,
                                                 lpf.r, lpf.c1, lpf.c2)
            note(f"linear loop at N {n} with {relative_gain:.2f} per V: bandwidth "
                 f"{bandwidth:.3f} MHz, phase margin {margin:.1f} deg")


def main():
    parser = argparse.ArgumentParser(description="block figures for the loop model")
    parser.add_argument("--relative-gain", type=float,
                        help="ring gain Kvco / f_out in 1/V for the linear loop figures")
    args = parser.parse_args()
    benchlib.main(lambda env: bench(env, args.relative_gain))


if __name__ == "__main__":
    sys.exit(main())
