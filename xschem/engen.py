# =============================================================================
# engen.py -- writes engen.sch, the twisted-ring run generator
# =============================================================================
"""Write xschem/engen.sch from the device list below.

Run from the project root with `python3 xschem/engen.py`. The schematic is
generated, so edit this file and run it again rather than the schematic.

Nine TSPC flops on gated tap 2 form a twisted ring, whose eighteen states
give every release count of the plan. run0 leaves through a hand-over flop
on tap 1. run1 and run2 take the ring stage that the k bits pick, through a
hand-over flop on the tap that their clksel setting leads by 2/3 cycle. A
counter on tap 2 also needs a retime flop on tap 1 first, because tap 0
follows tap 2 by only 1/3 cycle. Each hand-over flop sets its sticky run
latch straight from its precharged stage.
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
TARGET = HERE / "engen.sch"

PINS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clk0"), ("ipin", "clk1"),
        ("ipin", "clk2"), ("ipin", "start"), ("ipin", "sel1[1:0]"),
        ("ipin", "sel2[1:0]"), ("ipin", "k1[4:0]"), ("ipin", "k2[4:0]"),
        ("opin", "run0"), ("opin", "run1"), ("opin", "run2")]

RING = 9
devices = []


def pmos(drain, gate, source, width, reason):
    devices.append(("p", drain, gate, source, width, reason))


def nmos(drain, gate, source, width, reason):
    devices.append(("n", drain, gate, source, width, reason))


def inverter(out, inp, reason, p_width=0.84, n_width=0.42):
    pmos(out, inp, "vdd", p_width, reason)
    nmos(out, inp, "vss", n_width, reason)


def nand(out, a, b, stack, reason, p_width=0.84, n_width=0.84):
    pmos(out, a, "vdd", p_width, reason)
    pmos(out, b, "vdd", p_width, reason)
    nmos(out, a, stack, n_width, reason)
    nmos(stack, b, "vss", n_width, reason)


def gate_pair(a, b, on, on_bar, reason, n_width=0.84, p_width=1.26):
    """Transmission gate between a and b, closed while on is high."""
    nmos(a, on, b, n_width, reason)
    pmos(a, on_bar, b, p_width, reason)


def mux(out, low, high, select, select_bar, reason):
    """out follows low while select is 0 and high while select is 1."""
    gate_pair(out, low, select_bar, select, reason)
    gate_pair(out, high, select, select_bar, reason)


def first_stage(name, data, clock, reason, p_width=0.84):
    """Clocked inverter of the data, open while the clock is low."""
    pmos(f"{name}_upper", data, "vdd", p_width, reason)
    pmos(f"{name}_first", clock, f"{name}_upper", p_width, reason)
    nmos(f"{name}_first", data, "vss", 0.42, reason)


def output_stage(name, clock, out, reason, p_width=0.84, n_width=0.52):
    pmos(out, f"{name}_second", "vdd", p_width, reason)
    nmos(out, clock, f"{name}_lower", n_width, reason)
    nmos(f"{name}_lower", f"{name}_second", "vss", n_width, reason)


# -----------------------------------------------------------------------------
# Gated taps
# -----------------------------------------------------------------------------
for tap in range(3):
    nand(f"gated{tap}_bar", f"clk{tap}", "run2_bar", f"gated{tap}_stack",
         "tap load, equal on the three taps", 1.26, 1.26)
inverter("gated2", "gated2_bar", "drives the nine ring flops", 10.08, 5.04)
inverter("gated1", "gated1_bar", "drives three flops and two selects",
         2.52, 1.26)
inverter("gated0", "gated0_bar", "drives two selects", 2.0, 1.0)

# -----------------------------------------------------------------------------
# Twisted ring
# -----------------------------------------------------------------------------
# The even flops hold 0 while start is low because their clock feet share one
# cut that start opens. Each odd flop then reads 0 from the even flop before
# it and holds 1 from the next tap-2 edge on.
for stage in range(RING):
    name = f"ring{stage}"
    data = f"ring{(stage - 1) % RING}"
    first_stage(name, data, "gated2", "ring stage one, minimum size")
    pmos(f"{name}_second", "gated2", "vdd", 0.84, "precharge, minimum size")
    nmos(f"{name}_second", f"{name}_first", f"{name}_foot", 0.84,
         "evaluation, two in series")
    nmos(f"{name}_foot", "gated2",
         "ring_cut" if stage % 2 == 0 else "vss", 0.84,
         "clock foot, two in series")
    output_stage(name, "gated2", name,
                 "output latch, drives the selects, two in series", 1.26, 0.84)
nmos("ring_cut", "start", "vss", 4.2, "reset cut of five flops, wide")

# -----------------------------------------------------------------------------
# Select inverters
# -----------------------------------------------------------------------------
for bus, bit in [("k1", 0), ("k1", 1), ("k2", 0), ("k2", 1), ("k2", 2),
                 ("sel1", 0), ("sel1", 1), ("sel2", 0), ("sel2", 1)]:
    inverter(f"{bus}_{bit}_bar", f"{bus}[{bit}]", "static select, minimum size")

# -----------------------------------------------------------------------------
# Count select of run1, low at stage k1 + 2 of the ring
# -----------------------------------------------------------------------------
# k1 5 and 7 read ring6 and ring8, which rise, and k1 6 and 8 read ring7 and
# ring0, which fall. ring0 is low until the first count, so hand-over 1 and
# retime 1 stay held until run0 is set.
mux("count1_odd", "ring6", "ring8", "k1[1]", "k1_1_bar", "count select, switch of clksel size")
mux("count1_even", "ring0", "ring7", "k1[1]", "k1_1_bar", "count select, switch of clksel size")
inverter("count1_odd_bar", "count1_odd", "brings k1 5 and 7 to falling",
         1.26, 0.64)
mux("count1", "count1_even", "count1_odd_bar", "k1[0]", "k1_0_bar",
    "count select, switch of clksel size")

# -----------------------------------------------------------------------------
# Count select of run2, low at stage k2 + 2 of the ring
# -----------------------------------------------------------------------------
# Even k2 read the second fall of ring2, 4, 6 and 8, odd k2 the second rise of
# ring3, 5 and 7. These are in the released state from reset until the first
# count passes them, so hand-over 2 and retime 2 stay held until run1 is set.
mux("count2_even_low", "ring8", "ring2", "k2[1]", "k2_1_bar", "count select, switch of clksel size")
mux("count2_even_high", "ring4", "ring6", "k2[1]", "k2_1_bar", "count select, switch of clksel size")
mux("count2_even", "count2_even_low", "count2_even_high", "k2[2]",
    "k2_2_bar", "count select, switch of clksel size")
mux("count2_odd_high", "ring5", "ring7", "k2[1]", "k2_1_bar", "count select, switch of clksel size")
mux("count2_odd", "ring3", "count2_odd_high", "k2[2]", "k2_2_bar",
    "count select, switch of clksel size")
inverter("count2_odd_bar", "count2_odd", "brings odd k2 to falling",
         1.26, 0.64)
mux("count2", "count2_even", "count2_odd_bar", "k2[0]", "k2_0_bar",
    "count select, switch of clksel size")

# -----------------------------------------------------------------------------
# Tap-1 clock of the retime flops and hand-over 0
# -----------------------------------------------------------------------------
# A closed transmission gate delays this clock about as much as the hand-over
# selects delay theirs, which gives the count selects the same time.
gate_pair("retime_clock", "gated1", "vdd", "vss",
          "always closed, matches the hand-over selects")

# -----------------------------------------------------------------------------
# Retime flops on gated tap 1, used by a counter on tap 2
# -----------------------------------------------------------------------------
for run, hold in ((1, "run0"), (2, "run1")):
    name = f"retime{run}"
    first_stage(name, f"count{run}", "retime_clock",
                "retime stage one, wide pull-up for the falling count", 1.26)
    pmos(f"{name}_second", "retime_clock", "vdd", 0.84, "precharge, minimum size")
    pmos(f"{name}_second", hold, "vdd", 0.42,
         "reset pull-up, small, the cut stops the fight")
    nmos(f"{name}_second", f"{name}_first", f"{name}_cut", 0.84,
         "evaluation, two in series")
    nmos(f"{name}_cut", hold, "retime_foot", 0.84,
         "hold cut, two in series")
    output_stage(name, "retime_clock", name, "output latch, minimum size")
    inverter(f"{name}_bar", name, "static copy for the bypass, minimum size")

# -----------------------------------------------------------------------------
# Hand-over clocks, tap 1, 2 or 0 for sel 0, 1 or 2
# -----------------------------------------------------------------------------
for run in (1, 2):
    sel = f"sel{run}"
    mux(f"handover{run}_near", "gated1", "gated2", f"{sel}[0]",
        f"{sel}_0_bar", "clock select, matched to clksel")
    mux(f"handover{run}_clock", f"handover{run}_near", "gated0", f"{sel}[1]",
        f"{sel}_1_bar", "clock select, matched to clksel")
    mux(f"handover{run}_data", f"count{run}", f"retime{run}_bar", f"{sel}[1]",
        f"{sel}_1_bar", "retime bypass, switch of clksel size")

# -----------------------------------------------------------------------------
# Hand-over flops and sticky run latches
# -----------------------------------------------------------------------------
# Each latch is set by the falling precharged stage of its hand-over flop, so
# the flop's output stage is not in the release path.
for run, data, clock, hold in ((0, "ring1", "retime_clock", "start"),
                               (1, "handover1_data", "handover1_clock", "run0"),
                               (2, "handover2_data", "handover2_clock", "run1")):
    name = f"handover{run}"
    first_stage(name, data, clock,
                "hand-over stage one, wide pull-up for the falling data", 1.26)
    pmos(f"{name}_second", clock, "vdd", 1.26, "precharge, drives the latch")
    pmos(f"{name}_second", hold, "vdd", 0.42, "reset pull-up, small, the cut stops the fight")
    nmos(f"{name}_second", f"{name}_first", f"{name}_cut", 1.26,
         "evaluation, sets the latch fast")
    if run == 0:
        nmos(f"{name}_cut", hold, "retime_foot", 1.26, "reset cut, as wide as the evaluation")
    else:
        nmos(f"{name}_cut", hold, f"{name}_foot", 1.26, "hold cut, as wide as the evaluation")
        nmos(f"{name}_foot", clock, "vss", 1.26, "clock foot, as wide as the evaluation")
    # run = NAND(second, run_bar), run_bar = NAND(start, run)
    nand(f"run{run}", f"{name}_second", f"run{run}_bar", f"run{run}_stack",
         "sticky run latch, fast set into the counter", 4.0, 2.52)
    nand(f"run{run}_bar", "start", f"run{run}", f"run{run}_bar_stack",
         "sticky run latch, reset by start, small")
nmos("retime_foot", "retime_clock", "vss", 2.52, "clock foot of three flops, wide")


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------
DEVICE_ATTRIBUTES = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0\n")


def width_text(width):
    return f"{width:g}"


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}",
             "V {}", "S {}", "E {}",
             "T {Generated by xschem/engen.py, edit that file and run it} "
             "-300 -1100 0 0 0.3 0.3 {}"]
    for index, (kind, label) in enumerate(PINS, start=1):
        lines.append(f"C {{{kind}.sym}} -300 {-1000 + 20 * (index - 1)} 0 0 "
                     f"{{name=p{index} lab={label}}}")
    label = 0
    for index, (kind, drain, gate, source, width, reason) in \
            enumerate(devices, start=1):
        x = 100 + 1200 * ((index - 1) // 40)
        y = -1000 + 180 * ((index - 1) % 40)
        model = "pfet_01v8" if kind == "p" else "nfet_01v8"
        body = "vdd" if kind == "p" else "vss"
        top, bottom = (source, drain) if kind == "p" else (drain, source)
        lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                     f"{{name=M{index} L=0.15 W={width_text(width)} "
                     f"nf=1 mult=1\n{DEVICE_ATTRIBUTES}"
                     f"model={model} spiceprefix=X}}")
        for dx, dy, flip, net in ((20, -30, 1, top), (20, 30, 1, bottom),
                                  (-20, 0, 0, gate), (20, 0, 1, body)):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                         f"{{name=l{label} lab={net}}}")
        lines.append(f"T {{{reason}}} {x + 150} {y - 10} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    TARGET.write_text(schematic())
    print(f"{TARGET.name}: {len(devices)} MOSFETs")
