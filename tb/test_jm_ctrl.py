# =============================================================================
# test_jm_ctrl.py -- controller cases closed around the loop model
# =============================================================================

from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import plant
from plant import Outputs, Plant
from model import direction, plan, pll

PERIOD_PS   = 10_000
FB_WIDTH_PS = 1_500

ADDR_N, ADDR_CONTROL, ADDR_STATUS, ADDR_BAND = 0x00, 0x01, 0x02, 0x03
ERROR_BIT = 0x08

PUMP_TABLE = {n: 13 for n in range(16, 25)}

OUTPUTS = ["rdata", "en", "preset", "plevel", "pump_en", "pfd_rst", "div_start", "n",
           "sel1", "sel2", "k1", "k2", "band", "icp", "lock", "cal_done", "cal_fail"]
CODES   = ["n", "sel1", "sel2", "k1", "k2"]

# Reference cycles allowed for each flag
COLD_LOCK_CYCLES   = 2000
RELOCK_CYCLES      = 1000
CAL_FAIL_CYCLES    = 1500
LOSS_CYCLES        = 2 * (128 + 40)
HOLD_LIMIT_CYCLES  = 4

# Phase in lock: the static phase error limit of the specification
PHASE_CYCLES = 32
PHASE_LIMIT  = 150e-12

RESET_VALUES = {"en": 0, "preset": 1, "plevel": 0, "pump_en": 0, "pfd_rst": 1,
                "div_start": 0, "n": 24, "band": 8, "lock": 0, "cal_done": 0,
                "cal_fail": 0}


# -----------------------------------------------------------------------------
# Bench around the controller
# -----------------------------------------------------------------------------
class Bench:
    def __init__(self, dut, scale=1.0, plant=None):
        self.dut = dut
        self.plant = Plant(scale) if plant is None else plant
        self.misses = []
        self.history = []
        self.trace = []
        self.cycle = 0
        self.previous = None

    def check(self, condition, text):
        if not condition:
            self.misses.append(f"cycle {self.cycle}: {text}")
            self.dut._log.error(text)
        return condition

    def finish(self):
        assert not self.misses, "; ".join(self.misses[:8])

    # -------------------------------------------------------------------------
    # Start and reset
    # -------------------------------------------------------------------------
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0
        Clock(dut.clk_ref, PERIOD_PS, unit="ps").start()
        cocotb.start_soon(self._macro())
        cocotb.start_soon(self._monitor())
        await self.reset()

    async def reset(self, cycles=4):
        await FallingEdge(self.dut.clk_ref)
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await FallingEdge(self.dut.clk_ref)
        self.dut.rst_n.value = 1
        await self.wait(3)

    # -------------------------------------------------------------------------
    # Macro: loop model stepped on every falling reference edge
    # -------------------------------------------------------------------------
    async def _macro(self):
        while True:
            await FallingEdge(self.dut.clk_ref)
            now = get_sim_time("ps")
            # Model cycle k spans k T - T/2 to k T + T/2, so this call covers
            # the half period up to the next rising edge and the one after.
            origin = now + PERIOD_PS // 2 - self.plant.loop.cycle * PERIOD_PS
            outputs = self.outputs()
            edges = self.plant.step(outputs)
            self.trace.append((now + PERIOD_PS // 2, self.plant.errors[-1]))
            for edge in edges:
                rise = origin + round(edge * 1e12)
                cocotb.start_soon(self._pulse(max(rise - now, 1)))

    async def _pulse(self, delay_ps):
        await Timer(delay_ps, unit="ps")
        self.dut.fb.value = 1
        await Timer(FB_WIDTH_PS, unit="ps")
        self.dut.fb.value = 0

    def outputs(self):
        # An unknown output reads as the macro switched off
        values = self.values()
        if values is None:
            values = dict(RESET_VALUES, icp=PUMP_TABLE[24])
        return Outputs(**{name: values[name] for name in
                          ("en", "preset", "plevel", "pump_en", "pfd_rst", "div_start",
                           "n", "band", "icp")})

    def values(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                return None
            values[name] = int(value)
        return values

    # -------------------------------------------------------------------------
    # Monitor: rules that hold in every cycle of every case
    # -------------------------------------------------------------------------
    async def _monitor(self):
        while True:
            await RisingEdge(self.dut.clk_ref)
            await ReadOnly()
            self.cycle += 1
            sample = self.values()
            if not self.check(sample is not None, "an output is X or Z"):
                continue
            self.history.append((self.cycle, sample))
            self._rules(sample, not int(self.dut.rst_n.value))
            self.previous = sample

    def _rules(self, s, in_reset):
        check = self.check
        check(16 <= s["n"] <= 24, f"n = {s['n']} is not a channel")
        if 16 <= s["n"] <= 24:
            chan = plan.channel(s["n"])
            check((s["sel1"], s["sel2"], s["k1"], s["k2"]) ==
                  (chan.sel1, chan.sel2, chan.k1, chan.k2),
                  f"sel and k do not follow N = {s['n']}")
            check(s["icp"] == PUMP_TABLE[s["n"]], f"icp {s['icp']} at N = {s['n']}")
        check(s["plevel"] != 3, "plevel 11 is no preset level")
        if s["pump_en"]:
            check(s["en"] and not s["preset"], "pump enabled with the preset on or the macro off")
        if not s["pfd_rst"]:
            check(s["pump_en"] and s["div_start"], "pfd released with the pump off or the counters held")
        if s["lock"]:
            check(s["pump_en"] and s["cal_done"] and not s["cal_fail"],
                  "lock without a running, calibrated loop")
        if s["cal_fail"]:
            check(not s["lock"] and not s["pump_en"], "cal_fail with lock or the pump on")
        # Reset clears the codes and div_start together, so it is left out
        p = self.previous
        if p is not None and in_reset:
            pass
        elif p is not None and any(p[name] != s[name] for name in CODES):
            check(not p["div_start"] and not s["div_start"],
                  "divider codes changed while the counters ran")

    # -------------------------------------------------------------------------
    # Register port and waits
    # -------------------------------------------------------------------------
    async def write(self, addr, data):
        await FallingEdge(self.dut.clk_ref)
        self.dut.addr.value = addr
        self.dut.wdata.value = data
        self.dut.we.value = 1
        await FallingEdge(self.dut.clk_ref)
        self.dut.we.value = 0
        self.dut.addr.value = ADDR_STATUS
        return self.cycle

    async def read(self, addr):
        await FallingEdge(self.dut.clk_ref)
        self.dut.addr.value = addr
        await Timer(1, unit="ps")
        value = int(self.dut.rdata.value)
        self.dut.addr.value = ADDR_STATUS
        return value

    async def wait(self, cycles):
        for _ in range(cycles):
            await RisingEdge(self.dut.clk_ref)

    async def until(self, predicate, limit):
        """Cycles until predicate holds on a sample, or None past limit."""
        first = self.cycle
        while self.cycle - first < limit:
            await RisingEdge(self.dut.clk_ref)
            await ReadOnly()
            if self.history and self.history[-1][0] == self.cycle and predicate(self.history[-1][1]):
                return self.cycle - first
        return None

    def since(self, cycle):
        return [s for c, s in self.history if c > cycle]

    def search_log(self, written, taken, text):
        """Bands and plevels until the pump is enabled, with the cycles taken."""
        steps = []
        for s in self.since(written):
            if s["pump_en"]:
                break
            steps.append((s["band"], s["plevel"]))
        self.dut._log.info("%s: pump enabled after %d cycles, lock after %s cycles",
                           text, len(steps) + 1, taken)
        return steps

    # -------------------------------------------------------------------------
    # Shared steps
    # -------------------------------------------------------------------------
    async def cold_lock(self, n):
        written = await self.write(ADDR_N, n)
        taken = await self.until(lambda s: s["lock"], COLD_LOCK_CYCLES)
        if not self.check(taken is not None, f"no lock at N = {n} within {COLD_LOCK_CYCLES} cycles"):
            return None
        samples = self.since(written)
        first = samples[0]
        self.check(first["en"] and first["preset"] and not first["pump_en"] and first["pfd_rst"],
                   "start-up did not enable the macro with the preset on and the pump off")
        released = [s for s in samples if s["div_start"]]
        self.check(released and released[0]["n"] == n and released[0]["preset"]
                   and not released[0]["pump_en"],
                   "dividers not released at the target N before the pump")
        self.check_band(n)
        self.dut._log.info("N = %d locked in %d cycles on band %d at vctrl %.3f V",
                           n, taken, self.history[-1][1]["band"], self.plant.vctrl)
        return taken

    def check_band(self, n):
        last = self.history[-1][1]
        band = last["band"]
        f_out = plan.channel(n).f_out_hz
        self.check(last["n"] == n, f"dividers at N = {last['n']}, not {n}")
        self.check(self.plant.reaches(band, f_out),
                   f"band {band} cannot reach {f_out / 1e6:.1f} MHz within W")

    def check_channel(self, n):
        last = self.history[-1][1]
        ring = self.plant.ring.frequency(last["band"], self.plant.vctrl)
        f_out = plan.channel(n).f_out_hz
        self.check(abs(ring / f_out - 1) < 0.002,
                   f"ring at {ring / 1e6:.2f} MHz in lock, channel {f_out / 1e6:.2f} MHz")
        error = self.plant.phase_error(PHASE_CYCLES)
        self.dut._log.info("N = %d in lock: ring %.2f MHz, mean phase error %.1f ps",
                           n, ring / 1e6, error * 1e12)
        self.check(abs(error) < PHASE_LIMIT,
                   f"mean phase error {error * 1e12:.0f} ps over {PHASE_CYCLES} cycles in lock")

    async def hold_lock(self, cycles, n):
        mark = self.cycle
        await self.wait(cycles)
        self.check(all(s["lock"] for s in self.since(mark)), "lock dropped while held")
        self.check(0.6 <= self.plant.vctrl <= 1.2, f"vctrl {self.plant.vctrl:.3f} V outside W")
        self.check_channel(n)

    async def relock(self, start, target):
        await self.cold_lock(start)
        await self.hold_lock(300, start)
        band = self.history[-1][1]["band"]
        written = await self.write(ADDR_N, target)
        taken = await self.until(lambda s: s["lock"], RELOCK_CYCLES)
        self.check(taken is not None, f"no relock {start} to {target} within {RELOCK_CYCLES} cycles")
        samples = self.since(written)
        self.check(not samples[0]["lock"] and not samples[0]["pump_en"] and samples[0]["pfd_rst"]
                   and samples[0]["preset"], "a write of N did not stop the pump and clear lock")
        held = 0
        for s in samples:
            if s["div_start"]:
                break
            held += 1
        self.check(held <= HOLD_LIMIT_CYCLES, f"counters held {held} cycles on a write of N")
        before_pump = [band for band, _ in self.search_log(written, taken, f"relock {start} to {target}")]
        self.check(all(abs(b - band) <= 2 for b in before_pump),
                   f"a one-step change left bands {band} +- 2: {sorted(set(before_pump))}")
        self.check(len(set(before_pump)) <= 3, f"more than two band moves: {sorted(set(before_pump))}")
        self.check_band(target)
        if taken is not None:
            await self.hold_lock(300, target)


async def begin(dut, scale=1.0, plant=None):
    bench = Bench(dut, scale, plant)
    await bench.start()
    return bench


# -----------------------------------------------------------------------------
# Cold lock
# -----------------------------------------------------------------------------
@cocotb.test(timeout_time=400, timeout_unit="us")
@cocotb.parametrize(n=[16, 20, 24])
async def cold_lock(dut, n):
    bench = await begin(dut)
    await bench.cold_lock(n)
    await bench.hold_lock(600, n)
    bench.check(not any(s["cal_fail"] for _, s in bench.history), "cal_fail on a good ring")
    bench.finish()


# -----------------------------------------------------------------------------
# Relock after one-step changes at both ends, and a write from 16 to 24
# -----------------------------------------------------------------------------
@cocotb.test(timeout_time=400, timeout_unit="us")
@cocotb.parametrize((("start", "target"), [(16, 17), (17, 16), (23, 24), (24, 23)]))
async def relock(dut, start, target):
    bench = await begin(dut)
    await bench.relock(start, target)
    bench.finish()


@cocotb.test(timeout_time=400, timeout_unit="us")
async def write_16_to_24(dut):
    bench = await begin(dut)
    await bench.cold_lock(16)
    await bench.hold_lock(300, 16)
    written = await bench.write(ADDR_N, 24)
    taken = await bench.until(lambda s: s["lock"], COLD_LOCK_CYCLES)
    bench.check(taken is not None, "no lock after the write from 16 to 24")
    before_pump = [band for band, _ in bench.search_log(written, taken, "write 16 to 24")]
    bench.check(8 in before_pump and len(set(before_pump)) >= 5,
                f"no full search before the pump: bands {sorted(set(before_pump))}")
    bench.check_band(24)
    await bench.hold_lock(300, 24)
    bench.finish()


# -----------------------------------------------------------------------------
# Calibration at and past the range ends
# -----------------------------------------------------------------------------
@cocotb.test(timeout_time=400, timeout_unit="us")
async def ring_too_slow_fails(dut):
    # At 0.65 of the tt ring, band 0 reaches 712 MHz at the top of W
    bench = await begin(dut, scale=0.685)
    await bench.write(ADDR_N, 24)
    taken = await bench.until(lambda s: s["cal_fail"], CAL_FAIL_CYCLES)
    bench.check(taken is not None, "no cal_fail on a ring that no band brings to 800 MHz")
    await bench.wait(800)
    bench.check(all(s["cal_fail"] for s in bench.since(bench.cycle - 700)), "cal_fail did not stay")
    bench.check(any(s["band"] == 0 and s["plevel"] == 0b10 for _, s in bench.history),
                "no range-end count of band 0 at the top of W")
    bench.check(not any(s["lock"] for _, s in bench.history), "lock asserted on a failed calibration")
    bench.check(not any(s["pump_en"] for _, s in bench.history), "pump enabled on a failed calibration")
    status = await bench.read(ADDR_STATUS)
    bench.check(status & 0x07 == 0x04, f"status {status:#04x} after a failed calibration")
    bench.finish()


@cocotb.test(timeout_time=400, timeout_unit="us")
async def range_end_locks(dut):
    # At 0.844 of the tt ring, 800 MHz needs band 0 above VDD/2
    bench = await begin(dut, scale=0.844)
    await bench.cold_lock(24)
    bench.check(bench.history[-1][1]["band"] == 0, "the range-end channel is not on band 0")
    bench.check(any(s["band"] == 0 and s["plevel"] == 0b10 and s["preset"] for _, s in bench.history),
                "no range-end count of band 0 at the top of W")
    await bench.hold_lock(600, 24)
    bench.check(bench.plant.vctrl > 0.9, f"vctrl {bench.plant.vctrl:.3f} V, not above VDD/2")
    bench.check(not any(s["cal_fail"] for _, s in bench.history), "cal_fail on a channel the ring covers")
    bench.finish()


@cocotb.test(timeout_time=400, timeout_unit="us")
@cocotb.parametrize((("scale", "level"), [(0.844, 0b00), (0.76, 0b10)]))
async def range_end_restart_level(dut, scale, level):
    # Band 0 counts 61 at VDD/2 and 73 at the top of W for 766.7 MHz at 0.844 of
    # the tt ring, and 55 and 66 at 0.76: the loop starts from the nearer.
    bench = await begin(dut, scale=scale)
    written = await bench.write(ADDR_N, 23)
    taken = await bench.until(lambda s: s["lock"], COLD_LOCK_CYCLES)
    bench.check(taken is not None, f"no lock at N = 23 with the ring at {scale} of tt")
    samples = bench.since(written)
    bench.check(any(s["band"] == 0 and s["plevel"] == 0b10 and s["preset"] for s in samples),
                "no range-end count of band 0 at the top of W")
    pumped = next((s for s in samples if s["pump_en"]), None)
    bench.check(pumped is not None and pumped["plevel"] == level,
                f"the loop started from preset level {pumped and pumped['plevel']:02b}, "
                f"not {level:02b}")
    await bench.hold_lock(300, 23)
    bench.finish()


@cocotb.test(timeout_time=400, timeout_unit="us")
async def relock_at_range_end(dut):
    # At 0.844 of the tt ring, 766.7 and 800 MHz both lie in band 0 above VDD/2,
    # so the relock count finds band 0 slow with no faster band to move to.
    bench = await begin(dut, scale=0.844)
    await bench.cold_lock(23)
    await bench.hold_lock(300, 23)
    written = await bench.write(ADDR_N, 24)
    taken = await bench.until(lambda s: s["lock"], RELOCK_CYCLES)
    bench.check(taken is not None, "no lock after the relock at the range end")
    before_pump = bench.search_log(written, taken, "relock 23 to 24 at the range end")
    bench.check((0, 0b10) in before_pump, "no range-end count of band 0 at the top of W")
    bench.check(all(band == 0 for band, _ in before_pump),
                f"the relock left band 0: {sorted(set(before_pump))}")
    bench.check_band(24)
    await bench.hold_lock(300, 24)
    bench.finish()


@cocotb.test(timeout_time=400, timeout_unit="us")
async def relock_at_slow_end(dut):
    # At 1.42 of the tt ring, 533.3 and 566.7 MHz both lie in band 15, and
    # 533.3 MHz below VDD/2
    bench = await begin(dut, scale=1.42)
    await bench.cold_lock(17)
    bench.check(bench.history[-1][1]["band"] == 15, "channel 17 is not on band 15")
    await bench.hold_lock(300, 17)
    written = await bench.write(ADDR_N, 16)
    taken = await bench.until(lambda s: s["lock"], RELOCK_CYCLES)
    bench.check(taken is not None, "no lock after the relock at the slow end")
    before_pump = bench.search_log(written, taken, "relock 17 to 16 at the slow end")
    bench.check((15, 0b01) in before_pump, "no range-end count of band 15 at the bottom of W")
    bench.check(all(band == 15 for band, _ in before_pump),
                f"the relock left band 15: {sorted(set(before_pump))}")
    bench.check_band(16)
    await bench.hold_lock(300, 16)
    bench.check(bench.plant.vctrl < 0.9, f"vctrl {bench.plant.vctrl:.3f} V, not below VDD/2")
    bench.finish()


@cocotb.test(timeout_time=400, timeout_unit="us")
async def relock_past_range_end_fails(dut):
    # At 0.76 of the tt ring, band 0 reaches 790 MHz at the top of W: 766.7 MHz
    # locks and 800 MHz cannot.
    bench = await begin(dut, scale=0.76)
    await bench.cold_lock(23)
    await bench.hold_lock(300, 23)
    mark = await bench.write(ADDR_N, 24)
    taken = await bench.until(lambda s: s["cal_fail"], RELOCK_CYCLES)
    bench.check(taken is not None, "no cal_fail when the new channel lies past band 0")
    samples = bench.since(mark)
    bench.check(any(s["band"] == 0 and s["plevel"] == 0b10 and s["preset"] for s in samples),
                "no range-end count of band 0 at the top of W")
    bench.check(all(s["band"] == 0 for s in samples), "the relock searched other bands")
    bench.check(not any(s["lock"] or s["pump_en"] for s in samples[1:]),
                "lock or pump on after the relock failed")
    bench.finish()


@cocotb.test(timeout_time=400, timeout_unit="us")
async def relock_skips_counts(dut):
    # Band 3 at VDD/2 counts 66 at N = 22, which puts 23 within three counts
    # of the window: the relock presets vctrl and restarts without counting.
    bench = await begin(dut)
    await bench.cold_lock(22)
    await bench.hold_lock(300, 22)
    band = bench.history[-1][1]["band"]
    written = await bench.write(ADDR_N, 23)
    taken = await bench.until(lambda s: s["lock"], RELOCK_CYCLES)
    bench.check(taken is not None, "no lock after a relock well inside the band")
    samples = bench.since(written)
    before_pump = bench.search_log(written, taken, "relock 22 to 23 inside the band")
    bench.check(all(step == (band, 0b00) for step in before_pump),
                f"the relock moved off band {band} at VDD/2: {sorted(set(before_pump))}")
    pumped = next((index for index, s in enumerate(samples) if s["pump_en"]), None)
    bench.check(pumped is not None and pumped <= HOLD_LIMIT_CYCLES + 30,
                f"pump enabled {pumped} cycles after the write, no count expected")
    bench.check_band(23)
    await bench.hold_lock(300, 23)
    bench.finish()


# -----------------------------------------------------------------------------
# Feedback stopped
# -----------------------------------------------------------------------------
@cocotb.test(timeout_time=400, timeout_unit="us")
async def fb_stopped_in_search(dut):
    bench = await begin(dut)
    await bench.write(ADDR_N, 20)
    await bench.wait(200)
    bench.plant.stopped = True
    taken = await bench.until(lambda s: s["cal_fail"], CAL_FAIL_CYCLES)
    bench.check(taken is not None, "the search hung with fb stopped")
    bench.check(not any(s["lock"] for _, s in bench.history), "lock asserted with fb stopped")
    bench.plant.stopped = False
    await bench.cold_lock(20)
    bench.finish()


@cocotb.test(timeout_time=400, timeout_unit="us")
async def fb_stopped_in_lock(dut):
    bench = await begin(dut)
    await bench.cold_lock(20)
    await bench.hold_lock(300, 20)
    band = bench.history[-1][1]["band"]

    # Without auto-relock the flag drops and the loop stays on
    bench.plant.stopped = True
    taken = await bench.until(lambda s: not s["lock"], LOSS_CYCLES)
    bench.check(taken is not None, "lock stayed with fb stopped")
    await bench.wait(300)
    last = bench.history[-1][1]
    bench.check(last["pump_en"] and last["band"] == band and not last["lock"],
                "loss of lock without auto-relock changed the loop")
    bench.plant.stopped = False
    again = await bench.until(lambda s: s["lock"], RELOCK_CYCLES)
    bench.check(again is not None, "lock not declared again once fb returned")

    # With auto-relock a new search runs, and fails while fb is stopped
    await bench.write(ADDR_CONTROL, 0x01)
    await bench.hold_lock(300, 20)
    bench.plant.stopped = True
    mark = bench.cycle
    taken = await bench.until(lambda s: not s["lock"], LOSS_CYCLES)
    bench.check(taken is not None, "lock stayed with fb stopped and auto-relock on")
    failed = await bench.until(lambda s: s["cal_fail"], CAL_FAIL_CYCLES + 100)
    bench.check(failed is not None, "no search ending in cal_fail after the loss of lock")
    samples = bench.since(mark)
    bench.check(any(s["band"] == 8 and not s["pump_en"] for s in samples),
                "no search after the loss of lock")
    bench.check(not any(s["lock"] for s in samples[taken + 1:]), "lock asserted again with fb stopped")
    bench.finish()


# -----------------------------------------------------------------------------
# Register block
# -----------------------------------------------------------------------------
@cocotb.test(timeout_time=400, timeout_unit="us")
async def invalid_n_refused(dut):
    bench = await begin(dut)
    await bench.cold_lock(20)
    await bench.hold_lock(300, 20)
    fixed = ("en", "preset", "plevel", "pump_en", "pfd_rst", "div_start", "n", "band", "lock")
    for value in (0, 15, 25, 31):
        before = dict(bench.history[-1][1])
        mark = await bench.write(ADDR_N, value)
        await bench.wait(40)
        status = await bench.read(ADDR_STATUS)
        bench.check(status & ERROR_BIT, f"no error bit after a write of N = {value}")
        bench.check(await bench.read(ADDR_N) == 20, f"a write of N = {value} changed N")
        for s in bench.since(mark):
            changed = [name for name in fixed if s[name] != before[name]]
            if not bench.check(not changed, f"a write of N = {value} changed {changed}"):
                break
        await bench.write(ADDR_STATUS, ERROR_BIT)
        status = await bench.read(ADDR_STATUS)
        bench.check(not status & ERROR_BIT, "the error bit did not clear")
    bench.finish()


@cocotb.test(timeout_time=400, timeout_unit="us")
async def write_in_search(dut):
    bench = await begin(dut)
    await bench.write(ADDR_N, 16)
    await bench.wait(200)
    await bench.cold_lock(24)
    await bench.hold_lock(300, 24)
    bench.finish()


@cocotb.test(timeout_time=400, timeout_unit="us")
async def search_command(dut):
    bench = await begin(dut)
    await bench.cold_lock(20)
    await bench.hold_lock(300, 20)
    written = await bench.write(ADDR_CONTROL, 0x02)
    taken = await bench.until(lambda s: s["lock"], COLD_LOCK_CYCLES)
    bench.check(taken is not None, "no lock after a search command")
    samples = bench.since(written)
    bench.check(not samples[0]["lock"] and not samples[0]["pump_en"],
                "a search command did not clear lock and stop the pump")
    bench.check(any(s["band"] == 8 and not s["pump_en"] for s in samples),
                "no search after the search command")
    bench.check(await bench.read(ADDR_CONTROL) == 0, "the search bit did not read back 0")
    bench.finish()


# -----------------------------------------------------------------------------
# Reset during a search
# -----------------------------------------------------------------------------
@cocotb.test(timeout_time=400, timeout_unit="us")
async def reset_in_search(dut):
    bench = await begin(dut)
    await bench.write(ADDR_N, 20)
    await bench.wait(250)
    bench.check(bench.history[-1][1]["en"] and not bench.history[-1][1]["pump_en"],
                "not in the search when reset")
    dut.rst_n.value = 0
    await Timer(3, unit="ns")
    for name, value in RESET_VALUES.items():
        bench.check(int(getattr(dut, name).value) == value, f"{name} not at its reset value in reset")
    await bench.reset()
    await bench.wait(50)
    idle = bench.history[-1][1]
    bench.check(all(idle[name] == value for name, value in RESET_VALUES.items()),
                "the controller did not stay idle after reset")
    await bench.cold_lock(20)
    bench.finish()


# -----------------------------------------------------------------------------
# Ring that falls with vctrl, pump crossed, LEVEL_SLOWER at the top of W
# -----------------------------------------------------------------------------
def falling_plant(scale):
    """The tt ring mirrored about VDD/2, so that it falls with vctrl, with the pump crossed."""
    lines = []
    for line in plant.BAND_TABLE.read_text().splitlines():
        fields = line.split(",")
        if len(fields) == 5 and fields[0].isdigit():
            band, low_v, low_mhz, high_v, high_mhz = fields
            line = ",".join((band, low_v, high_mhz, high_v, low_mhz))
        lines.append(line)
    path = Path("bands_falling.csv").resolve()
    path.write_text("\n".join(lines) + "\n")
    pump = pll.Pump(up=plant.PUMP_CURRENT, down=plant.PUMP_CURRENT, overlap=plant.OVERLAP,
                    code=plant.PUMP_CODE, polarity=direction.CROSSED)
    return Plant(scale, path=path, pump=pump)


@cocotb.test(timeout_time=400, timeout_unit="us")
async def range_end_locks_falling_ring(dut):
    # At 0.844 of the mirrored tt ring, 800 MHz needs band 0 below VDD/2, so
    # the range-end count of band 0 runs at the bottom of W.
    bench = await begin(dut, plant=falling_plant(0.844))
    await bench.cold_lock(24)
    bench.check(bench.plant.ring.direction == direction.FALLING, "the plant's ring does not fall")
    bench.check(bench.history[-1][1]["band"] == 0, "the range-end channel is not on band 0")
    bench.check(any(s["band"] == 0 and s["plevel"] == 0b01 and s["preset"] for _, s in bench.history),
                "no range-end count of band 0 at the bottom of W")
    bench.check(not any(s["band"] == 0 and s["plevel"] == 0b10 for _, s in bench.history),
                "band 0 counted at the top of W, its slow edge")
    await bench.hold_lock(600, 24)
    bench.check(bench.plant.vctrl < 0.9, f"vctrl {bench.plant.vctrl:.3f} V, not below VDD/2")
    bench.check(not any(s["cal_fail"] for _, s in bench.history), "cal_fail on a channel the ring covers")
    bench.finish()
