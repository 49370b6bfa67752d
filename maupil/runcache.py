"""Runs that two benches make alike, kept once.

The model and loop benches take the same block runs at a corner, and the loop
bench takes the spe bench's runs too. A run is named by the contents of all that
it reads: its deck, and every file that the deck and its includes name, read
again and hashed (kit files by their path, since the kit does not change under
a run). A second bench that makes the same run at the same corner and sample
takes the first one's log and tables. A bench that asks for a run that another
is making waits for it, and takes it as the first one left it.

The store lives under the project's build folder, so a copy of the project (a
planted fault) keeps its own.
"""

import fcntl
import hashlib
import json
import os
import re
import shutil
from pathlib import Path

VERSION = "1"
STORE = Path(__file__).resolve().parents[1] / "build" / "run_cache"
INCLUDE = re.compile(r"(?im)^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$")
QUOTED = re.compile(r'"([^"\s]+)"')
KEPT_OUT = {".spiceinit"}
HITS = {}


class CacheError(RuntimeError):
    pass


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()


def _read(path, folder, digest, seen):
    """Hash a file named by a deck: its path if it lies in the kit, else its text and
    the files that it names in turn."""
    path = Path(path)
    if not path.is_absolute():
        path = Path(folder) / path
    path = path.resolve()
    if path in seen:
        return
    seen.add(path)
    if kit_root() in path.parents:
        digest.update(f"kit {path}\n".encode())
        return
    if not path.is_file():
        raise CacheError(f"{path} is named by a deck and missing")
    data = path.read_bytes()
    text = data.decode(errors="replace")
    own = _own_lines(text)
    digest.update(f"file {len(own)}\n".encode())
    digest.update(own.encode())
    _names(text, path.parent, digest, seen)


def _own_lines(text):
    """A file's text without its comment lines, which change no run (the cell files
    that signoff writes for each bench differ only in the comment that names the
    bench), and without its include lines, whose files are read in their place
    (each bench's folder has its own copy of the same header and cells)."""
    return "\n".join(line for line in text.split("\n")
                     if not line.lstrip().startswith("*") and not INCLUDE.match(line))


def _names(text, folder, digest, seen):
    for found in INCLUDE.finditer(text):
        name = found.group(2).strip("\"'")
        digest.update(f"{found.group(1).lower()} {found.group(3).strip()}\n".encode())
        _read(name, folder, digest, seen)
    # A file that a model reads, such as the compiled logic that d_cosim loads,
    # is named in quotes
    for found in QUOTED.finditer(text):
        path = Path(found.group(1))
        path = path if path.is_absolute() else Path(folder) / path
        if path.is_file():
            digest.update(f"quoted {found.group(1)}\n".encode())
            _read(path, folder, digest, seen)


def key(deck, folder):
    """The name of a run: a hash of the deck and of all that it reads."""
    digest = hashlib.sha256(f"maupil run {VERSION}\n".encode())
    digest.update(_own_lines(deck).encode())
    _names(deck, Path(folder), digest, set())
    return digest.hexdigest()


def took(folder, name, cpu):
    """The line that a bench logs for a finished run: its CPU seconds, and where the
    run came from the store, the store's name and the first run's CPU seconds. The
    store's notes of the run and its retries in folder are taken out."""
    labels = [label for place, label in list(HITS)
              if place == str(folder) and (label == name or label.startswith(f"{name}_retry"))]
    stored = [HITS.pop((str(folder), label)) for label in labels]
    if stored:
        return (f"{name} took {cpu:.1f} CPU seconds: the same run, {stored[-1][0][:12]}, was in the run store "
                f"from another bench, where it took {stored[-1][1]:.1f}")
    return f"{name} took {cpu:.1f} CPU seconds"


def _snapshot(folder):
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size)
            for path in Path(folder).iterdir() if path.is_file()}


def launch(deck, folder, name, launcher, store=None):
    """Run the deck through launcher, or take the same run from the store. Returns
    what launcher returns: the log, the CPU seconds spent here (0 for a stored
    run) and ngspice's exit code."""
    folder = Path(folder)
    store = Path(store or STORE)
    store.mkdir(parents=True, exist_ok=True)
    name_key = key(deck, folder)
    entry = store / name_key
    with open(store / f"{name_key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        stored = _take(entry, folder)
        if stored is not None:
            log, code, first_cpu = stored
            HITS[(str(folder), name)] = (name_key, first_cpu)
            return log, 0.0, code
        before = _snapshot(folder)
        log, cpu, code = launcher(deck, folder, name)
        after = _snapshot(folder)
        written = sorted(file for file, stamp in after.items()
                         if before.get(file) != stamp and file not in KEPT_OUT and file != f"{name}.sp")
        _keep(entry, folder, written, log, code, cpu)
        return log, cpu, code


def _take(entry, folder):
    """The stored run's log, exit code and first CPU seconds, with its files copied
    into folder; None when there is no whole entry."""
    record = entry / "run.json"
    if not record.is_file():
        return None
    try:
        data = json.loads(record.read_text())
        log, code, files, cpu = data["log"], int(data["code"]), list(data["files"]), float(data["cpu"])
    except (ValueError, KeyError, TypeError) as error:
        raise CacheError(f"{record} is not a stored run: {error}") from None
    for file in files:
        source = entry / file
        if not source.is_file():
            raise CacheError(f"{record} names {file}, which the store lacks")
        shutil.copyfile(source, Path(folder) / file)
    return log, code, cpu


def _keep(entry, folder, files, log, code, cpu):
    """Store the run; the record is written last, so a run cut off leaves no entry."""
    partial = entry.with_name(entry.name + ".partial")
    shutil.rmtree(partial, ignore_errors=True)
    shutil.rmtree(entry, ignore_errors=True)
    partial.mkdir()
    for file in files:
        shutil.copyfile(Path(folder) / file, partial / file)
    (partial / "run.json").write_text(json.dumps({"log": log, "code": code, "files": files, "cpu": cpu}))
    partial.rename(entry)
