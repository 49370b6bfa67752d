#!/usr/bin/env python3
"""Logic loads on the analog core's nets"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build/flow/results/ihp-sg13g2/maupil/base"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SET_RC = "platforms/ihp-sg13g2/setRC.tcl"
NETS = ("fb", "late0", "late1")
RUN_LAYER = "Metal3"

# Liberty capacitance is in pF and the platform's RC figures in pF per um
FEMTO_PER_PICO = 1000.0


@dataclass
class Net:
    name: str
    pins: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    clock: bool = False
    lengths: dict = field(default_factory=dict)


@dataclass
class Design:
    units: float
    die: tuple
    cells: dict
    places: dict
    ports: dict
    nets: dict


@dataclass
class Load:
    net: str
    pins: list
    pin_ff: float
    wire_um: float
    layer: str
    wire_ff: float
    routed: bool
    run_um: float
    run_ff: float

    @property
    def total_ff(self):
        return self.pin_ff + self.wire_ff + self.run_ff


# DEF

def statements(text, section):
    """The statements of one DEF section, each a list of tokens without its ';'."""
    match = re.search(rf"^\s*{section}\s+\d+\s*;(.*?)^\s*END\s+{section}\b", text, re.S | re.M)
    if not match:
        raise ValueError(f"the DEF has no {section} section")
    body = re.sub(r"#[^\n]*", "", match.group(1))
    found = []
    for chunk in body.split(";"):
        tokens = chunk.split()
        if not tokens:
            continue
        if tokens[0] != "-" or len(tokens) < 2:
            raise ValueError(f"unparsed {section} statement: {' '.join(tokens[:8])}")
        found.append(tokens)
    return found


def point(tokens, at, last):
    """A DEF point '( x y [ext] )' from tokens[at], with '*' for the last value."""
    if at >= len(tokens) or tokens[at] != "(":
        raise ValueError(f"expected '(' at '{' '.join(tokens[at:at + 4])}'")
    try:
        close = tokens.index(")", at)
    except ValueError:
        raise ValueError("unclosed point in the DEF") from None
    values = tokens[at + 1:close]
    if len(values) not in (2, 3):
        raise ValueError(f"bad point ( {' '.join(values)} ) in the DEF")
    coords = []
    for index, value in enumerate(values[:2]):
        if value == "*":
            if last is None:
                raise ValueError("a '*' point with no point before it")
            coords.append(last[index])
        else:
            try:
                coords.append(int(value))
            except ValueError:
                raise ValueError(f"bad coordinate '{value}' in the DEF") from None
    return tuple(coords), close + 1


def wiring(tokens, at, lengths):
    """Add the lengths of one ROUTED, FIXED or COVER block to lengths, by layer in
    database units, and return the index after it."""
    while at < len(tokens):
        layer = tokens[at]
        at += 1
        while at < len(tokens) and tokens[at] in ("TAPER", "TAPERRULE", "STYLE", "MASK"):
            at += 1 if tokens[at] == "TAPER" else 2
        last, via = None, False
        while at < len(tokens) and tokens[at] not in ("NEW", "+"):
            word = tokens[at]
            if word == "(":
                if via:
                    raise ValueError(f"net wiring goes on after a via on {layer}; only one via a segment is read")
                here, at = point(tokens, at, last)
                if last is not None:
                    lengths[layer] = lengths.get(layer, 0) + abs(here[0] - last[0]) + abs(here[1] - last[1])
                last = here
            elif word == "RECT":
                close = tokens.index(")", at) if ")" in tokens[at:] else -1
                if tokens[at + 1:at + 2] != ["("] or close - at != 6:
                    raise ValueError(f"bad RECT on {layer}")
                at = close + 1
            elif word in ("MASK", "VIRTUAL"):
                at += 2 if word == "MASK" else 1
            elif last is not None and not via:
                via = True
                at += 1
            else:
                raise ValueError(f"unparsed wiring word '{word}' on {layer}")
        if last is None:
            raise ValueError(f"a wiring segment on {layer} without a point")
        if at >= len(tokens) or tokens[at] == "+":
            return at
        at += 1
    return at


def read_net(tokens):
    net = Net(tokens[1])
    at = 2
    while at < len(tokens) and tokens[at] == "(":
        try:
            close = tokens.index(")", at)
        except ValueError:
            raise ValueError(f"net {net.name}: unclosed connection") from None
        words = tokens[at + 1:close]
        if len(words) != 2:
            raise ValueError(f"net {net.name}: bad connection ( {' '.join(words)} )")
        if words[0] == "PIN":
            net.ports.append(words[1])
        else:
            net.pins.append((words[0], words[1]))
        at = close + 1
    while at < len(tokens):
        if tokens[at] != "+":
            raise ValueError(f"net {net.name}: unparsed word '{tokens[at]}'")
        key = tokens[at + 1] if at + 1 < len(tokens) else ""
        if key in ("ROUTED", "FIXED", "COVER", "NOSHIELD"):
            at = wiring(tokens, at + 2, net.lengths)
        elif key == "USE":
            net.clock = tokens[at + 2] == "CLOCK"
            at += 3
        else:
            at += 2
            while at < len(tokens) and tokens[at] != "+":
                at += 1
    return net


def placement(tokens):
    for key in ("PLACED", "FIXED", "COVER"):
        if key in tokens:
            at = tokens.index(key) + 1
            spot, _ = point(tokens, at, None)
            return spot
    return None


def read_def(text):
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    die = re.search(r"^\s*DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", text, re.M)
    if not units or not die:
        raise ValueError("the DEF lacks its UNITS or DIEAREA line")
    cells, places = {}, {}
    for tokens in statements(text, "COMPONENTS"):
        if len(tokens) < 3:
            raise ValueError(f"component {tokens[1]} has no cell")
        cells[tokens[1]] = tokens[2]
        places[tokens[1]] = placement(tokens)
    ports = {}
    for tokens in statements(text, "PINS"):
        ports[tokens[1]] = placement(tokens)
    nets = {}
    for tokens in statements(text, "NETS"):
        net = read_net(tokens)
        nets[net.name] = net
    x0, y0, x1, y1 = (int(value) for value in die.groups())
    return Design(float(units.group(1)), (x1 - x0, y1 - y0), cells, places, ports, nets)


# Liberty

def read_liberty(text):
    """Input pin capacitance in pF of every cell's pins, {cell: {pin: value}}."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    token = re.compile(r'(\w+)\s*\(([^)]*)\)\s*\{|\}|(\w+)\s*:\s*"?([^;"]*)"?\s*;')
    stack, pins = [], {}
    for match in token.finditer(text):
        group, name, attribute, value = match.groups()
        if group:
            stack.append((group, name.strip().strip('"')))
        elif attribute:
            if attribute == "capacitance" and len(stack) >= 2 and stack[-1][0] == "pin" and stack[-2][0] == "cell":
                try:
                    pins.setdefault(stack[-2][1], {})[stack[-1][1]] = float(value)
                except ValueError:
                    raise ValueError(f"bad capacitance '{value}' on {stack[-2][1]}/{stack[-1][1]}") from None
        else:
            if not stack:
                raise ValueError("unbalanced '}' in the Liberty")
            stack.pop()
    if stack:
        raise ValueError(f"the Liberty ends inside {stack[-1][0]} ({stack[-1][1]})")
    if not pins:
        raise ValueError("the Liberty holds no pin capacitance")
    return pins


# Platform RC

def read_rc(text):
    """Capacitance in pF per um: {layer: value}, with 'signal' and 'clock' for the
    average wire figures."""
    figures = {}
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if not words or words[0] not in ("set_layer_rc", "set_wire_rc"):
            continue
        options = {}
        for index, word in enumerate(words[1:-1], 1):
            if word.startswith("-"):
                options[word[1:]] = words[index + 1]
        if "via" in options or "capacitance" not in options:
            continue
        if words[0] == "set_layer_rc":
            name = options.get("layer")
        else:
            name = "clock" if "-clock" in words else "signal" if "-signal" in words else None
        if name is None:
            raise ValueError(f"unparsed RC line: {line.strip()}")
        try:
            figures[name] = float(options["capacitance"])
        except ValueError:
            raise ValueError(f"bad capacitance in: {line.strip()}") from None
    if not figures:
        raise ValueError("the RC settings hold no capacitance figure")
    return figures


# Loads

def half_perimeter(design, net):
    spots = [design.places.get(instance) for instance, _ in net.pins]
    spots += [design.ports.get(port) for port in net.ports]
    if any(spot is None for spot in spots) or len(spots) < 2:
        raise ValueError(f"net {net.name}: a pin or port has no placement, so there is no half-perimeter")
    xs, ys = [spot[0] for spot in spots], [spot[1] for spot in spots]
    return max(xs) - min(xs) + max(ys) - min(ys)


def load(design, liberty, rc, name, run_um, run_layer=RUN_LAYER):
    if name not in design.nets:
        raise ValueError(f"the DEF has no net {name}")
    net = design.nets[name]
    if not net.pins:
        raise ValueError(f"net {name} reaches no cell pin")
    pins, pin_pf = [], 0.0
    for instance, pin in net.pins:
        cell = design.cells.get(instance)
        if cell is None:
            raise ValueError(f"net {name}: instance {instance} is not among the components")
        if pin not in liberty.get(cell, {}):
            raise ValueError(f"net {name}: the Liberty has no capacitance for {cell}/{pin}")
        pins.append(f"{cell}/{pin}")
        pin_pf += liberty[cell][pin]

    # Take the routed length on its most used layer, else the placement's half-perimeter
    routed = bool(net.lengths)
    if routed:
        length = sum(net.lengths.values()) / design.units
        layer = max(net.lengths, key=net.lengths.get)
    else:
        length = half_perimeter(design, net) / design.units
        layer = "clock" if net.clock else "signal"
    for needed in (layer, run_layer):
        if needed not in rc:
            raise ValueError(f"the RC settings have no capacitance for {needed}")
    return Load(name, pins, FEMTO_PER_PICO * pin_pf, length, layer, FEMTO_PER_PICO * rc[layer] * length, routed,
                run_um, FEMTO_PER_PICO * rc[run_layer] * run_um)


def pin_summary(pins):
    counts = {}
    for pin in pins:
        counts[pin] = counts.get(pin, 0) + 1
    return ", ".join(f"{count} {pin}" for pin, count in counts.items())


def table(loads, run_layer=RUN_LAYER):
    lines = [f"{'net':6} {'pins':28} {'pin_ff':>7} {'wire_um':>8} {'layer':7} {'wire_ff':>8} "
             f"{'run_um':>7} {'run_ff':>7} {'total_ff':>8}"]
    for item in loads:
        where = item.layer if item.routed else f"{item.layer} (hpwl)"
        lines.append(f"{item.net:6} {pin_summary(item.pins):28} {item.pin_ff:7.2f} {item.wire_um:8.1f} "
                     f"{where:7} {item.wire_ff:8.2f} {item.run_um:7.1f} {item.run_ff:7.2f} {item.total_ff:8.2f}")
    lines.append(f"run: {run_layer}, from the logic's port to the analog core's pin, length assumed")
    return "\n".join(lines)


def spice_lines(loads, run_layer=RUN_LAYER):
    lines = []
    for item in loads:
        inside = "routed" if item.routed else "half-perimeter"
        lines.append(f"* {item.net}: {pin_summary(item.pins)}, typ_1p20V_25C")
        lines.append(f"xpin_{item.net} {item.net} vss cparasitic c={item.pin_ff:.2f}f")
        lines.append(f"* {item.net}: {item.wire_um:.1f} um {inside} on {item.layer} in the logic, "
                     f"{item.run_um:.1f} um on {run_layer} to the core")
        lines.append(f"xw_{item.net} {item.net} vss cparasitic c={item.wire_ff + item.run_ff:.2f}f")
    return "\n".join(lines)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"logic_loads: {what} {path} is missing")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input pins and wire of the logic on the analog core's nets")
    parser.add_argument("results", nargs="?", default=str(RESULTS),
                        help="the flow's results folder (6_final.def is read) or a DEF file")
    parser.add_argument("--liberty", help=f"Liberty of the pins (default $PDK_ROOT/{LIBERTY})")
    parser.add_argument("--rc", help=f"the platform's RC settings (default $FLOW_HOME/{SET_RC})")
    parser.add_argument("--nets", nargs="+", default=list(NETS))
    parser.add_argument("--run-um", type=float,
                        help="wire from the logic's port to the analog core (default one side of the logic's die)")
    parser.add_argument("--run-layer", default=RUN_LAYER)
    parser.add_argument("--spice", action="store_true", help="print the lines for spice/core.spice")
    args = parser.parse_args(argv)

    results = Path(args.results)
    path = results / "6_final.def" if results.is_dir() else results
    liberty_path = args.liberty or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    if args.rc:
        rc_path = args.rc
    elif "FLOW_HOME" in os.environ:
        rc_path = Path(os.environ["FLOW_HOME"]) / SET_RC
    else:
        raise SystemExit("logic_loads: give --rc or set FLOW_HOME")
    print(f"logic_loads: reading {path}", file=sys.stderr)
    try:
        design = read_def(read_text(path, "DEF"))
        print(f"logic_loads: reading {liberty_path}", file=sys.stderr)
        liberty = read_liberty(read_text(liberty_path, "Liberty"))
        rc = read_rc(read_text(rc_path, "RC settings"))
        run_um = args.run_um if args.run_um is not None else max(design.die) / design.units
        loads = [load(design, liberty, rc, name, run_um, args.run_layer) for name in args.nets]
    except ValueError as error:
        raise SystemExit(f"logic_loads: {error}")
    print(f"logic_loads: wire figures from {rc_path}", file=sys.stderr)
    print(spice_lines(loads, args.run_layer) if args.spice else table(loads, args.run_layer))


if __name__ == "__main__":
    main()
