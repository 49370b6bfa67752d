"""Logic bench cases"""

import copy
import dataclasses
import json
import os
from pathlib import Path

import cocotb

from harness import (ADDR_BAND, ADDR_CTRL, ADDR_DIV, ADDR_ICP, ADDR_STATUS, ADDR_TRIM, BAND, BIAS,
                     COARSE, COUNT_LOCK, CTRL_ALLOW_INJ, CTRL_MANUAL, CTRL_PD, CTRL_SEQUENCER, CTRL_START,
                     CTRL_TRACK, FAIL, LOCKED, MANUAL, PAIR, PD, STATE_NAMES, STATUS_ERR, STATUS_LOST, Harness,
                     check, edge_offset, fine_step, narrow_params, nearest_band, room)
from maupil.model import FLOOR_TAU, ICP_TABLE, Params, Plant

PS = 1e-12
STATIC_LIMIT = 40 * PS
RAMP = 54 * PS
RAMP_CYCLES = 20000

# The sequencer's state follows a CTRL write three cycles after its bus cycle
PD_CYCLES = 500
PD_ENTRY = 3
BIAS_CYCLES = 600
WAKE_LIMIT = 6000
STATUS_LOCK = 0x10
STATUS_CAL_FAIL = 0x40


def output_folder():
    return Path(os.environ.get("MAUPIL_LOGIC_OUT", "."))


def scaled(**changes):
    return dataclasses.replace(Params.typical(), **changes)


async def locked_bench(dut, params=None, ratio=8, knobs=None, limit=8000):
    bench = Harness(dut, params)
    for name, value in (knobs or {}).items():
        setattr(bench.plant, name, value)
    await bench.reset()
    if ratio != 8:
        await bench.write(ADDR_DIV, ratio)
    index = await bench.until_locked(limit)
    first = bench.records[index]
    dut._log.info(f"locked at {index * 0.01:.2f} us: band {first.band}, trim {first.trim:#04x}, "
                  f"static error {first.cycle.static_error / PS:.1f} ps")
    return bench, index


def band_at_close(bench, records=None):
    for record in bench.records if records is None else records:
        if record.state == COUNT_LOCK:
            return record.band
    raise AssertionError("the loop was never closed")


def check_band_search(bench, ratio, scale=1.0, records=None):
    """The search held loop_en low and ended on the band nearest the target."""
    records = bench.records if records is None else records
    opened = [record for record in records if record.state in (BAND, PAIR)]
    check(opened and all(record.loop_en == 0 for record in opened), "loop_en was high during band search")
    chosen = band_at_close(bench, records)
    best, distances = nearest_band(bench.params, ratio, scale)
    tolerance = 2 / 128 * ratio * bench.params.f_ref
    check(distances[chosen] <= distances[best] + tolerance,
          f"band {chosen} kept, band {best} is nearer the target")
    return chosen


def check_static(records, what):
    errors = [record.cycle.static_error for record in records]
    check(errors, f"{what}: no injected cycle")
    worst = max(errors, key=abs)
    check(abs(worst) <= STATIC_LIMIT, f"{what}: static error reached {worst / PS:.1f} ps")
    return min(errors), max(errors)


def check_no_lost(bench, index, what):
    check(all(not record.lost and record.state == LOCKED for record in bench.since(index)),
          f"{what}: lost set or LOCKED left")


def running_trims(records):
    return [record.trim for record in records if record.inj_en]


def check_icp_table(records, what):
    """ICP is the table's entry for the N and band of the cycle before, outside manual mode."""
    pairs = [(before, after) for before, after in zip(records, records[1:])
             if MANUAL not in (before.state, after.state)]
    check(pairs, f"{what}: no cycles")
    wrong = [(before, after) for before, after in pairs if after.icp != ICP_TABLE[before.n][before.band]]
    if wrong:
        before, after = wrong[0]
        check(False, f"{what}: ICP {after.icp} at N = {before.n}, band {before.band}, "
                     f"the table holds {ICP_TABLE[before.n][before.band]}")
    return {(before.n, before.band) for before, _ in pairs}


@cocotb.test()
async def dr1_live_offset(dut):
    """A large detector offset while the band search runs; loop_en must hold the detector."""
    bench, index = await locked_bench(dut, knobs={"detector_extra": 300 * PS})
    check_band_search(bench, 8)
    await bench.run(500)
    check_no_lost(bench, index, "after lock")


@cocotb.test()
async def dr2_between_bands(dut):
    """N = 10 puts the target between bands 3 and 4; the nearer one must be kept."""
    bench, index = await locked_bench(dut, ratio=10)
    chosen = check_band_search(bench, 10)
    best, _ = nearest_band(bench.params, 10)
    check(chosen == best, f"band {chosen} kept, {best} expected")


@cocotb.test()
async def dr3_beyond_mid_code0(dut):
    """A slow ring reaches 1 GHz only at band 0 with v_int above v_mid."""
    bench, index = await locked_bench(dut, ratio=10, knobs={"ring_scale": 0.68})
    record = bench.records[index]
    check(record.band == 0, f"band {record.band}, expected 0")
    check(record.cycle.v_int > bench.params.v_mid, "v_int did not go above v_mid")
    check(not record.cal_fail, "cal_fail set")
    check(record.icp == ICP_TABLE[10][0], f"ICP {record.icp} at band 0, the table holds {ICP_TABLE[10][0]}")


@cocotb.test()
async def dr3_beyond_mid_code15(dut):
    """A fast ring reaches 600 MHz only at band 15 with v_int below v_mid."""
    bench, index = await locked_bench(dut, ratio=6, knobs={"ring_scale": 1.25})
    record = bench.records[index]
    check(record.band == 15, f"band {record.band}, expected 15")
    check(record.cycle.v_int < bench.params.v_mid, "v_int did not go below v_mid")
    check(not record.cal_fail, "cal_fail set")
    check(record.icp == ICP_TABLE[6][15], f"ICP {record.icp} at band 15, the table holds {ICP_TABLE[6][15]}")


@cocotb.test()
async def dr4_rising_edge_start(dut):
    """Trim code 0 sits just ahead of the rising edge of x0; the trim must end on the falling edge."""
    params = Params.typical()
    period = 1 / (8 * params.f_ref)
    plant = Plant(params)
    for _ in range(3000):
        cycle = plant.cycle(7, 0, 8, 8, 1, 0)
    target = -period / 2 + 30 * PS
    extra = (target - cycle.static_error) % period
    if extra > 300 * PS:
        extra -= period
    dut._log.info(f"detector offset {extra / PS:.0f} ps puts code 0 {target / PS:.0f} ps from the falling edge")

    bench, index = await locked_bench(dut, knobs={"detector_extra": extra})
    start = next(record for record in bench.records if record.state == COARSE)
    check(abs(start.cycle.static_error - target) < 60 * PS,
          f"the search started {start.cycle.static_error / PS:.0f} ps from the falling edge, "
          f"not near the rising edge")
    first = bench.records[index].cycle.static_error
    check(0 <= first <= STATIC_LIMIT, f"trim ended {first / PS:.1f} ps from the falling edge")


@cocotb.test()
async def dr5_slowest_loop(dut):
    """Pumps at a third of typical; the trim must lie within one step of the settled optimum."""
    params = scaled(i_prop_unit=Params.typical().i_prop_unit / 3, i_int_unit=Params.typical().i_int_unit / 3)
    bench, index = await locked_bench(dut, params=params)
    record = bench.records[index]
    settled = copy.deepcopy(bench.plant)
    for _ in range(20000):
        cycle = settled.cycle(record.band, record.trim, record.icp, record.n, 1, 0)
    step = fine_step(params, record.trim >> 5)
    offset = cycle.static_error - params.sampler_offset
    dut._log.info(f"settled edge {offset / step:.2f} steps after code {record.trim:#04x}; "
                  f"the optimum is 1 to 2 steps")
    check(0 < offset <= 3 * step, f"settled edge {offset / step:.2f} steps after the trim, optimum 1 to 2")


@cocotb.test()
async def dr6_fb_near_ref(dut):
    """fb within 0.5 ns of the rising edge of ref for 1000 windows: every window counts 16, no false lost."""
    bench = Harness(dut)

    # Spread fb over both sides of the reference edge from reset on
    bench.fb_jitter = 450 * PS
    await bench.reset()
    index = await bench.until_locked()
    bench.fb_worst = 0.0
    counts = []
    while len(counts) < 1000:
        await bench.cycle()
        if int(dut.monitor.window_done.value):
            counts.append(int(dut.monitor.window_count.value))
    wrong = sum(count != 16 for count in counts)
    dut._log.info(f"locked at {index * 0.01:.2f} us; fb at most {bench.fb_worst / PS:.0f} ps from ref; "
                  f"{wrong} of {len(counts)} windows off 16")
    check(bench.fb_worst < 0.5e-9, f"fb moved {bench.fb_worst / PS:.0f} ps from ref, so the case did not hold")
    check(wrong == 0, f"{wrong} of {len(counts)} windows did not count 16")
    check_no_lost(bench, index, "fb near ref")


@cocotb.test()
async def dr7_delay_ramp(dut):
    """A 54 ps ramp of the divider and injector delays; tracking holds the static error."""
    bench, index = await locked_bench(dut)
    await bench.run(1000)
    for step in range(RAMP_CYCLES):
        bench.plant.delay_drift = RAMP * step / RAMP_CYCLES
        await bench.cycle()
    await bench.run(3000)
    low, high = check_static(bench.injected(index), "ramp")
    trims = running_trims(bench.since(index))
    dut._log.info(f"static error {low / PS:.1f} to {high / PS:.1f} ps, trim {trims[0]:#04x} to {trims[-1]:#04x}")
    check_no_lost(bench, index, "ramp")


@cocotb.test()
async def r22_dr13_fine_ends(dut):
    """Drift past one end of the fine trim and back past the other, with injection on."""
    bench, index = await locked_bench(dut)
    trim = bench.records[index].trim
    start = trim >> 5

    # Drift towards the nearer end first; a later delay makes the ring's edge early
    rate = RAMP / RAMP_CYCLES
    if (trim & 31) >= 16:
        rate = -rate

    async def drift_until(rate, coarse_wanted, limit):
        for _ in range(limit):
            bench.plant.delay_drift += rate
            record = await bench.cycle()
            if record.inj_en and record.trim >> 5 == coarse_wanted:
                return True
        return False

    beyond = start - 1 if rate > 0 else start + 1
    check(await drift_until(rate, beyond, 60000), "no hand-over at the first end of the fine trim")
    await bench.run(2000)
    check(await drift_until(-rate, start, 60000), "no hand-over at the second end of the fine trim")
    await bench.run(3000)
    if os.environ.get("MAUPIL_LOGIC_DUMP"):
        with open(output_folder() / "fine_ends.txt", "w") as dump:
            for r in bench.since(index):
                dump.write(f"{r.index} {r.state} {r.trim} {r.inj_en} {r.cycle.static_error / PS:.2f} "
                           f"{int(r.lost)}\n")
    low, high = check_static(bench.injected(index), "fine ends")
    dut._log.info(f"static error {low / PS:.1f} to {high / PS:.1f} ps over both hand-overs")
    check_no_lost(bench, index, "fine ends")


@cocotb.test()
async def r23_frequency_error(dut):
    """Frequency errors of 0.5% and 2% of both signs after lock must set lost."""
    bench = Harness(dut)
    await bench.reset()
    missed = []
    for error in (0.005, -0.005, 0.02, -0.02):
        index = await bench.until_locked(10000)
        await bench.run(200)
        bench.plant.frequency_error = error
        start = bench.index
        try:
            await bench.run_until(lambda record: record.lost, 2000, "lost")
            dut._log.info(f"error {error:+.1%}: lost after {(bench.index - start) * 0.01:.2f} us")
        except AssertionError:
            missed.append(f"{error:+.1%}")
        bench.plant.frequency_error = None
        await bench.write(ADDR_STATUS, STATUS_LOST)
    check(not missed, f"lost not set for {', '.join(missed)}")


@cocotb.test()
async def r24_one_sided(dut):
    """Tracking keeps the injected edge ahead of the ring's own edge while the delays drift."""
    bench, index = await locked_bench(dut)
    ramp = 8000
    for step in range(ramp):
        bench.plant.delay_drift = 20 * PS * step / ramp
        await bench.cycle()
    await bench.run(2000)
    errors = [record.cycle.static_error for record in bench.injected(index)]
    early = sum(error > 0 for error in errors) / len(errors)
    dut._log.info(f"injected edge early in {early:.1%} of cycles, least {min(errors) / PS:.1f} ps")
    check(min(errors) > 0, f"injected edge after the ring's own edge by {-min(errors) / PS:.1f} ps")


@cocotb.test()
async def dr16_edge_between(dut):
    """A ring edge pinned between the two sampling points holds the code for 10 000 cycles."""
    bench, index = await locked_bench(dut)
    await bench.run(600)
    trim = bench.records[-1].trim if bench.records[-1].inj_en else bench.records[-2].trim
    step = fine_step(bench.params, trim >> 5)
    bench.plant.edge_pin = 1.5 * step + bench.params.sampler_offset
    start = bench.index
    await bench.run(10000)
    trims = set(running_trims(bench.since(start)))
    check(trims == {trim}, f"code moved from {trim:#04x} to {sorted(trims)}")


@cocotb.test()
async def cannot_calibrate(dut):
    """A ring that can't reach the target ends in cal_fail without a hang."""
    bench = Harness(dut)
    bench.plant.ring_scale = 0.3
    await bench.reset()
    flagged = 0
    try:
        await bench.run_until(lambda record: record.cal_fail, 8000, "cal_fail")
        status = await bench.read(ADDR_STATUS)
        flagged = int(bool(status & 0x40))
        await bench.run(500)
        span = bench.records[-500:]
        check(all(record.state == FAIL and record.inj_en == 0 for record in span),
              "FAIL not held with injection off")
    finally:
        (output_folder() / "cal_fail.json").write_text(json.dumps({"cal_fail_flagged": flagged}))
    check(flagged, "STATUS.cal_fail not read back as set")


@cocotb.test()
async def trim_out_of_reach(dut):
    """An injector whose whole range misses the falling edge of x0: cal_fail, loop locked, injection off."""
    typical = Params.typical()
    delays = [typical.injector_delay[code & 31] for code in range(256)]
    params = scaled(injector_delay=delays)
    period = 1 / (8 * params.f_ref)
    plant = Plant(params)
    for _ in range(3000):
        cycle = plant.cycle(7, 0, 8, 8, 1, 0)
    target = 500 * PS
    extra = (target - cycle.static_error) % period
    if extra > 300 * PS:
        extra -= period
    bench = Harness(dut, params)
    bench.plant.detector_extra = extra
    await bench.reset()
    await bench.run_until(lambda record: record.cal_fail, 8000, "cal_fail")
    await bench.run(1000)
    span = bench.records[-1000:]
    check(all(record.state == FAIL and record.loop_en and not record.inj_en for record in span),
          "FAIL not held with the loop closed and injection off")
    check(all(record.lock and not record.lost for record in span), "count lock not kept")
    searched = [record for record in bench.records if record.state == COARSE]
    check(searched and abs(searched[0].cycle.static_error - target) < 60 * PS,
          "the edge was not placed outside the trim range")


@cocotb.test()
async def bad_writes(dut):
    """N = 0, 5, 11 and 15 set ERR and are not taken."""
    bench = Harness(dut)
    await bench.reset()
    for value in (0, 5, 11, 15):
        await bench.write(ADDR_DIV, value)
        status = await bench.read(ADDR_STATUS)
        taken = await bench.read(ADDR_DIV)
        check(status & STATUS_ERR, f"N = {value} did not set ERR")
        check(taken == 8 and bench.records[-1].n == 8, f"N = {value} was taken")
        check(bench.state() == BIAS, f"N = {value} restarted the sequence")
        await bench.write(ADDR_STATUS, STATUS_ERR)
        status = await bench.read(ADDR_STATUS)
        check(not status & STATUS_ERR, "ERR not cleared")


@cocotb.test()
async def div_write_mid_search(dut):
    """A DIV write in the middle of band search restarts it at the new N."""
    bench = Harness(dut)
    await bench.reset()
    # Allow the 600-cycle bias wait, then the first steps of the search
    await bench.run_until(lambda record: record.state == BAND and record.band == 4, 900, "band search")
    await bench.write(ADDR_DIV, 9)
    await bench.run(1)
    restarted = int(dut.sequencer.bit_index.value) == 3 and int(dut.sequencer.timer.value) < 3
    check(bench.state() == BAND and int(dut.band.value) == 8 and restarted, "band search not restarted")
    check(int(dut.n.value) == 9, "N not taken")

    # ICP is registered from N and the band a cycle later
    await bench.run(1)
    check(int(dut.icp.value) == ICP_TABLE[9][8], "ICP not taken")
    index = await bench.until_locked()
    check_band_search(bench, 9)
    check(bench.records[index].n == 9, "locked at the wrong N")


@cocotb.test()
async def icp_from_band(dut):
    """ICP follows the table through the band search at every N, and holds at the band kept."""
    bench = Harness(dut)
    await bench.reset()
    seen = set()
    for ratio in (6, 7, 8, 9, 10):
        start = len(bench.records)
        await bench.write(ADDR_DIV, ratio)
        await bench.run_until(lambda record: record.state == COUNT_LOCK, 2000, f"band search at N = {ratio}")
        await bench.run(50)
        seen |= check_icp_table(bench.records[start + 2:], f"N = {ratio}")
        kept = bench.records[-1]
        check(kept.icp == ICP_TABLE[ratio][kept.band], f"N = {ratio}: ICP {kept.icp} at band {kept.band}")
        check(await bench.read(ADDR_ICP) == ICP_TABLE[ratio][kept.band], f"N = {ratio}: ICP read back wrong")
    dut._log.info(f"ICP checked at {len(seen)} entries of N and band")


@cocotb.test()
async def manual_mode(dut):
    """BAND, TRIM and ICP as written, loop closed, inj_en from allow_inj, tracking and loss if track."""
    bench, index = await locked_bench(dut)
    record = bench.records[index]
    band, trim = record.band, record.trim
    await bench.write(ADDR_BAND, band)
    await bench.write(ADDR_TRIM, trim)
    await bench.write(ADDR_ICP, 5)
    await bench.write(ADDR_CTRL, CTRL_START | CTRL_MANUAL | CTRL_ALLOW_INJ)
    await bench.run(64)
    span = bench.records[-60:]
    check(all(r.state == MANUAL and r.band == band and r.trim == trim and r.icp == 5 and r.loop_en
              and r.inj_en for r in span), "manual codes not held with injection on")
    check(await bench.read(ADDR_ICP) == 5, "ICP not read back")

    await bench.write(ADDR_CTRL, CTRL_START | CTRL_MANUAL)
    await bench.run(80)
    check(all(not r.inj_en and r.loop_en for r in bench.records[-60:]), "inj_en did not follow allow_inj")

    await bench.write(ADDR_CTRL, CTRL_START | CTRL_MANUAL | CTRL_ALLOW_INJ | CTRL_TRACK)
    await bench.run(1200)
    span = bench.records[-1024:]
    skipped = sum(not r.inj_en for r in span)
    check(skipped == 64, f"{skipped} sampling cycles in 1024, 64 expected")
    check(not any(r.lost for r in span), "lost set in lock")

    bench.plant.frequency_error = 0.02
    await bench.run_until(lambda r: r.lost, 600, "lost in manual mode")
    check(bench.state() == MANUAL, "manual mode left on lost")

    await bench.write(ADDR_CTRL, CTRL_START | CTRL_MANUAL | CTRL_ALLOW_INJ)
    await bench.write(ADDR_STATUS, STATUS_LOST)
    await bench.run(1000)
    check(not any(r.lost for r in bench.records[-990:]), "lost set with track off")


@cocotb.test()
async def dr19_edge_in_coarse_gap(dut):
    """A fine range of 0.9 coarse steps, as the first injector had at ff, with the ring's edge in the
    gap after coarse unit 1: the trim must end early of the edge by less than the limit, without cal_fail."""
    step, fine = 247 * PS, 7.2 * PS
    delays = [0.46e-9 + (code >> 5) * step + (code & 31) * fine for code in range(256)]
    params = scaled(injector_delay=delays)
    period = 1 / (8 * params.f_ref)
    plant = Plant(params)
    for _ in range(3000):
        cycle = plant.cycle(7, 0, 8, 8, 1, 0)
    gap = (delays[1 << 5 | 31], delays[2 << 5])
    target = (gap[0] + gap[1]) / 2 - delays[0]
    extra = (target - cycle.static_error) % period
    if extra > 300 * PS:
        extra -= period
    dut._log.info(f"gap from {gap[0] / PS:.0f} to {gap[1] / PS:.0f} ps, ring edge {target / PS:.0f} ps after code 0")

    bench = Harness(dut, params)
    bench.plant.detector_extra = extra
    await bench.reset()
    record = await bench.run_until(lambda r: (r.state == LOCKED and r.inj_en) or r.cal_fail, 8000,
                                   "LOCKED or cal_fail")
    searched = [r for r in bench.records if r.state == COARSE]
    check(searched and abs(searched[0].cycle.static_error - target) < 30 * PS,
          "the edge was not placed in the gap")
    check(not record.cal_fail, "cal_fail set with the edge in the gap")
    first = record.cycle.static_error
    dut._log.info(f"trim {record.trim:#04x}, static error {first / PS:.1f} ps")
    check(0 <= first <= STATIC_LIMIT, f"trim ended {first / PS:.1f} ps from the falling edge")

    # Tracking with the edge held in the gap
    await bench.run(6000)
    low, high = check_static(bench.injected(record.index), "edge in the gap")
    dut._log.info(f"static error {low / PS:.1f} to {high / PS:.1f} ps while tracking")
    check_no_lost(bench, record.index, "edge in the gap")


async def drift_past_end(dut, ratio, bottom):
    """Lock with the ring's edge within a fine step of one end of the trim range, then drift it
    past that end at the rate of r22_dr13_fine_ends. The range holds one output period and half a
    fine step, so the other edge lies at or past the other end, the search keeps the edge at this
    end, and tracking must move to the edge one output period away with injection on."""
    params = narrow_params(ratio)
    delays = params.injector_delay
    step = fine_step(params, 0)
    if bottom:
        target, start, other, rate = 0.8 * step, 0, 7, RAMP / RAMP_CYCLES
    else:
        target, start, other, rate = delays[-1] - delays[0] - 0.5 * step, 0xfd, 0, -RAMP / RAMP_CYCLES
    extra = edge_offset(params, ratio, params.sampler_offset + target)
    dut._log.info(f"N = {ratio}: range {(delays[-1] - delays[0]) / PS:.1f} ps, fine step {step / PS:.2f} ps, "
                  f"edge {target / PS:.1f} ps after code 0's decision point")

    bench, index = await locked_bench(dut, params=params, ratio=ratio, knobs={"detector_extra": extra})
    trim = bench.records[index].trim
    check(trim == start, f"the search ended at {trim:#04x}, not at {start:#04x}")

    # Drift past the end until the trim has moved to the other end of the range
    moved = None
    for _ in range(20000):
        bench.plant.delay_drift += rate
        record = await bench.cycle()
        if record.inj_en and record.trim >> 5 == other:
            moved = record
            break
    check(moved is not None, "no move to the edge one output period away")
    dut._log.info(f"moved to {moved.trim:#04x} after {(moved.index - index) * 0.01:.2f} us, "
                  f"drift {bench.plant.delay_drift / PS:.1f} ps")
    for _ in range(3000):
        bench.plant.delay_drift += rate
        await bench.cycle()
    await bench.run(2000)
    if os.environ.get("MAUPIL_LOGIC_DUMP"):
        with open(output_folder() / f"past_end_{ratio}_{'bottom' if bottom else 'top'}.txt", "w") as dump:
            for r in bench.since(index):
                dump.write(f"{r.index} {r.state} {r.trim} {r.inj_en} {r.cycle.static_error / PS:.2f} "
                           f"{r.cycle.late0}{r.cycle.late1} {int(r.lost)}\n")

    low, high = check_static(bench.injected(index), "past the end")
    dut._log.info(f"static error {low / PS:.1f} to {high / PS:.1f} ps")
    check_no_lost(bench, index, "past the end")


@cocotb.test()
async def dr36_bottom_n10(dut):
    """The edge within a fine step of trim code 0 at N = 10, drifting earlier past it."""
    await drift_past_end(dut, 10, bottom=True)


@cocotb.test()
async def dr36_top_n10(dut):
    """The edge within a fine step of trim code 255 at N = 10, drifting later past it."""
    await drift_past_end(dut, 10, bottom=False)


@cocotb.test()
async def dr36_bottom_n6(dut):
    """The edge within a fine step of trim code 0 at N = 6, drifting earlier past it."""
    await drift_past_end(dut, 6, bottom=True)


@cocotb.test()
async def dr36_top_n6(dut):
    """The edge within a fine step of trim code 255 at N = 6, drifting later past it."""
    await drift_past_end(dut, 6, bottom=False)


@cocotb.test()
async def dr36_search_room(dut):
    """The typical injector at N = 10 with a falling edge of x0 within a fine step of code 0: the search
    must take the edge that leaves the most room to both ends of the range."""
    params = Params.typical()
    step = fine_step(params, 0)
    extra = edge_offset(params, 10, params.sampler_offset + 0.5 * step)
    bench, index = await locked_bench(dut, params=params, ratio=10, knobs={"detector_extra": extra})
    trim = bench.records[index].trim
    check(room(trim) >= 64, f"the search ended at {trim:#04x}, {room(trim)} codes from an end")
    await bench.run(1000)
    low, high = check_static(bench.injected(index), "most room")
    dut._log.info(f"trim {trim:#04x}, static error {low / PS:.1f} to {high / PS:.1f} ps")
    check_no_lost(bench, index, "most room")


# Power-down

def states_of(records):
    """The run of states that the records pass through, each state once a run."""
    runs = []
    for record in records:
        if not runs or runs[-1] != record.state:
            runs.append(record.state)
    return " ".join(STATE_NAMES[state] for state in runs)


async def pd_bench(dut, ratio=8):
    """A harness whose ring rises with its floor filter after each power-down."""
    bench = Harness(dut)
    bench.plant.floor_tau = FLOOR_TAU
    await bench.reset()
    if ratio != 8:
        await bench.write(ADDR_DIV, ratio)
    return bench


async def power_down(bench, cycles=PD_CYCLES, during=None):
    """Hold CTRL.pd for cycles, calling during(bench) midway; check PD on the way and return
    the index of the first cycle in PD."""
    start = bench.index
    entry = bench.records[-1].state
    await bench.write(ADDR_CTRL, CTRL_SEQUENCER | CTRL_PD)
    await bench.run(cycles // 2)
    if during is not None:
        await during(bench)
    await bench.run(cycles - cycles // 2)
    first = start + PD_ENTRY
    before = [record for record in bench.since(start) if record.index < first]
    held = bench.since(first)
    check(all(record.state != PD and not record.pd for record in before), "PD entered before the write arrived")
    check(all(record.state == PD and record.pd for record in held),
          f"PD not held from cycle {PD_ENTRY} after the write: {states_of(held)}")
    check(all(not record.loop_en and not record.inj_en for record in held), "loop_en or inj_en high in PD")
    check(all(not record.lock and not record.cal_fail and not record.lost for record in held),
          "lock, cal_fail or lost set in PD")
    codes = (bench.records[first - 1].band, bench.records[first - 1].trim, bench.records[first - 1].icp)
    check(all((record.band, record.trim, record.icp) == codes for record in held),
          f"band, trim or ICP moved in PD from {codes}")
    check(all(not record.cycle.fb_edges for record in held[1:]), "fb ran in PD")
    bench.log.info(f"PD from {STATE_NAMES[entry]} for {len(held)} cycles with band {codes[0]}, "
                   f"trim {codes[1]:#04x}, ICP {codes[2]}")
    return first


async def wake(bench, ratio, during=None, after=0):
    """Clear CTRL.pd, calling during(bench) after cycles into the bias wait; check the
    wait and the sequence to LOCKED, and return the index of the locked cycle."""
    start = bench.index
    await bench.write(ADDR_CTRL, CTRL_SEQUENCER)
    if during is not None:
        await bench.run(after)
        await during(bench)
    index = await bench.until_locked(WAKE_LIMIT)
    released = start + PD_ENTRY
    span = bench.since(released)
    check(all(record.state == PD and record.pd for record in bench.since(start) if record.index < released),
          "PD left before the write arrived")
    check(all(not record.pd for record in span), "pd high after the release")
    waiting = []
    for record in span:
        if record.state != BIAS:
            break
        waiting.append(record)
    check(len(waiting) >= BIAS_CYCLES, f"the bias wait lasted {len(waiting)} cycles, not {BIAS_CYCLES}")
    check(all(not record.loop_en and not record.inj_en for record in waiting), "loop_en or inj_en high in BIAS")
    check(span[len(waiting)].state == BAND, f"{STATE_NAMES[span[len(waiting)].state]} after the bias wait")
    check(not any(record.cal_fail for record in span), "cal_fail set after the wake")
    check(bench.records[index].n == ratio, f"locked at N = {bench.records[index].n}, not {ratio}")
    check_band_search(bench, ratio, records=span)
    bench.log.info(f"woke through {states_of(span)}: LOCKED {(index - released) * 0.01:.2f} us after pd fell, "
                   f"band {bench.records[index].band}, trim {bench.records[index].trim:#04x}")
    return index


async def check_clear(bench, index, what):
    """No lost and no cal_fail over the whole case, and LOCKED held once locked again."""
    await bench.run(500)
    check_no_lost(bench, index, what)
    check(not any(record.lost for record in bench.records), f"{what}: lost set")
    status = await bench.read(ADDR_STATUS)
    check(status & 0x0f == LOCKED and status & STATUS_LOCK, f"{what}: STATUS reads {status:#04x}, not LOCKED")
    check(not status & (STATUS_LOST | STATUS_CAL_FAIL), f"{what}: STATUS reads {status:#04x}, lost or cal_fail set")


@cocotb.test()
async def pd_locked(dut):
    """pd while LOCKED: PD read back in STATUS and CTRL, no lost, and LOCKED again after the wake."""
    bench = await pd_bench(dut)
    await bench.until_locked()
    await bench.run(500)

    async def read_back(bench):
        status = await bench.read(ADDR_STATUS)
        control = await bench.read(ADDR_CTRL)
        check(status & 0x0f == PD and not status & STATUS_LOCK, f"STATUS reads {status:#04x} in PD")
        check(control == CTRL_SEQUENCER | CTRL_PD, f"CTRL reads {control:#04x} in PD")

    await power_down(bench, during=read_back)
    index = await wake(bench, 8)
    await check_clear(bench, index, "pd while locked")


@cocotb.test()
async def pd_coarse(dut):
    """pd during the coarse trim search, and LOCKED after the wake."""
    bench = await pd_bench(dut)
    await bench.run_until(lambda record: record.state == COARSE and record.trim >> 5 == 3, 6000, "COARSE")
    await power_down(bench, 300)
    index = await wake(bench, 8)
    await check_clear(bench, index, "pd during COARSE")


@cocotb.test()
async def pd_band_search(dut):
    """pd in the middle of band search at N = 10, and LOCKED at 10 after the wake."""
    bench = await pd_bench(dut, ratio=10)
    await bench.run_until(lambda record: record.state == BAND and record.band == 4, 1000, "band search")
    await power_down(bench, 300)
    index = await wake(bench, 10)
    await check_clear(bench, index, "pd during band search")


@cocotb.test()
async def pd_div_write(dut):
    """A DIV write in PD latches N without a restart; the wake locks at the new N."""
    bench = await pd_bench(dut)
    await bench.until_locked()

    async def divide(bench):
        await bench.write(ADDR_DIV, 10)
        await bench.run(2)
        check(bench.state() == PD, f"the DIV write left PD for {STATE_NAMES[bench.state()]}")
        check(int(bench.dut.n.value) == 10, "N not latched in PD")

    await power_down(bench, during=divide)
    index = await wake(bench, 10)
    await check_clear(bench, index, "DIV write in PD")


@cocotb.test()
async def pd_wake_div_write(dut):
    """A DIV write in the bias wait after PD latches N and does not cut the wait."""
    bench = await pd_bench(dut)
    await bench.until_locked()
    await power_down(bench, 200)

    async def divide(bench):
        check(bench.state() == BIAS, f"{STATE_NAMES[bench.state()]} at the DIV write, not BIAS")
        await bench.write(ADDR_DIV, 6)
        await bench.run(2)
        check(bench.state() == BIAS, f"the DIV write cut the bias wait for {STATE_NAMES[bench.state()]}")
        check(int(bench.dut.n.value) == 6, "N not latched in the bias wait")

    index = await wake(bench, 6, during=divide, after=100)
    await check_clear(bench, index, "DIV write in the bias wait")
