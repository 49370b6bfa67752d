"""Bring-up bench cases"""

import json
import os
import re
import subprocess
from pathlib import Path

import cocotb

from harness import ADDR_BAND, ADDR_TRIM, FAIL, IDLE, LOCKED, PD, STATE_NAMES, Harness
from maupil.bringup import READ, WRITE, LinkError, answer, parse_request

REQUEST_LIMIT = 4000
CYCLE_LIMIT = 40000
FREQUENCY_ERROR = 0.02
RESET_RATIO = 8
LOCKED_REPORT = r"maupil: locked: N = {ratio}, band = (\d+), trim = 0x([0-9a-f]{{2}}), polls = \d+, restarts = {restarts}"
PD_CYCLES = 500


def output_folder():
    return Path(os.environ.get("MAUPIL_LOGIC_OUT", "."))


class ServedHarness(Harness):
    """The harness with a frequency error applied at the first LOCKED cycle and removed once lost is set."""

    def __init__(self, dut, disturb=False):
        super().__init__(dut)
        self.disturb = disturb
        self.disturbed_at = None
        self.lost_at = None

    async def cycle(self):
        record = await super().cycle()
        if self.disturb and self.disturbed_at is None and record.state == LOCKED and record.inj_en:
            self.plant.frequency_error = FREQUENCY_ERROR
            self.disturbed_at = record.index
        elif self.disturbed_at is not None and self.lost_at is None and record.lost:
            self.plant.frequency_error = None
            self.lost_at = record.index
        return record


class Case:
    def __init__(self, dut, name, ratio):
        self.dut = dut
        self.name = name
        self.ratio = ratio
        self.checks = []
        self.exit_code = -1
        self.report = ""
        self.requests = 0
        self.served = {}

    def check(self, what, passed):
        self.checks.append({"what": what, "passed": bool(passed)})
        self.dut._log.info(f"{'pass' if passed else 'FAIL'}: {what}")
        return bool(passed)

    def write(self, bench, locked):
        result = {"case": self.name, "ratio": self.ratio, "exit_code": self.exit_code, "report": self.report,
                  "cycles": bench.index, "requests": self.requests, "locked": bool(locked),
                  "checks": self.checks}
        (output_folder() / f"{self.name}.json").write_text(json.dumps(result, indent=1))


async def serve(case, bench, process):
    """Answer the program's requests until it closes its output; return a link error or None."""
    while True:
        line = process.stdout.readline()
        if not line:
            return None
        case.requests += 1
        if case.requests > REQUEST_LIMIT:
            return f"more than {REQUEST_LIMIT} requests"
        try:
            request = parse_request(line)
        except LinkError as error:
            return str(error)

        # Carry out the access or the wait on the RTL
        if request.kind == READ:
            value = await bench.read(request.address)
            case.served[request.address] = value
        elif request.kind == WRITE:
            await bench.write(request.address, request.value)
            value = None
        else:
            if bench.index + request.value > CYCLE_LIMIT:
                return f"wait beyond {CYCLE_LIMIT} reference cycles"
            await bench.run(request.value)
            value = None
        if bench.index > CYCLE_LIMIT:
            return f"more than {CYCLE_LIMIT} reference cycles"

        try:
            process.stdin.write(answer(request, value))
            process.stdin.flush()
        except BrokenPipeError:
            return f"the program closed its input after {line.strip()!r}"


async def run_program(case, bench, command=None):
    """Run the program against the RTL, at the case's N or with a command; the report is
    its one line on stderr."""
    program = os.environ["MAUPIL_BRINGUP_PROGRAM"]
    argument = command or str(case.ratio)
    report_path = output_folder() / (f"{case.name}_{command}.report" if command else f"{case.name}.report")
    with open(report_path, "w") as report:
        process = subprocess.Popen([program, argument], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                   stderr=report, text=True, bufsize=1)
        error = "the bench stopped"
        try:
            error = await serve(case, bench, process)
        finally:
            # Kill the program only when it still waits for an answer
            if error is not None and process.poll() is None:
                process.kill()
            process.stdin.close()
            process.stdout.close()
            case.exit_code = process.wait()
    label = f"{command}: " if command else ""
    case.check(f"{label}link served ({error})" if error else f"{label}link served", error is None)
    lines = report_path.read_text().splitlines()
    case.report = lines[0] if len(lines) == 1 else " | ".join(lines)
    case.check(f"{label}one report line", len(lines) == 1)
    bench.dut._log.info(f"exit {case.exit_code} after {bench.index} cycles: {case.report}")


def rtl_locked(bench, ratio):
    # Injection is held off in one sampling cycle of 16
    last = bench.records[-16:]
    return (bench.state() == LOCKED and len(last) == 16 and all(record.state == LOCKED for record in last)
            and sum(record.inj_en for record in last) >= 15 and int(bench.dut.n.value) == ratio)


def check_locked(case, bench, restarts):
    dut = bench.dut
    case.check("exit code 0", case.exit_code == 0)
    match = re.fullmatch(LOCKED_REPORT.format(ratio=case.ratio, restarts=restarts), case.report)
    case.check(f"locked report with {restarts} restarts", match)
    in_lock = rtl_locked(bench, case.ratio)
    case.check(f"RTL in LOCKED with injection on at N = {case.ratio}", in_lock)

    # TRIM reads the live code, which moves in sampling cycles, so compare with the values served
    if match:
        case.check("reported codes are those read",
                   int(match.group(1)) == case.served.get(ADDR_BAND)
                   and int(match.group(2), 16) == case.served.get(ADDR_TRIM))
        case.check("reported band is the RTL's", int(match.group(1)) == int(dut.band.value))
    return case.exit_code == 0 and match is not None and in_lock


async def lock_case(dut, name, ratio):
    bench = ServedHarness(dut)
    case = Case(dut, name, ratio)
    await bench.reset()
    await run_program(case, bench)
    locked = check_locked(case, bench, 0)
    case.write(bench, locked)


@cocotb.test()
async def lock_n6(dut):
    """N = 6 from reset to LOCKED."""
    await lock_case(dut, "lock_n6", 6)


@cocotb.test()
async def lock_n8(dut):
    """N = 8 from reset to LOCKED."""
    await lock_case(dut, "lock_n8", 8)


@cocotb.test()
async def lock_n10(dut):
    """N = 10 from reset to LOCKED."""
    await lock_case(dut, "lock_n10", 10)


@cocotb.test()
async def refused_n(dut):
    """N = 11 sets ERR, is not taken, and the program stops with the sequencer idle."""
    bench = ServedHarness(dut)
    case = Case(dut, "refused_n", 11)
    await bench.reset()
    await run_program(case, bench)
    case.check("exit code 2", case.exit_code == 2)
    case.check("refused report", re.fullmatch(r"maupil: refused: N = 11, status = 0x[89a-f][0-9a-f]", case.report))
    case.check("ERR set in the RTL", int(dut.regs.err.value) == 1)
    case.check(f"N kept at {RESET_RATIO}", int(dut.n.value) == RESET_RATIO)
    case.check("sequencer idle", bench.state() == IDLE)
    case.write(bench, False)


@cocotb.test()
async def cal_fail(dut):
    """A ring at 0.3 of its speed can't reach the target; the program reports cal_fail."""
    bench = ServedHarness(dut)
    bench.plant.ring_scale = 0.3
    case = Case(dut, "cal_fail", 8)
    await bench.reset()
    await run_program(case, bench)
    case.check("exit code 3", case.exit_code == 3)
    case.check("cal_fail report", re.fullmatch(r"maupil: cal_fail: N = 8, status = 0x[4-7c-f][0-9a-f], band = \d+, "
                                               r"trim = 0x[0-9a-f]{2}, polls = \d+, restarts = 0", case.report))
    case.check(f"RTL in FAIL (state {STATE_NAMES[bench.state()]})", bench.state() == FAIL)
    case.write(bench, False)


@cocotb.test()
async def restart_after_lost(dut):
    """A 2% frequency error at the first LOCKED cycle sets lost; the program restarts and locks again."""
    bench = ServedHarness(dut, disturb=True)
    case = Case(dut, "restart_after_lost", 8)
    await bench.reset()
    await run_program(case, bench)
    case.check("frequency error applied in LOCKED", bench.disturbed_at is not None)
    case.check("lost set by the error", bench.lost_at is not None)
    if bench.lost_at is not None:
        dut._log.info(f"error applied at cycle {bench.disturbed_at}, lost at cycle {bench.lost_at}")
    locked = check_locked(case, bench, 1)
    case.write(bench, locked)


async def power_down_case(case, bench):
    """Power up at the case's N, then power down; check PD in the RTL for PD_CYCLES."""
    await run_program(case, bench)
    check_locked(case, bench, 0)
    await run_program(case, bench, "down")
    start = bench.index
    await bench.run(PD_CYCLES)
    held = bench.since(start)
    dut = bench.dut
    case.check("down: exit code 0", case.exit_code == 0)
    case.check("down: powered-down report",
               re.fullmatch(rf"maupil: powered down: N = {case.ratio}, status = 0x0c", case.report))
    case.check(f"RTL in PD (state {STATE_NAMES[bench.state()]})", bench.state() == PD)
    case.check("pd held high, loop_en and inj_en low",
               all(record.pd and not record.loop_en and not record.inj_en for record in held))
    case.check("lock low and lost clear in PD", all(not record.lock and not record.lost for record in held))
    case.check("lost never set", int(dut.regs.lost_sticky.value) == 0
               and not any(record.lost for record in bench.records))


@cocotb.test()
async def power_down_locked(dut):
    """Power-down while locked: STATUS reads PD, lock low and no lost."""
    bench = ServedHarness(dut)
    case = Case(dut, "power_down_locked", 8)
    await bench.reset()
    await power_down_case(case, bench)
    case.write(bench, False)


@cocotb.test()
async def wake_locked(dut):
    """Power-down while locked, then the wake back to LOCKED at the same N."""
    bench = ServedHarness(dut)
    case = Case(dut, "wake_locked", 8)
    await bench.reset()
    await power_down_case(case, bench)
    start = bench.index
    await run_program(case, bench, "wake")
    locked = check_locked(case, bench, 0)
    case.check("lost never set", not any(record.lost for record in bench.records))
    woke = [record for record in bench.since(start) if not record.pd]
    case.check("pd released", bool(woke))
    if woke:
        first = next((record for record in woke if record.state == LOCKED), None)
        if first is not None:
            dut._log.info(f"LOCKED {(first.index - woke[0].index) * 0.01:.2f} us after pd fell")
    case.write(bench, locked)
