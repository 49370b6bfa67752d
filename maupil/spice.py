"""Running ngspice decks and reading what they write."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasureError

KIT = "ihp-sg13g2"
FAILURE = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*singular matrix.*|.*could not find .*|.*unknown subckt.*|.*no such vector.*)$")


class SimulationError(RuntimeError):
    """ngspice failed, or left out what the bench asked it to write."""


def spiceinit(folder):
    """Copy the kit's .spiceinit beside a deck so the OSDI models load."""
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech/ngspice/.spiceinit"
    if not source.is_file():
        raise SimulationError(f"kit file {source} is missing")
    shutil.copyfile(source, Path(folder) / ".spiceinit")


def run(deck, folder, name):
    """Run one deck in batch mode in folder, returning its log and the child CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    before = os.times()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    after = os.times()
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {name}; see {folder / (name + '.log')}")
    found = FAILURE.search(log)
    if found:
        raise SimulationError(f"ngspice reported '{found.group(1).strip()}' on {name}; see {folder / (name + '.log')}")
    return log, cpu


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

