"""Logic runs for other benches"""

import json
import os
from pathlib import Path

import cocotb

from harness import ADDR_CTRL, COARSE, CTRL_PD, CTRL_SEQUENCER, LOCKED, SETTLE, CaseFailure, Harness
from maupil.model import FLOOR_TAU, Params

LIMIT = 10000

# Cycles in LOCKED and in power-down before the wake
LOCKED_CYCLES = 100
PD_CYCLES = 300


def setup(dut):
    params = Params.load(os.environ["MAUPIL_PARAMS"])
    return Harness(dut, params), Path(os.environ.get("MAUPIL_LOGIC_OUT", "."))


def write(folder, name, figures):
    (folder / f"{name}.json").write_text(json.dumps(figures))


async def wake_cycles(bench):
    """Power down from LOCKED, then the cycles from pd falling to LOCKED with injection on."""
    await bench.run(LOCKED_CYCLES)
    await bench.write(ADDR_CTRL, CTRL_SEQUENCER | CTRL_PD)
    await bench.run(PD_CYCLES)
    check_at = bench.index
    await bench.write(ADDR_CTRL, CTRL_SEQUENCER)
    index = await bench.until_locked(LIMIT)
    span = [record for record in bench.since(check_at) if record.index < index]
    if not span or not span[0].pd or any(record.state == LOCKED for record in span):
        raise CaseFailure("pd was not held up to the release, or LOCKED was not left")
    fell = next(record.index for record in span if not record.pd)
    return index - fell


@cocotb.test()
async def lock(dut):
    """Reset to LOCKED with injection on; the static error that the trim search ends on. Then
    power-down and the wake to LOCKED, with the ring's floor filter settling from zero."""
    bench, folder = setup(dut)
    write(folder, "lock", {"locked": 0})
    await bench.reset()
    index = await bench.until_locked(LIMIT)
    figures = {"locked": 1, "lock_us": index * 1e6 / bench.params.f_ref,
               "after_trim_ps": bench.records[index].cycle.static_error * 1e12,
               "band": bench.records[index].band, "trim": bench.records[index].trim}
    write(folder, "lock", figures)
    bench.plant.floor_tau = FLOOR_TAU
    figures["wake_us"] = await wake_cycles(bench) * 1e6 / bench.params.f_ref
    write(folder, "lock", figures)


@cocotb.test()
async def search(dut):
    """Band search, count lock, SETTLE and the trim search; static error before and after the trim."""
    bench, folder = setup(dut)
    write(folder, "search", {"locked": 0})
    await bench.reset()
    index = await bench.until_locked(LIMIT)
    settled = [record for record in bench.records if record.state == SETTLE]
    searched = [record for record in bench.records if record.state == COARSE]
    if not settled or not searched:
        raise CaseFailure("the sequence skipped SETTLE or the trim search")
    before = settled[-1].cycle.static_error
    after = bench.records[index].cycle.static_error
    write(folder, "search", {"locked": 1, "before_trim_ps": before * 1e12, "after_trim_ps": after * 1e12,
                             "band": bench.records[index].band, "trim": bench.records[index].trim})
