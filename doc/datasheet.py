#!/usr/bin/env python3
# Maupil datasheet generator

import argparse
import csv
import fnmatch
import itertools
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "doc/datasheet.in.md"
OUTPUT = ROOT / "doc/datasheet.md"
HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"
REFERENCE_HZ = 100e6
NETLISTS = ("schematic", "configured", "layout")

# Figures that benches/model.py computes from the loop model. Its other figure,
# fine_coarse_ratio_min, comes straight from the injector's simulated delays.
MODEL_FIGURES = {"model.bw_min_mhz", "model.bw_max_mhz", "model.pm_min_deg", "model.lock_us", "model.wake_us",
                 "model.jitter_ps", "model.sampling_spur_dbc"}
COMPARED_FIGURES = {"loop.step_error_pct"}

# Benches whose figures come from the logic or the C code, even where they
# measure some circuits first
CODE_SOURCES = {
    "logic": "RTL around the model",
    "loss": "RTL around the model",
    "reset": "RTL",
    "flow": "logic layout from the flow",
    "bringup": "C on the RTL and the model",
}
DRAWN_LABELS = {"injected_ring": "ring"}
UNITS = {"us": "µs", "deg": "°", "ratio": ""}
CONDITION_UNITS = {"vdd": "V", "temp": "°C"}


class DatasheetError(Exception):
    pass


def say(text):
    print(f"datasheet: {text}", flush=True)


@dataclass(frozen=True)
class Point:
    corner: str
    conditions: tuple = ()
    sample: int | None = None

    def label(self, with_corner=True):
        parts = [self.corner] if with_corner else []
        order = sorted(self.conditions, key=lambda item: (item[0] != "vdd", item[0] != "temp", item[0]))
        for key, value in order:
            unit = CONDITION_UNITS.get(key)
            parts.append(f"{value:g} {unit}" if unit else f"{key} {value:g}")
        if self.sample is not None:
            parts.append(f"sample {self.sample}")
        return ", ".join(parts)


@dataclass
class Row:
    config: str
    name: str
    figure: str
    minimum: Decimal | None
    maximum: Decimal | None
    unit: str
    about: str
    corners: list
    at: dict
    samples: int
    stretch: bool
    locked: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Config:
    name: str
    path: Path
    root: Path
    corners: list
    rows: dict
    benches: dict
    layouts: set


@dataclass
class Summary:
    row: Row
    values: list = field(default_factory=list)
    expected: list = field(default_factory=list)
    source: str = ""
    reason: str | None = None


# Configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} can't be read: {error}") from None


def decimal_limit(value, where):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{where}: the limit {value!r} is not a number")
    return Decimal(str(value))


def load_config(path, root):
    """Rows, corners and benches of one configuration and the files it includes."""
    path = Path(path)
    top = read_toml(path)
    included = top.get("include", [])
    parts = [(read_toml(root / name), True) for name in ([included] if isinstance(included, str) else included)]
    parts.append((top, False))
    name = top.get("name", path.stem)
    corners, rows, benches, layouts = [], {}, {}, set()
    for data, locked in parts:
        corners += [corner["name"] for corner in data.get("corner", [])]
        for bench in data.get("bench", []):
            cells = bench.get("cell", [])
            benches[bench["name"]] = [cells] if isinstance(cells, str) else list(cells)
        library = data.get("library", {})
        if "layout" in library:
            layouts.update(library.get("cells", []))
        layouts.update(cell["name"] for cell in data.get("cell", []) if "layout" in cell)
        for spec in data.get("spec", []):
            where = f"{path.name}, row {spec.get('name')}"
            if "name" not in spec or "figure" not in spec:
                raise DatasheetError(f"{where}: a row needs a name and a figure")
            row = Row(config=name, name=spec["name"], figure=spec["figure"],
                      minimum=decimal_limit(spec.get("min"), where), maximum=decimal_limit(spec.get("max"), where),
                      unit=spec.get("unit", ""), about=spec.get("about", ""), corners=list(spec.get("corners", [])),
                      at={key: value if isinstance(value, list) else [value] for key, value in spec.get("at", {}).items()},
                      samples=int(spec.get("samples", 0)), stretch=bool(spec.get("stretch", False)), locked=locked)
            if row.minimum is None and row.maximum is None:
                raise DatasheetError(f"{where}: the row has no limit")
            if row.name in rows:
                raise DatasheetError(f"{where}: the row is given twice")
            rows[row.name] = row
    if not corners:
        raise DatasheetError(f"{path} names no corner")
    return Config(name=name, path=path, root=root, corners=corners, rows=rows, benches=benches, layouts=layouts)


def expected_points(row, corners):
    """Every point at which signoff runs the row, in run order."""
    if row.corners:
        names = row.corners
    elif row.samples:
        names = [TYPICAL]
    else:
        names = corners
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise DatasheetError(f"row {row.name} names corners {unknown} that the configuration lacks")
    keys = list(row.at)
    combos = list(itertools.product(*(row.at[key] for key in keys))) or [()]
    points = []
    for name in names:
        for combo in combos:
            conditions = tuple(sorted((key, float(value)) for key, value in zip(keys, combo)))
            if row.samples:
                points += [Point(name, conditions, sample) for sample in range(1, row.samples + 1)]
            else:
                points.append(Point(name, conditions))
    return points


def read_pending(path):
    """Keys and reasons of signoff/pending."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}, line {number}: a key without a reason")
        entries.append((parts[0], parts[1].strip()))
    return entries


def pending_reason(entries, config, row):
    key = f"{config}:spec:{row}"
    for pattern, reason in entries:
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


# Values of a run

def parse_where(text, corners, origin):
    tokens = text.split()
    if not tokens or tokens[0] not in corners:
        raise DatasheetError(f"{origin}: no known corner in where {text!r}")
    if len(tokens) == 3 and tokens[1] == "sample":
        if not tokens[2].isdigit():
            raise DatasheetError(f"{origin}: bad sample in where {text!r}")
        return Point(tokens[0], (), int(tokens[2]))
    conditions = []
    for token in tokens[1:]:
        key, equals, value = token.partition("=")
        try:
            conditions.append((key, float(value)))
        except ValueError:
            raise DatasheetError(f"{origin}: can't read {token!r} in where {text!r}") from None
        if not equals or not key:
            raise DatasheetError(f"{origin}: can't read {token!r} in where {text!r}")
    return Point(tokens[0], tuple(sorted(conditions)))


def read_values(path, config):
    """Values by row from a values.csv that signoff left, read strictly."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    seen = set()
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(HEADER)}")
    for number, fields in enumerate(lines[1:], 2):
        origin = f"{path}, line {number}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{origin}: {len(fields)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = fields
        row = config.rows.get(name)
        if row is None:
            raise DatasheetError(f"{origin}: row {name!r} is not in {config.path.name}")
        try:
            value = Decimal(text)
        except InvalidOperation:
            raise DatasheetError(f"{origin}: value {text!r} is not a number") from None
        if not value.is_finite():
            raise DatasheetError(f"{origin}: value {text!r} is not finite")
        if unit != row.unit:
            raise DatasheetError(f"{origin}: unit {unit!r}, but the row's unit is {row.unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{origin}: netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
        point = parse_where(where, config.corners, origin)
        if (name, point) in seen:
            raise DatasheetError(f"{origin}: row {name} at {where} is given twice")
        seen.add((name, point))
        values.setdefault(name, []).append((point, value, netlist))
    return values


def read_report(path, config):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} can't be read: {error}") from None
    for key in ("name", "verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key!r}")
    if report["name"] != config.name:
        raise DatasheetError(f"{path} is the report of {report['name']}, not {config.name}")
    return report


# Limits and margins

def margin(row, value):
    sides = []
    if row.maximum is not None:
        sides.append(row.maximum - value)
    if row.minimum is not None:
        sides.append(value - row.minimum)
    return min(sides)


def worst(row, values):
    """The value with the least margin, the first of equals in run order."""
    return min(values, key=lambda item: margin(row, item[1]))


def unit_text(unit):
    return UNITS.get(unit, unit)


def with_unit(number, unit):
    shown = unit_text(unit)
    if shown in ("%", "°"):
        return f"{number}{shown}"
    return f"{number} {shown}" if shown else f"{number}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        if row.minimum == -row.maximum:
            return f"within ±{with_unit(row.maximum, row.unit)}"
        return f"{row.minimum} to {with_unit(row.maximum, row.unit)}"
    if row.maximum is not None:
        return f"at most {with_unit(row.maximum, row.unit)}"
    return f"at least {with_unit(row.minimum, row.unit)}"


# Source of each figure

def bench_cells(folder, cells):
    """Cells that each run of a bench simulated from an extraction, from its cells.spice."""
    files = sorted(folder.glob("*/cells.spice"))
    if not files:
        raise DatasheetError(f"{folder} holds no cells.spice, so the netlists of its runs are unknown")
    found = None
    for path in files:
        marks = {}
        for line in path.read_text().splitlines():
            match = re.fullmatch(r"\* (\S+?)(, extracted by .+)?", line.strip())
            if match and match.group(1) in cells:
                marks[match.group(1)] = bool(match.group(2))
        missing = [cell for cell in cells if cell not in marks]
        if missing:
            raise DatasheetError(f"{path} holds no netlist of {', '.join(missing)}")
        extracted = frozenset(cell for cell, mark in marks.items() if mark)
        if found is not None and extracted != found:
            raise DatasheetError(f"the runs in {folder} simulated different netlists")
        found = extracted
    return found


def circuit_source(cells, extracted):
    if not extracted:
        return "schematic"
    if set(cells) <= extracted:
        return "extracted layout"
    names = ", ".join(DRAWN_LABELS.get(cell, cell) for cell in sorted(extracted))
    return f"extracted {names}"


# A row comes from the RTL, the flow or C when its bench runs the logic or the
# bring-up code, from the model when benches/model.py computes its figure from
# the loop model, and otherwise from the netlists that its runs' cells.spice
# hold, so the drawn cell counts as extracted wherever the run simulated its
# extraction, whatever the netlist column of values.csv says.
def row_source(row, config, spec_folder, values):
    cells = config.benches.get(row.bench)
    if row.bench in CODE_SOURCES:
        return CODE_SOURCES[row.bench]
    if cells is None:
        raise DatasheetError(f"row {row.name} has values, but {config.path.name} has no bench {row.bench}")
    if row.figure in MODEL_FIGURES:
        return "model"
    if not cells:
        raise DatasheetError(f"bench {row.bench} simulates no cell, and its source is not known")
    extracted = bench_cells(spec_folder / row.bench, cells)
    if not extracted and any(netlist == "layout" for _, _, netlist in values):
        raise DatasheetError(f"row {row.name} is marked layout, but its runs simulated no extraction")
    source = circuit_source(cells, extracted)
    if row.figure in COMPARED_FIGURES:
        return f"{source} and model"
    return source


# Summaries

def summarise(config, spec_folder, values, pending):
    summaries = []
    for row in config.rows.values():
        summary = Summary(row=row, expected=expected_points(row, config.corners))
        measured = values.get(row.name, [])
        points = {point for point, _, _ in measured}
        extra = points - set(summary.expected)
        if extra:
            raise DatasheetError(f"row {row.name} has values at {', '.join(sorted(p.label() for p in extra))}, "
                                 "where the configuration runs no point")
        summary.reason = pending_reason(pending, config.name, row.name)
        if len(points) < len(summary.expected) and summary.reason is None:
            raise DatasheetError(f"row {row.name} of {config.name} has {len(points)} of {len(summary.expected)} "
                                 "values and is not in signoff/pending")
        order = {point: index for index, point in enumerate(summary.expected)}
        summary.values = sorted(((point, value) for point, value, _ in measured), key=lambda item: order[item[0]])
        summary.source = row_source(row, config, spec_folder, measured) if measured else \
            CODE_SOURCES.get(row.bench, "")
        summaries.append(summary)
    return summaries


def corner_cell(summary, corner):
    values = [(point, value) for point, value in summary.values if point.corner == corner]
    if not values:
        expected = any(point.corner == corner for point in summary.expected)
        return "not measured" if expected and summary.values else ""
    point, value = worst(summary.row, values)
    if len(values) == 1 and not point.conditions and point.sample is None:
        return f"{value}"
    return f"{value} at {point.label(with_corner=False)}"


def spread_cell(summary):
    if len(summary.values) < 2:
        return ""
    numbers = [value for _, value in summary.values]
    kind = "samples" if summary.row.samples else "points" if summary.row.at else "corners"
    return f"{min(numbers)} to {max(numbers)} over {len(numbers)} of {len(summary.expected)} {kind}"


def known_unmet(summary):
    """A row whose signoff/pending reason says that it is unmet, from runs that the reason names."""
    return bool(summary.reason) and summary.reason.startswith("unmet")


def status_cell(summary):
    row = summary.row
    reason = f" ({summary.reason})" if summary.reason else ""
    if not summary.values:
        return f"unmet{reason}" if known_unmet(summary) else f"not measured{reason}"
    if len(summary.values) < len(summary.expected):
        return f"unmet, {len(summary.values)} of {len(summary.expected)} measured{reason}"
    met = margin(row, worst(row, summary.values)[1]) >= 0
    if row.stretch:
        return "met, stretch row" if met else "unmet, stretch row that gates nothing"
    return "met" if met else f"unmet{reason}"


def margin_cell(summary):
    if not summary.values:
        return ""
    point, value = worst(summary.row, summary.values)
    return f"{with_unit(margin(summary.row, value), summary.row.unit)} at {point.label()}"


def row_cell(row):
    return f"{row.name} ({row.about})" if row.about else row.name


def results_table(summaries, corners, run, shared_benches):
    head = ["row", "limit", *corners, "least to greatest", "margin", "status", "run", "from"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for summary in summaries:
        row = summary.row
        if summary.values:
            bench = f"{row.bench} bench of {row.config}" if row.bench in shared_benches else f"{row.bench} bench"
            made = f"{run}, {bench}"
        elif known_unmet(summary):
            made = f"no figure in the {run}"
        else:
            made = "not run"
        cells = [row_cell(row), limit_text(row), *(corner_cell(summary, corner) for corner in corners),
                 spread_cell(summary), margin_cell(summary), status_cell(summary), made, summary.source]
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    return "\n".join(lines)


# Figures that don't bind

def flow_figures(spec_folder):
    logs = sorted(spec_folder.glob("flow/*/command.log"))
    if len(logs) != 1:
        raise DatasheetError(f"{spec_folder / 'flow'} holds {len(logs)} command.log files, not one")
    figures = {}
    for line in logs[0].read_text().splitlines():
        match = re.fullmatch(r"(area_um2|cells) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{logs[0]}: can't read {line.strip()!r}") from None
    missing = [name for name in ("area_um2", "cells") if name not in figures]
    if missing:
        raise DatasheetError(f"{logs[0]} prints no {' or '.join(missing)}")
    return figures


def figures_table(configs, reports, build, run, pending):
    lines = ["| figure | value | run | from |", "|---|---|---|---|"]

    # Add the drawn cells' areas from the layout checks
    drawn = sorted(set().union(*(config.layouts for config in configs)))
    for cell in drawn:
        areas = [(name, report["figures"][f"{cell}.area_um2"]) for name, report in reports.items()
                 if f"{cell}.area_um2" in report["figures"]]
        if not areas:
            raise DatasheetError(f"no report of this run carries the area of the drawn cell {cell}")
        name, entry = areas[0]
        area = entry["value"] if isinstance(entry, dict) else entry
        lines.append(f"| area of the drawn cell {cell} | {float(area):.0f} µm² | {run}, layout checks of {name} "
                     "| extracted layout |")

    # Add the logic's area from the flow bench, or why it is missing
    flows = [config for config in configs if "flow" in config.benches]
    if flows:
        figures = flow_figures(build / flows[0].name / "spec")
        lines.append(f"| area of the logic | {figures['area_um2']:.0f} µm² in {figures['cells']:.0f} cells "
                     f"| {run}, flow bench | {CODE_SOURCES['flow']} |")
    else:
        reasons = [pending_reason(pending, config.name, row.name)
                   for config in configs for row in config.rows.values() if row.bench == "flow"]
        reasons = [reason for reason in reasons if reason]
        if not reasons:
            raise DatasheetError("no flow bench, and signoff/pending gives no reason for its rows")
        lines.append(f"| area of the logic | not measured ({reasons[0]}) | not run | {CODE_SOURCES['flow']} |")
    return "\n".join(lines)


# Template

def rtl_parameter(root, module, name):
    path = root / "rtl" / f"{module}.sv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    pattern = rf"(?:parameter|localparam)\s+(?:logic\s*)?(?:\[[^\]]*\]\s*)?{re.escape(name)}\s*=\s*([^,;)\s]+)"
    match = re.search(pattern, path.read_text())
    if not match:
        raise DatasheetError(f"{path} has no parameter {name}")
    literal = match.group(1)
    sized = re.fullmatch(r"\d*'([hdb])([0-9a-fA-F_]+)", literal)
    if sized:
        base = {"h": 16, "d": 10, "b": 2}[sized.group(1)]
        value = int(sized.group(2).replace("_", ""), base)
        return f"0x{value:02X}" if base == 16 else f"{value}"
    if literal.isdigit():
        return literal
    raise DatasheetError(f"{path}: can't read the value {literal!r} of {name}")


def icp_after_reset(root):
    """What a read of ICP returns after reset: the manual code in manual mode, else
    the sequencer's table entry for the reset N and band."""
    if int(rtl_parameter(root, "maupil_logic", "CTRL_RESET"), 0) & 0x10:
        return rtl_parameter(root, "maupil_logic", "ICP_RESET")
    ratio = int(rtl_parameter(root, "maupil_logic", "DIV_RESET"), 0)
    band = int(rtl_parameter(root, "maupil_logic", "BAND_RESET"), 0)
    path = root / "rtl" / "maupil_sequencer.sv"
    match = re.search(rf"localparam\s+logic\s*\[63:0\]\s*ICP_N{ratio}\s*=\s*\{{([^}}]*)\}}", path.read_text())
    if not match:
        raise DatasheetError(f"{path} has no ICP table row for N = {ratio}")
    codes = [re.fullmatch(r"\s*4'd(\d+)\s*", code) for code in match.group(1).split(",")]
    if len(codes) != 16 or not all(codes):
        raise DatasheetError(f"{path}: the ICP table row for N = {ratio} is not 16 codes")
    return codes[15 - band].group(1)


def fill(template, parts, root):
    def replace(match):
        words = match.group(1).split()
        if words == ["rtl", "icp", "after", "reset"]:
            return icp_after_reset(root)
        if words[0] == "rtl" and len(words) == 3:
            return rtl_parameter(root, words[1], words[2])
        if words[0] == "rtl" and len(words) == 4 and words[3] == "us":
            cycles = int(rtl_parameter(root, words[1], words[2]), 0)
            return f"{cycles * 1e6 / REFERENCE_HZ:g} µs"
        if len(words) == 1 and words[0] in parts:
            return parts[words[0]]
        raise DatasheetError(f"the template's placeholder {match.group(0)!r} is not known")

    missing = [name for name in parts if "{{ " + name + " }}" not in template]
    if missing:
        raise DatasheetError(f"the template has no place for {', '.join(missing)}")
    return re.sub(r"\{\{\s*(.+?)\s*\}\}", replace, template)


# Run folders

def locate(run_folder, names):
    """The build/signoff folder of a project root, a build folder or that folder itself."""
    for candidate in (run_folder / "build/signoff", run_folder / "signoff", run_folder):
        if all((candidate / name).is_dir() for name in names):
            return candidate
    raise DatasheetError(f"{run_folder} holds no sign-off results of {', '.join(names)}")


def run_commit(folder):
    try:
        done = subprocess.run(["git", "-C", str(folder), "rev-parse", "HEAD"], capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("git is missing, so the run's commit can't be read") from None
    return done.stdout.strip() if done.returncode == 0 else None


def run_name(given, folder):
    """The run's name, checked against the commit of the clone that holds its results."""
    commit = run_commit(folder)
    if given is None:
        if commit is None:
            raise DatasheetError(f"{folder} is in no git clone, so give the run's name with --run-name")
        return f"run of {commit[:7]}"
    for word in re.findall(r"\b[0-9a-f]{7,40}\b", given):
        if commit is not None and not commit.startswith(word):
            raise DatasheetError(f"the run's name names {word}, but {folder} is in a clone at {commit[:7]}")
    return given


def build_datasheet(run_folder, given_name=None, template=TEMPLATE, root=None):
    """The datasheet's text. The configurations come from root, else from the run's
    own project root, else from this project."""
    run_folder = Path(run_folder).resolve()
    if root is None:
        root = run_folder if (run_folder / "signoff/pending").is_file() else ROOT
    root = Path(root).resolve()
    paths = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not paths:
        raise DatasheetError(f"{root / 'signoff'} holds no configuration")
    configs = [load_config(path, root) for path in paths]
    build = locate(run_folder, [config.name for config in configs])
    run = run_name(given_name, build)
    entries = read_pending(root / "signoff/pending")
    say(f"configurations {', '.join(path.name for path in paths)} from {root}; results from {build}; {run}")

    # Read every configuration's values and report
    summaries, reports, verdicts = [], {}, []
    for config in configs:
        folder = build / config.name
        values = read_values(folder / "spec/values.csv", config)
        reports[config.name] = read_report(folder / "report.json", config)
        verdicts.append(f"signoff/{config.path.name} ended SIGNOFF {reports[config.name]['verdict']}")
        found = summarise(config, folder / "spec", values, entries)
        say(f"{config.name}: {sum(len(v) for v in values.values())} values of {len(found)} rows, "
            f"{sum(1 for s in found if not s.values)} not measured, verdict {reports[config.name]['verdict']}")
        summaries += found

    # Write the tables
    corners = list(dict.fromkeys(corner for config in configs for corner in config.corners))
    names = [bench for config in configs for bench in config.benches]
    shared = {bench for bench in names if names.count(bench) > 1}
    locked = [summary for summary in summaries if summary.row.locked]
    own = [summary for summary in summaries if not summary.row.locked]
    files = ", ".join(f"signoff/{path.name}" for path in paths)
    parts = {
        "generated": f"This file is generated by doc/datasheet.py from doc/datasheet.in.md, {files} with their "
                     f"limits, signoff/pending, and the values.csv and report.json of the {run}. "
                     "Edit those, not this file.",
        "run": run,
        "verdicts": " and ".join(verdicts) + ".",
        "specification_rows": results_table(locked, corners, run, shared),
        "own_rows": results_table(own, corners, run, shared),
        "figures": figures_table(configs, reports, build, run, entries),
    }
    return fill(Path(template).read_text(), parts, root)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a finished sign-off run.")
    parser.add_argument("run", type=Path, help="the run's project root, its build folder or build/signoff")
    parser.add_argument("--run-name", help='how the datasheet names the run, for example "CI run of 49b04d9"')
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    parser.add_argument("--project", type=Path, help="the project root whose configurations to read")
    arguments = parser.parse_args(argv)
    try:
        text = build_datasheet(arguments.run, arguments.run_name, arguments.template, arguments.project)
    except DatasheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    say(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
