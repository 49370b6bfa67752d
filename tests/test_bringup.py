"""Bring-up link, results and program against inputs with known answers"""

import copy
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT))

from maupil.model import ICP_TABLE  # noqa: E402
from maupil.bringup import (CASES as BENCH_CASES, READ, WAIT, WRITE, LinkError, Request, answer,  # noqa: E402
                            failed_checks, parse_request, read_case, summary)


def request_lines(name):
    # Keep carriage returns, so a CRLF line reaches the parser as it was sent
    with open(CASES / name, newline="") as lines:
        return lines.read().splitlines(keepends=True)


# Request lines

def test_known_requests():
    parsed = [parse_request(line) for line in request_lines("bringup_requests_known.txt")]
    assert parsed == [Request(WRITE, 0, 0), Request(WRITE, 2, 160), Request(WAIT, 0, 100), Request(WRITE, 1, 8),
                      Request(READ, 2), Request(READ, 15), Request(WRITE, 5, 255), Request(WAIT, 0, 0),
                      Request(WAIT, 0, 4294967295)]


@pytest.mark.parametrize("line", request_lines("bringup_requests_garbled.txt"))
def test_garbled_request_fails(line):
    with pytest.raises(LinkError):
        parse_request(line)


def test_cut_request_fails():
    whole, cut = request_lines("bringup_requests_cut.txt")
    assert parse_request(whole) == Request(WRITE, 1, 8)
    with pytest.raises(LinkError, match="cut off"):
        parse_request(cut)


def test_missing_request_fails():
    assert request_lines("bringup_requests_empty.txt") == []
    with pytest.raises(LinkError, match="no request"):
        parse_request("")


def test_answers():
    assert answer(Request(READ, 2), 45) == "45\n"
    assert answer(Request(READ, 2), 0) == "0\n"
    assert answer(Request(WRITE, 1, 8)) == "ok\n"
    assert answer(Request(WAIT, 0, 100)) == "ok\n"


@pytest.mark.parametrize("value", [None, -1, 256, 45.0, True])
def test_read_answer_out_of_range_fails(value):
    with pytest.raises(LinkError):
        answer(Request(READ, 2), value)


# Case results

def test_known_result():
    result = read_case(CASES / "bringup_result_known.json")
    assert result["case"] == "restart_after_lost"
    assert result["exit_code"] == 5
    assert result["locked"] is False
    assert failed_checks(result) == ["exit code 0", "locked report with 1 restarts",
                                     "RTL in LOCKED with injection on at N = 8"]


@pytest.mark.parametrize("name", ["bringup_result_garbled.json", "bringup_result_no_exit_code.json",
                                  "bringup_result_no_checks.json", "bringup_result_locked_as_text.json",
                                  "bringup_result_missing.json"])
def test_bad_result_fails(name):
    with pytest.raises(ValueError):
        read_case(CASES / name)


def results_with(unlocked=None, failing=None):
    known = read_case(CASES / "bringup_result_known.json")
    results = []
    for name in BENCH_CASES:
        result = copy.deepcopy(known)
        result["case"] = name
        result["locked"] = name != unlocked
        result["checks"] = [{"what": "exit code", "passed": name != failing}] * (3 if name == failing else 1)
        results.append(result)
    return results


def test_summary_of_clean_cases():
    assert summary(results_with()) == (0, 1)


@pytest.mark.parametrize("case", ["lock_n6", "restart_after_lost"])
def test_one_unlocked_case_clears_locked(case):
    assert summary(results_with(unlocked=case)) == (0, 0)


def test_unlocked_refusal_keeps_locked():
    assert summary(results_with(unlocked="refused_n")) == (0, 1)


def test_power_down_counts_apart_from_the_wake():
    assert summary(results_with(unlocked="power_down_locked")) == (0, 1)
    assert summary(results_with(unlocked="wake_locked")) == (0, 0)


@pytest.mark.parametrize("case", ["lock_n6", "cal_fail"])
def test_failed_checks_are_counted(case):
    assert summary(results_with(failing=case)) == (3, 1)


def test_summary_without_a_case_fails():
    with pytest.raises(ValueError, match="lock_n10"):
        summary([result for result in results_with() if result["case"] != "lock_n10"])


# The C program against a register file whose STATUS follows a script

LOCKED_STATUS = 0x19
RUNNING = 0x04
LOST_STATUS = 0x39
CAL_FAIL_STATUS = 0x4a
PD_STATUS = 0x0c
BIAS_STATUS = 0x01
SEQUENCER = 0x0d


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("bringup") / "maupil_bringup"
    print(f"building {path}")
    done = subprocess.run(["make", "-s", "bringup-code", f"BRINGUP_PROGRAM={path}"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return path


class Registers:
    """DIV takes 6 to 10 or sets ERR; STATUS after start reads the script, its last entry repeated;
    CTRL reads as written, BAND reads 7 and ICP the table's code for N at band 7 unless one is given."""

    def __init__(self, script=(), icp=None, garble=None, cut_after=None, control=0):
        self.script = list(script)
        self.icp = icp
        self.garble = garble
        self.cut_after = cut_after
        self.n = 8
        self.err = False
        self.control = control
        self.started = bool(control & 0x01)
        self.writes = []
        self.waits = []
        self.polls = 0

    def read(self, address):
        if address == 0:
            return self.control
        if address == 1:
            return self.n
        if address == 5:
            return ICP_TABLE[self.n][7] if self.icp is None else self.icp
        if address == 3:
            return 7
        if address == 4:
            return 0x34
        if address == 2 and self.started:
            status = self.script[min(self.polls, len(self.script) - 1)]
            self.polls += 1
            return status
        return 0x80 if self.err else 0x00

    def write(self, address, value):
        self.writes.append((address, value))
        if address == 1:
            if 6 <= value <= 10:
                self.n = value
            else:
                self.err = True
        elif address == 0:
            self.control = value
            self.started = bool(value & 0x01)


def run(program, ratio, registers):
    process = subprocess.Popen([str(program), str(ratio)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    requests = 0
    while line := process.stdout.readline():
        requests += 1
        assert requests < 2000, "the program did not stop"
        if registers.cut_after is not None and requests > registers.cut_after:
            break
        request = parse_request(line)
        if request.kind == READ:
            reply = registers.garble if registers.garble else answer(request, registers.read(request.address))
        elif request.kind == WRITE:
            registers.write(request.address, request.value)
            reply = answer(request)
        else:
            registers.waits.append(request.value)
            reply = answer(request)
        process.stdin.write(reply)
        process.stdin.flush()

        # Close after an answer without its newline, or the program waits for the rest
        if not reply.endswith("\n"):
            process.stdin.close()
    process.stdin.close()
    report = process.stderr.read().splitlines()
    code = process.wait()
    assert len(report) == 1, report
    print(f"exit {code}: {report[0]}")
    return code, report[0]


def test_lock(program):
    registers = Registers([RUNNING] * 3 + [LOCKED_STATUS])
    code, report = run(program, 8, registers)
    assert code == 0
    assert report == "maupil: locked: N = 8, band = 7, trim = 0x34, polls = 11, restarts = 0"
    assert registers.writes == [(0, 0x00), (2, 0xa0), (1, 8), (0, 0x0d)]
    assert registers.waits[0] == 600 and set(registers.waits[1:]) == {128}


def test_lock_must_hold(program):
    registers = Registers([LOCKED_STATUS] * 7 + [RUNNING] + [LOCKED_STATUS])
    code, report = run(program, 6, registers)
    assert code == 0
    assert report.endswith("polls = 16, restarts = 0")


def test_refused_ratio_stops(program):
    registers = Registers([LOCKED_STATUS])
    code, report = run(program, 5, registers)
    assert code == 2
    assert report == "maupil: refused: N = 5, status = 0x80"
    assert (0, 0x0d) not in registers.writes


def test_cal_fail(program):
    code, report = run(program, 10, Registers([RUNNING, LOCKED_STATUS, CAL_FAIL_STATUS]))
    assert code == 3
    assert report == "maupil: cal_fail: N = 10, status = 0x4a, band = 7, trim = 0x34, polls = 3, restarts = 0"


def test_time_out(program):
    code, report = run(program, 8, Registers([RUNNING]))
    assert code == 4
    assert report == "maupil: time-out: N = 8, status = 0x04, polls = 64, restarts = 0"


def test_restart_then_lock(program):
    registers = Registers([LOCKED_STATUS, LOST_STATUS, LOCKED_STATUS])
    code, report = run(program, 8, registers)
    assert code == 0
    assert report.endswith("polls = 10, restarts = 1")
    assert registers.writes[-2:] == [(2, 0x20), (0, 0x0f)]


def test_lost_beyond_restarts(program):
    registers = Registers([LOST_STATUS])
    code, report = run(program, 8, registers)
    assert code == 5
    assert report == "maupil: lost: N = 8, status = 0x39, polls = 3, restarts = 2"
    assert registers.writes.count((0, 0x0f)) == 2


def test_icp_readback(program):
    code, report = run(program, 9, Registers([LOCKED_STATUS], icp=ICP_TABLE[9][7] - 1))
    assert code == 6
    assert report == (f"maupil: readback: N = 9, DIV = 9, band = 7, ICP = {ICP_TABLE[9][7] - 1}, "
                      f"ICP expected = {ICP_TABLE[9][7]}")


@pytest.mark.parametrize("ratio", [6, 10])
def test_icp_taken_at_the_locked_band(program, ratio):
    code, report = run(program, ratio, Registers([LOCKED_STATUS], icp=ICP_TABLE[ratio][7]))
    assert code == 0, report
    assert report.startswith(f"maupil: locked: N = {ratio}, band = 7")


def test_bringup_table_is_the_model_table():
    text = (ROOT / "bringup/maupil_regs.h").read_text()
    start = text.index("#define MAUPIL_ICP_TABLE")
    rows = re.findall(r"\{([0-9u, ]+)\}", text[start:text.index("\n\n", start)])
    assert [tuple(int(code.strip().rstrip("u")) for code in row.split(",")) for row in rows] == \
        [ICP_TABLE[n] for n in sorted(ICP_TABLE)]


@pytest.mark.parametrize("garble", ["4x5\n", "256\n", "-1\n", "ok\n", "\n", "45"])
def test_garbled_answer_fails(program, garble):
    code, report = run(program, 8, Registers([LOCKED_STATUS], garble=garble))
    assert code == 1
    assert report.startswith("maupil: link: ") and report.endswith('to "R 2"')


def test_missing_answer_fails(program):
    code, report = run(program, 8, Registers([LOCKED_STATUS], cut_after=2))
    assert code == 1
    assert report == 'maupil: link: no answer to "D 600"'


@pytest.mark.parametrize("arguments", [[], ["8x"], ["-8"], ["256"], ["8", "9"]])
def test_usage(program, arguments):
    done = subprocess.run([str(program), *arguments], capture_output=True, text=True, input="")
    assert done.returncode == 7
    assert done.stderr.startswith("maupil: usage: ")


# Power-down and wake against the same register file

def test_power_down(program):
    registers = Registers([PD_STATUS], control=SEQUENCER)
    code, report = run(program, "down", registers)
    assert code == 0
    assert report == "maupil: powered down: N = 8, status = 0x0c"
    assert registers.writes == [(0, 0x2d)]
    assert registers.waits == [4]


@pytest.mark.parametrize("status", [LOCKED_STATUS, 0x1c, BIAS_STATUS])
def test_power_down_not_taken(program, status):
    code, report = run(program, "down", Registers([status], control=SEQUENCER))
    assert code == 6
    assert report.startswith("maupil: readback: N = 8, DIV = 8")


def test_wake(program):
    registers = Registers([BIAS_STATUS] * 3 + [LOCKED_STATUS], control=SEQUENCER | 0x20)
    registers.n = 10
    code, report = run(program, "wake", registers)
    assert code == 0
    assert report == "maupil: locked: N = 10, band = 7, trim = 0x34, polls = 11, restarts = 0"
    assert registers.writes == [(2, 0x20), (0, 0x0d)]
    assert set(registers.waits) == {128}


def test_wake_cal_fail(program):
    code, report = run(program, "wake", Registers([BIAS_STATUS, CAL_FAIL_STATUS], control=SEQUENCER | 0x20))
    assert code == 3
    assert report == "maupil: cal_fail: N = 8, status = 0x4a, band = 7, trim = 0x34, polls = 2, restarts = 0"


def test_wake_time_out(program):
    code, report = run(program, "wake", Registers([PD_STATUS], control=SEQUENCER | 0x20))
    assert code == 4
    assert report == "maupil: time-out: N = 8, status = 0x0c, polls = 64, restarts = 0"


def test_wake_icp_readback(program):
    code, report = run(program, "wake", Registers([LOCKED_STATUS], icp=ICP_TABLE[8][7] + 1, control=SEQUENCER))
    assert code == 6
    assert report.endswith(f"ICP = {ICP_TABLE[8][7] + 1}, ICP expected = {ICP_TABLE[8][7]}")


@pytest.mark.parametrize("arguments", [["down", "8"], ["Down"], ["sleep"], ["wake", "wake"]])
def test_command_usage(program, arguments):
    done = subprocess.run([str(program), *arguments], capture_output=True, text=True, input="")
    assert done.returncode == 7
    assert done.stderr.startswith("maupil: usage: ")
