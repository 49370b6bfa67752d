"""Logic runs for other benches"""

import json
import os
from pathlib import Path

import cocotb

from harness import COARSE, SETTLE, CaseFailure, Harness
from maupil.model import Params

LIMIT = 10000


def setup(dut):
    params = Params.load(os.environ["MAUPIL_PARAMS"])
    return Harness(dut, params), Path(os.environ.get("MAUPIL_LOGIC_OUT", "."))


def write(folder, name, figures):
    (folder / f"{name}.json").write_text(json.dumps(figures))


@cocotb.test()
async def lock(dut):
    """Reset to LOCKED with injection on; the static error that the trim search ends on."""
    bench, folder = setup(dut)
    write(folder, "lock", {"locked": 0})
    await bench.reset()
    index = await bench.until_locked(LIMIT)
    write(folder, "lock", {"locked": 1, "lock_us": index * 1e6 / bench.params.f_ref,
                           "after_trim_ps": bench.records[index].cycle.static_error * 1e12,
                           "band": bench.records[index].band, "trim": bench.records[index].trim})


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
