"""Logic bench harness around the plant"""

import dataclasses
import math

import numpy as np
from cocotb.triggers import Timer

from maupil.model import ICP_TABLE, Params, Plant

PERIOD_PS = 10_000
FALL_PS = 5_000
FB_HIGH_PS = 500

ADDR_CTRL = 0
ADDR_DIV = 1
ADDR_STATUS = 2
ADDR_BAND = 3
ADDR_TRIM = 4
ADDR_ICP = 5
ADDR_SETTLE = 6

CTRL_START = 0x01
CTRL_RESTART = 0x02
CTRL_ALLOW_INJ = 0x04
CTRL_TRACK = 0x08
CTRL_MANUAL = 0x10
CTRL_PD = 0x20
CTRL_SEQUENCER = CTRL_START | CTRL_ALLOW_INJ | CTRL_TRACK

STATUS_LOST = 0x20
STATUS_ERR = 0x80

IDLE, BIAS, BAND, PAIR, COUNT_LOCK, SETTLE, COARSE, FINE, VERIFY, LOCKED, FAIL, MANUAL, PD = range(13)
STATE_NAMES = ["IDLE", "BIAS", "BAND", "PAIR", "COUNT_LOCK", "SETTLE", "COARSE", "FINE", "VERIFY",
               "LOCKED", "FAIL", "MANUAL", "PD"]


class CaseFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


class Record:
    """What one reference cycle did: the codes that applied and the plant's answer."""

    __slots__ = ("index", "state", "band", "trim", "icp", "n", "loop_en", "inj_en", "pd", "lock", "lost",
                 "cal_fail", "cycle")

    def __init__(self, index, state, codes, lock, lost, cal_fail, cycle):
        self.index = index
        self.state = state
        self.band, self.trim, self.icp, self.n, self.loop_en, self.inj_en, self.pd = codes
        self.lock = lock
        self.lost = lost
        self.cal_fail = cal_fail
        self.cycle = cycle


class Harness:
    """Steps the RTL and the plant together, one reference cycle at a time.

    The codes that the RTL holds during cycle k set the plant's cycle k + 1,
    as the injector retimes them on the falling edge of ref.
    """

    def __init__(self, dut, params=None, seed=1, log=None):
        self.dut = dut
        self.params = params or Params.typical()
        self.plant = Plant(self.params, seed)
        self.index = 0
        self.records = []
        self.keep = True
        self.bus = None
        self.driven = None
        self.read_value = None
        self.log = log or dut._log

        # Bench-side fb jitter, uniform within +-fb_jitter s, carried over the cycle end
        self.fb_jitter = 0.0
        self.fb_carried = []
        self.fb_worst = 0.0
        self.jitter_rng = np.random.default_rng(seed)

    # Reset with the bus idle
    async def reset(self, cycles=3):
        dut = self.dut
        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.fb.value = 0
        dut.late0.value = 0
        dut.late1.value = 0
        dut.sel.value = 0
        dut.wr.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        await Timer(PERIOD_PS * cycles, unit="ps")
        dut.rst_n.value = 1
        await Timer(PERIOD_PS - FALL_PS, unit="ps")

    def codes(self):
        dut = self.dut
        return (int(dut.band.value), int(dut.trim.value), int(dut.icp.value), int(dut.n.value),
                int(dut.loop_en.value), int(dut.inj_en.value), int(dut.pd.value))

    def state(self):
        return int(self.dut.sequencer.state_q.value)

    def peek(self):
        sequencer = self.dut.sequencer
        regs = self.dut.regs
        return (int(sequencer.state_q.value), int(sequencer.lock_q.value), int(regs.lost_sticky.value),
                int(sequencer.fail_q.value))

    async def cycle(self):
        """Run one reference cycle, starting at its rising edge."""
        dut = self.dut
        codes = self.codes()
        state, lock, lost, cal_fail = self.peek()
        if self.driven is not None and self.driven[0] == "read":
            self.read_value = int(dut.rdata.value)
        band, trim, icp, n, loop_en, inj_en, pd = codes
        result = self.plant.cycle(band, trim, icp, n, loop_en, inj_en, pd)
        if self.keep:
            self.records.append(Record(self.index, state, codes, lock, lost, cal_fail, result))

        # Schedule the edges inside the cycle
        events = [(0, "clk", 1), (FALL_PS, "clk", 0), (FALL_PS, "bus", None)]
        edges = sorted(min(max(int(round(edge * 1e12)), 0), PERIOD_PS - 2) for edge in self._fb_edges(result))
        for position, edge in enumerate(edges):
            following = edges[position + 1] if position + 1 < len(edges) else PERIOD_PS
            fall = min(edge + FB_HIGH_PS, (edge + following) // 2, PERIOD_PS - 1)
            events.append((edge, "fb", 1))
            events.append((max(fall, edge + 1), "fb", 0))
        sample = min(max(int(round(result.sample_time * 1e12)), 1), PERIOD_PS - 2)
        events.append((sample, "late", (result.late0, result.late1)))
        events.sort(key=lambda event: event[0])

        now = 0
        for time, what, value in events:
            if time > now:
                await Timer(time - now, unit="ps")
                now = time
            if what == "clk":
                dut.clk.value = value
            elif what == "fb":
                dut.fb.value = value
            elif what == "late":
                dut.late0.value, dut.late1.value = value
            else:
                self._drive_bus()
        await Timer(PERIOD_PS - now, unit="ps")
        self.index += 1
        return self.records[-1] if self.keep else None

    def _fb_edges(self, result):
        """The plant's fb edges, moved by the bench's jitter where it is set."""
        if not self.fb_jitter and not self.fb_carried:
            return result.fb_edges
        period = PERIOD_PS * 1e-12
        edges = self.fb_carried
        self.fb_carried = []
        for edge in result.fb_edges:
            moved = max(edge + self.jitter_rng.uniform(-self.fb_jitter, self.fb_jitter), 0.0)
            if moved >= period:
                self.fb_carried.append(moved - period)
            else:
                edges.append(moved)
        for edge in edges:
            self.fb_worst = max(self.fb_worst, min(edge, period - edge))
        return edges

    def _drive_bus(self):
        dut = self.dut
        self.driven = self.bus
        if self.bus is None:
            dut.sel.value = 0
            dut.wr.value = 0
            return
        kind, address, data = self.bus
        dut.sel.value = 1
        dut.wr.value = int(kind == "write")
        dut.addr.value = address
        dut.wdata.value = data & 0xFF

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def run_until(self, condition, limit, what):
        """Run until condition(record) holds; fail the case after limit cycles."""
        for _ in range(limit):
            record = await self.cycle()
            if condition(record):
                return record
        raise CaseFailure(f"{what} not reached within {limit} cycles "
                          f"(state {STATE_NAMES[self.state()]})")

    async def write(self, address, data):
        self.bus = ("write", address, data)
        await self.cycle()
        self.bus = None
        await self.cycle()

    async def read(self, address):
        self.bus = ("read", address, 0)
        await self.cycle()
        self.bus = None
        await self.cycle()
        return self.read_value

    async def until_locked(self, limit=8000):
        """Run to LOCKED with injection on; return the cycle index at which it applied."""
        record = await self.run_until(lambda r: r.state == LOCKED and r.inj_en, limit, "LOCKED")
        return record.index

    # Records
    def since(self, index):
        return [record for record in self.records if record.index >= index]

    def injected(self, index):
        return [record for record in self.since(index) if record.inj_en and not math.isnan(record.cycle.static_error)]


def fine_step(params, coarse):
    delays = params.injector_delay
    return (delays[coarse * 32 + 31] - delays[coarse * 32]) / 31


def nearest_band(params, ratio, scale=1.0):
    """Band whose frequency at v_mid lies nearest to ratio times the reference."""
    target = ratio * params.f_ref
    distances = [abs(scale * params.frequency(band, params.v_mid) - target) for band in range(16)]
    return min(range(16), key=lambda band: distances[band]), distances


def narrow_params(ratio):
    """The typical injector scaled so that its whole range holds one output period and half a fine step."""
    if ratio not in ICP_TABLE:
        raise ValueError(f"N = {ratio!r} is outside 6 to 10")
    typical = Params.typical()
    delays = typical.injector_delay
    fine = (delays[31] - delays[0]) / 31
    scale = 1 / (ratio * typical.f_ref) / (delays[-1] - delays[0] - 0.5 * fine)
    return dataclasses.replace(typical, injector_delay=[delays[0] + scale * (delay - delays[0]) for delay in delays])


def edge_offset(params, ratio, target, cycles=3000):
    """Detector offset that puts a falling edge of x0 target after trim code 0, with injection off."""
    if ratio not in ICP_TABLE:
        raise ValueError(f"N = {ratio!r} is outside 6 to 10")
    period = 1 / (ratio * params.f_ref)
    band, _ = nearest_band(params, ratio)
    plant = Plant(params)
    for _ in range(cycles):
        cycle = plant.cycle(band, 0, ICP_TABLE[ratio][band], ratio, 1, 0)
    extra = (target - cycle.static_error) % period

    # Keep the offset below the divider delay, because the plant clamps a detector edge
    # that would come before its x2 edge
    if extra > 300e-12:
        extra -= period
    return extra


def room(code):
    """Codes from a trim code to the nearer end of the range."""
    return min(code, 255 - code)
