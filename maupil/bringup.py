"""Bring-up link and results"""

import json
import re
from dataclasses import dataclass
from pathlib import Path

CASES = ["lock_n6", "lock_n8", "lock_n10", "refused_n", "cal_fail", "restart_after_lost", "power_down_locked",
         "wake_locked"]
LOCK_CASES = ["lock_n6", "lock_n8", "lock_n10", "restart_after_lost", "wake_locked"]

READ, WRITE, WAIT = "read", "write", "wait"

# Decimal fields without sign, spaces or leading zeros
NUMBER = r"(0|[1-9][0-9]*)"
REQUEST = re.compile(rf"R {NUMBER}|W {NUMBER} {NUMBER}|D {NUMBER}")
ADDRESSES = range(16)
VALUES = range(256)
CYCLES = range(2**32)


class LinkError(ValueError):
    """A request line that breaks the bring-up protocol."""


@dataclass(frozen=True)
class Request:
    kind: str
    address: int = 0
    value: int = 0


def parse_request(line):
    """One request line of the program, with its newline."""
    if not line:
        raise LinkError("no request")
    if not line.endswith("\n"):
        raise LinkError(f"request cut off: {line!r}")
    match = REQUEST.fullmatch(line[:-1])
    if not match:
        raise LinkError(f"garbled request: {line!r}")
    read, write_address, write_value, wait = (match.group(1), match.group(2), match.group(3),
                                              match.group(4))
    if read is not None:
        request = Request(READ, int(read))
    elif write_address is not None:
        request = Request(WRITE, int(write_address), int(write_value))
        if request.value not in VALUES:
            raise LinkError(f"write value out of range: {line!r}")
    else:
        request = Request(WAIT, value=int(wait))
        if request.value not in CYCLES:
            raise LinkError(f"wait out of range: {line!r}")
    if request.address not in ADDRESSES:
        raise LinkError(f"address out of range: {line!r}")
    return request


def answer(request, value=None):
    """The answer line to a request; a read answers with the register's value."""
    if request.kind == READ:
        if not isinstance(value, int) or isinstance(value, bool) or value not in VALUES:
            raise LinkError(f"register value {value!r} out of range")
        return f"{value}\n"
    return "ok\n"


# Case results

FIELDS = {"case": str, "ratio": int, "exit_code": int, "report": str, "cycles": int, "requests": int,
          "locked": bool, "checks": list}


def read_case(path):
    """One case's result file, checked field by field."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no result")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: unreadable result: {error}") from error
    if not isinstance(result, dict):
        raise ValueError(f"{path}: not a result")
    for name, kind in FIELDS.items():
        if name not in result:
            raise ValueError(f"{path}: no {name}")
        value = result[name]
        if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
            raise ValueError(f"{path}: {name} is not a {kind.__name__}")
    if not result["checks"]:
        raise ValueError(f"{path}: no check ran")
    for check in result["checks"]:
        if (not isinstance(check, dict) or not isinstance(check.get("what"), str)
                or not isinstance(check.get("passed"), bool)):
            raise ValueError(f"{path}: garbled check {check!r}")
    return result


def failed_checks(result):
    return [check["what"] for check in result["checks"] if not check["passed"]]


def summary(results):
    """Failed checks over every case, and 1 when every lock case ended locked."""
    names = [result["case"] for result in results]
    missing = [name for name in CASES if name not in names]
    if missing:
        raise ValueError(f"no result for {', '.join(missing)}")
    failures = sum(len(failed_checks(result)) for result in results)
    locked = all(result["locked"] for result in results if result["case"] in LOCK_CASES)
    return failures, int(locked)
