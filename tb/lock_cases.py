# =============================================================================
# lock_cases.py -- cold lock and relock runs around the measured plant
# =============================================================================

import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge
from cocotb.utils import get_sim_time

from plant import Plant
from test_jm_ctrl import ADDR_N, PERIOD_PS, begin

PARAMETERS = "JM_PLANT"
TRACES     = "JM_TRACES"

# Cycles allowed for the lock flag, and cycles run on past it, so that every
# run goes well beyond the settling criterion of settling.py
COLD_CYCLES   = 2000
RELOCK_CYCLES = 1000
PAST_LOCK     = 600

CHANNELS = list(range(16, 25))


def plant():
    return Plant.from_file(os.environ[PARAMETERS])


def save(name, record):
    folder = Path(os.environ[TRACES])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(record) + "\n")


async def segment(bench, n, limit):
    """Write N, run until lock and PAST_LOCK cycles on: the trace from the write."""
    await FallingEdge(bench.dut.clk_ref)
    written_ps = get_sim_time("ps") + PERIOD_PS // 2
    first = len(bench.trace)
    await bench.write(ADDR_N, n)
    taken = await bench.until(lambda s: s["lock"], limit)
    await bench.wait(PAST_LOCK)
    samples = bench.trace[first:]
    return {
        "n": n,
        "written_s": written_ps * 1e-12,
        "times_s": [t * 1e-12 for t, _ in samples],
        "errors_s": [None if math.isnan(error) else error for _, error in samples],
        "lock_cycles": taken,
        "band": bench.history[-1][1]["band"],
        "vctrl": bench.plant.vctrl,
        "misses": list(bench.misses),
    }


@cocotb.test(timeout_time=2000, timeout_unit="us")
@cocotb.parametrize(n=CHANNELS)
async def cold(dut, n):
    bench = await begin(dut, plant=plant())
    save(f"cold_{n}", await segment(bench, n, COLD_CYCLES))


@cocotb.test(timeout_time=4000, timeout_unit="us")
@cocotb.parametrize(direction=["up", "down"])
async def relock(dut, direction):
    # Each one-step change starts from the loop that the one before left
    # locked, from a cold lock at the end of the range.
    order = CHANNELS if direction == "up" else CHANNELS[::-1]
    bench = await begin(dut, plant=plant())
    record = await segment(bench, order[0], COLD_CYCLES)
    save(f"start_{direction}", record)
    for previous, n in zip(order, order[1:]):
        record = await segment(bench, n, RELOCK_CYCLES)
        record["from"] = previous
        save(f"relock_{previous}_{n}", record)
