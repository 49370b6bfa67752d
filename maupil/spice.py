"""Running ngspice decks and reading what they write."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError

KIT = "ihp-sg13g2"

# A numerical failure runs the deck again another way. A deck error, or any other
# error that ngspice reports, ends the run at once.
NUMERICAL = re.compile(r"(?im)^(.*timestep too small.*|.*singular matrix.*|.*iteration limit reached.*"
                       r"|.*operating point could not be simulated.*|.*transient op failed.*|.*dc solution failed.*)$")
OPERATING_POINT_FAILED = re.compile(r"(?i)operating point could not be simulated|transient op failed"
                                    r"|dc solution failed")
DECK_ERROR = re.compile(r"(?im)^(.*could not find .*|.*unknown subckt.*|.*no such vector.*"
                        r"|\s*error\b.*|.*simulation\(s\) aborted.*)$")
BOUND_REFUSED = re.compile(r"(?i)syntax error parsing breakpoint")
LIMIT_MET = re.compile(r"(?i)condition met: stop\s+after\s+(\d+)")
TABLE = re.compile(r"(?m)^table (\S+) stop (\S+) limit (\S+)\s*$")
TABLE_LINE = re.compile(r"(?m)^table .*$")

# The decks' time step caps keep a run within 1.2 times the points that its stop
# time over its cap gives, so a run that needs POINT_FACTOR times that crawls.
POINT_FACTOR = 10
ATTEMPT_FILE = "attempt.spice"
OPERATING_POINT = "operating point"
TRANSIENT = "transient"


class SimulationError(RuntimeError):
    """ngspice failed, or left out what the bench asked it to write. cpu holds the
    CPU seconds that the failed runs took."""

    def __init__(self, message, cpu=0.0):
        super().__init__(message)
        self.cpu = cpu


class Unfinished(SimulationError):
    """A run that stopped short or did not converge, with the part that failed
    (OPERATING_POINT or TRANSIENT) and the way it was run."""

    def __init__(self, message, kind, way, cpu=0.0):
        super().__init__(message, cpu)
        self.kind, self.way = kind, way


@dataclass(frozen=True)
class OperatingPoint:
    """Options of an operating point method, as a deck's option line reads them."""
    label: str
    noopiter: int
    gminsteps: int
    srcsteps: int
    itl1: int
    itl2: int


@dataclass(frozen=True)
class Transient:
    label: str
    step_scale: float
    gear: int


# Index 0 is the deck's own operating point, which its own option lines set. The
# decks add a 1 pS shunt on every node to the others.
OPERATING_POINTS = (
    None,
    OperatingPoint("direct, then gmin and source stepping", 0, 1, 1, 100, 1000),
    OperatingPoint("source stepping alone", 1, 0, 1, 1000, 1000),
)
TRANSIENTS = (
    Transient("trap at the step cap", 1.0, 0),
    Transient("trap at half the step cap", 0.5, 0),
    Transient("gear at half the step cap", 0.5, 1),
)


@dataclass(frozen=True)
class Way:
    """One way to run a deck: an operating point method and a transient setting,
    each an index into its list."""
    operating_point: int = 0
    transient: int = 0

    def __post_init__(self):
        if not (0 <= self.operating_point < len(OPERATING_POINTS) and 0 <= self.transient < len(TRANSIENTS)):
            raise ValueError(f"no way ({self.operating_point}, {self.transient})")

    def __str__(self):
        method = OPERATING_POINTS[self.operating_point]
        label = "the deck's own operating point" if method is None else method.label
        return f"{label}, {TRANSIENTS[self.transient].label}"

    def after(self, kind):
        """The next way after a failure of the given part, or None when none is left.
        An operating point that failed moves to the next method and keeps the
        transient setting, and a transient that failed moves to the next setting
        and keeps the operating point that was found."""
        if kind == OPERATING_POINT:
            if self.operating_point + 1 < len(OPERATING_POINTS):
                return Way(self.operating_point + 1, self.transient)
            return None
        if kind == TRANSIENT:
            if self.transient + 1 < len(TRANSIENTS):
                return Way(self.operating_point, self.transient + 1)
            return None
        raise ValueError(f"no part {kind!r}")

    def parameters(self):
        """The attempt file's lines, which every deck includes."""
        method = OPERATING_POINTS[self.operating_point] or OPERATING_POINTS[1]
        transient = TRANSIENTS[self.transient]
        return [f"* {self}",
                f".csparam point_factor = {POINT_FACTOR}",
                f".csparam op_way = {self.operating_point}",
                f".csparam op_noopiter = {method.noopiter}",
                f".csparam op_gminsteps = {method.gminsteps}",
                f".csparam op_srcsteps = {method.srcsteps}",
                f".csparam op_itl1 = {method.itl1}",
                f".csparam op_itl2 = {method.itl2}",
                f".csparam step_scale = {transient.step_scale:g}",
                f".csparam gear = {transient.gear}"]


def spiceinit(folder):
    """Copy the kit's .spiceinit beside a deck so the OSDI models load."""
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech/ngspice/.spiceinit"
    if not source.is_file():
        raise SimulationError(f"kit file {source} is missing")
    shutil.copyfile(source, Path(folder) / ".spiceinit")


def launch(deck, folder, name):
    """Run one deck in batch mode in folder, or take the same run that another
    bench made from the run store (maupil.runcache); returns its log, the child
    CPU seconds spent here and ngspice's exit code."""
    from . import runcache
    return runcache.launch(deck, folder, name, launch_ngspice)


def launch_ngspice(deck, folder, name):
    """Run one deck in batch mode in folder; returns its log, the child CPU seconds
    and ngspice's exit code."""
    folder = Path(folder)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    # The child's own CPU time from wait4, since a bench may run decks side by
    # side and the process's children's times would add them up
    with open(folder / f"{name}.out", "w+") as output:
        child = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                 stdout=output, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        log = output.read()
    (folder / f"{name}.out").unlink()
    return log, usage.ru_utime + usage.ru_stime, child.returncode


def table_end(path):
    """Last time of a table that a deck wrote, or None when it holds no point past 0."""
    try:
        time = read_table(path, ["time"])["time"]
    except SimulationError:
        return None
    return float(time[-1]) if time[-1] > 0 else None


def unfinished(log, folder):
    """Why a run that ngspice ended did not finish, as (part, reason), or None when
    it finished. The part is OPERATING_POINT when the log shows a failed operating
    point, else TRANSIENT. A refused point limit, or an error that is not
    numerical, raises SimulationError, since no other way mends it."""
    if BOUND_REFUSED.search(log):
        raise SimulationError("ngspice refused the point limit of a stop after line")
    part = OPERATING_POINT if OPERATING_POINT_FAILED.search(log) else TRANSIENT
    limit = LIMIT_MET.search(log)
    if limit:
        return TRANSIENT, f"stopped at its limit of {limit.group(1)} time points"
    failure = NUMERICAL.search(log)
    if failure:
        return part, f"ngspice reported '{failure.group(1).strip()}'"
    error = DECK_ERROR.search(log)
    if error:
        raise SimulationError(f"ngspice reported '{error.group(1).strip()}'")
    for line in TABLE_LINE.findall(log):
        found = TABLE.match(line)
        try:
            name, stop = found.group(1), float(found.group(2))
            float(found.group(3))
        except (AttributeError, ValueError):
            raise SimulationError(f"the deck's table line '{line.strip()}' is not a name, a stop time and a limit") from None
        end = table_end(Path(folder) / name)
        if end is None:
            return part, f"{name} holds no time point past 0"
        if end < stop * (1 - 1e-5):
            return TRANSIENT, f"{name} ends at {end:.4e} s, short of {stop:.4e} s"
    return None


def attempt(deck, folder, name, way, launcher=launch):
    """Write the attempt file for the way and run the deck once; returns its log
    and CPU seconds, or raises Unfinished or SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ATTEMPT_FILE).write_text("\n".join(way.parameters()) + "\n")
    log, cpu, code = launcher(deck, folder, name)
    (folder / f"{name}.log").write_text(log)
    where = f"see {folder / (name + '.log')}"

    # A deck whose only analysis failed also exits non-zero, so read the log first
    try:
        found = unfinished(log, folder)
    except SimulationError as error:
        raise SimulationError(f"{error} on {name}; {where}", cpu) from None
    if found:
        kind, reason = found
        raise Unfinished(f"{name}: {kind} failed, {reason}, with {way}; {where}", kind, way, cpu)
    if code != 0:
        raise SimulationError(f"ngspice exited {code} on {name}; {where}", cpu)
    return log, cpu


def run(deck, folder, name, way=None, report=None, launcher=launch):
    """Run one deck in folder, returning its log and the CPU seconds of every
    attempt. With no way given, a run that does not converge or stops at its point
    limit runs again the next way, until one finishes or none is left. With a way,
    that way alone runs, and a failure raises Unfinished with its part."""
    report = report or (lambda text: print(text, flush=True))
    current, spent, failures = way or Way(), 0.0, []
    while True:
        label = f"{name}_retry{len(failures)}" if failures else name
        try:
            log, cpu = attempt(deck, folder, label, current, launcher)
            return log, spent + cpu
        except SimulationError as error:
            error.cpu += spent
            if way is not None or not isinstance(error, Unfinished):
                raise
            spent = error.cpu
            failures.append(str(error))
            following = current.after(error.kind)
            if following is None:
                raise SimulationError(f"{name}: no way finished: " + " | ".join(failures), spent) from None
            report(f"{label}: {error.kind} failed; running it again with {following}")
            current = following

            # Remove the failed attempt's tables, so the next can't pass on them
            failed_log = Path(folder) / f"{label}.log"
            for found in TABLE.finditer(failed_log.read_text() if failed_log.is_file() else ""):
                (Path(folder) / found.group(1)).unlink(missing_ok=True)


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path} holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not a number")
    return {name: data[:, header.index(name)] for name in names}


def subckt_names(text):
    return [match.group(1).lower() for match in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)", text)]


def without_subckts(text, names):
    """The netlist with the named subcircuits taken out, for behavioural stand-ins."""
    names = {name.lower() for name in names}
    found = set()
    kept = []
    skipping = False
    for line in text.splitlines():
        opening = re.match(r"(?i)^\s*\.subckt\s+(\S+)", line)
        if opening and opening.group(1).lower() in names:
            skipping = True
            found.add(opening.group(1).lower())
            continue
        if skipping:
            if re.match(r"(?i)^\s*\.ends\b", line):
                skipping = False
            continue
        kept.append(line)
    if found != names:
        raise SimulationError(f"netlist lacks {', '.join(sorted(names - found))}")
    return "\n".join(kept) + "\n"


def fill(template, **values):
    """Put values into @NAME@ slots; every slot must be filled and every value used."""
    text = template
    for key, value in values.items():
        slot = f"@{key.upper()}@"
        if slot not in text:
            raise SimulationError(f"template has no slot {slot}")
        text = text.replace(slot, str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise SimulationError(f"template slots left empty: {', '.join(sorted(set(left)))}")
    return text

