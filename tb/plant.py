# =============================================================================
# plant.py -- loop model as the controller's plant
# =============================================================================

import csv
import json
import math
import sys
from collections import deque
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import direction, loopfilter, pll  # noqa: E402

BAND_TABLE = ROOT / "tb" / "bands_tt.csv"
BANDS      = 16

# Pump at code 13 (pump bench, tt) and the detector's overlap (113 to 193 ps
# over corners in the pfd bench)
PUMP_CODE    = 13
PUMP_CURRENT = PUMP_CODE * loopfilter.ICP_STEP
OVERLAP      = 150e-12

# Start to first merged edge, assumed N + 3 VCO cycles.  The model starts
# its counters on the first reference edge after it sees div_start, one
# period after the edge that raised it, so it takes the latency less N.
# A measured latency is given less one reference period instead, which
# keeps the first edge at its own time on the channel's frequency.
DIVIDER_LATENCY = 3

# plevel code to preset level as a fraction of VDD
LEVELS = {0b00: 1 / 2, 0b01: 1 / 3, 0b10: 2 / 3}


class PlantError(Exception):
    pass


# -----------------------------------------------------------------------------
# Band table
# -----------------------------------------------------------------------------
def read_bands(path=BAND_TABLE, scale=1.0):
    """{band: ((vctrl_low, vctrl_high), (hz_low, hz_high))} from the table."""
    path = Path(path)
    if not path.is_file():
        raise PlantError(f"no band table at {path}")
    rows = [line for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(rows)
    expected = ["band", "vctrl_low_v", "mhz_low", "vctrl_high_v", "mhz_high"]
    if reader.fieldnames != expected:
        raise PlantError(f"{path} has columns {reader.fieldnames}, not {expected}")

    table = {}
    for row in reader:
        try:
            band = int(row["band"])
            values = [float(row[name]) for name in expected[1:]]
        except (TypeError, ValueError):
            raise PlantError(f"{path}: unreadable row {row}") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise PlantError(f"{path}: band {band} holds a value that is not positive")
        if band in table or not 0 <= band < BANDS:
            raise PlantError(f"{path}: band {band} is repeated or out of range")
        low_v, low_mhz, high_v, high_mhz = values
        table[band] = ((low_v, high_v), (low_mhz * 1e6 * scale, high_mhz * 1e6 * scale))

    if sorted(table) != list(range(BANDS)):
        raise PlantError(f"{path} holds {len(table)} of {BANDS} bands")
    centres = [sum(table[band][1]) / 2 for band in range(BANDS)]
    if any(later >= earlier for earlier, later in zip(centres, centres[1:])):
        raise PlantError(f"{path}: the bands do not slow from band 0 to band 15")
    return table


# -----------------------------------------------------------------------------
# Measured parameters
# -----------------------------------------------------------------------------
def write_parameters(path, bands, pump, lpf, latency, vdd):
    """Parameter file of a plant: band table path, pump, filter, latency by N."""
    points, up, down = pump._table
    record = {
        "bands": str(bands),
        "pump": {"vctrl": [float(v) for v in points], "up": [float(i) for i in up],
                 "down": [float(i) for i in down], "overlap": float(pump.overlap),
                 "code": int(pump.code), "polarity": int(pump.polarity)},
        "filter": {"r": float(lpf.r), "c1": float(lpf.c1), "c2": float(lpf.c2)},
        "latency": {str(n): float(cycles) for n, cycles in latency.items()},
        "vdd": float(vdd),
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_parameters(path):
    """Keyword arguments of Plant from a parameter file."""
    path = Path(path)
    if not path.is_file():
        raise PlantError(f"no plant parameters at {path}")
    try:
        record = json.loads(path.read_text())
        pump = record["pump"]
        lpf = record["filter"]
        latency = {int(n): float(cycles) for n, cycles in record["latency"].items()}
        return {
            "path": Path(record["bands"]),
            "pump": pll.Pump(up=pump["up"], down=pump["down"], overlap=pump["overlap"],
                             code=pump["code"], vctrl=pump["vctrl"],
                             polarity=pump["polarity"]),
            "lpf": pll.Filter(r=lpf["r"], c1=lpf["c1"], c2=lpf["c2"]),
            "divider": pll.Divider(latency=latency),
            "vdd": float(record["vdd"]),
        }
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise PlantError(f"{path}: unreadable plant parameters ({error})") from None


# -----------------------------------------------------------------------------
# Macro around the loop model
# -----------------------------------------------------------------------------
@dataclass
class Outputs:
    """Controller outputs that the macro takes, as sampled once a cycle."""

    en: int
    preset: int
    plevel: int
    pump_en: int
    pfd_rst: int
    div_start: int
    n: int
    band: int
    icp: int


class Plant:
    """Turns the controller's outputs into the feedback edges of each cycle.

    Without pump, lpf or divider the plant takes the fixed tt values above.
    """

    def __init__(self, scale=1.0, path=BAND_TABLE, pump=None, lpf=None, divider=None,
                 vdd=pll.VDD):
        self.ring = pll.Ring(read_bands(path, scale))
        if pump is None:
            pump = pll.Pump(up=PUMP_CURRENT, down=PUMP_CURRENT, overlap=OVERLAP,
                            code=PUMP_CODE, polarity=direction.macro_polarity())
        if lpf is None:
            lpf = pll.Filter(r=loopfilter.LPF_R, c1=loopfilter.LPF_C1, c2=loopfilter.LPF_C2)
        if divider is None:
            divider = pll.Divider(latency=DIVIDER_LATENCY)
        try:
            self.loop = pll.EdgeLoop(self.ring, pump, lpf, divider, vdd=vdd)
        except ValueError as error:
            raise PlantError(str(error)) from None
        self.stopped = False
        self.errors = deque(maxlen=64)

    @classmethod
    def from_file(cls, path):
        """Plant from a parameter file that a bench wrote (see write_parameters)."""
        return cls(**read_parameters(path))

    def controls(self, outputs):
        if outputs.plevel not in LEVELS:
            raise PlantError(f"plevel {outputs.plevel:02b} is not a preset level")
        return pll.Controls(
            band=outputs.band,
            n=outputs.n,
            pump=bool(outputs.pump_en and not outputs.pfd_rst),
            preset=bool(outputs.preset),
            level=LEVELS[outputs.plevel],
            counters=bool(outputs.en and outputs.div_start),
            icp=outputs.icp)

    def step(self, outputs):
        """Feedback edge times of the next cycle, reference edge k at k T_ref."""
        cycle = self.loop.cycle
        edges = self.loop.step(self.controls(outputs))
        if len(edges) == 1:
            self.errors.append(edges[0] - (cycle * pll.REF_PERIOD + self.loop.ref_shift))
        else:
            self.errors.append(math.nan)
        return [] if self.stopped else list(edges)

    def phase_error(self, cycles):
        """Mean fb minus ref (s) over the last cycles, nan unless one edge each."""
        recent = list(self.errors)[-cycles:]
        if len(recent) < cycles or any(math.isnan(error) for error in recent):
            return math.nan
        return sum(recent) / cycles

    @property
    def vctrl(self):
        return self.loop.vctrl

    def reaches(self, band, hz):
        """True when band runs at hz somewhere in W."""
        return 0.6 <= self.ring.tune(band, hz) <= 1.2
