"""Xschem schematic writers"""
import argparse
from pathlib import Path

# Diffusion lengths and minimum finger width of the kit, um
Z1, Z2, WMIN = 0.34, 0.38, 0.15

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

MOS_FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


def four_decimals(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def four_digits(value):
    return f"{value:.4g}"


def junctions(width, fingers):
    """Return source and drain areas (um2) and perimeters (um) by the ng formulas of sg13g2_moslv_mod.lib."""
    finger = max(width / fingers, WMIN)
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    area_s = finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2)
    area_d = finger * Z2 / 2 * fingers
    perimeter_s = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2)
    perimeter_d = (finger + Z2) * fingers
    return area_s, area_d, perimeter_s, perimeter_d


def wire_capacitance(terminals, route):
    """Return the wire load in fF: 0.3 fF a terminal plus 0.1 fF per um of route, at least 0.5 fF."""
    return max(0.5, 0.3 * terminals + 0.1 * route)


def instance(symbol, x, y, attributes, flip=0):
    return f"C {{{symbol}}} {x} {y} 0 {flip} {{{attributes}}}"


def mos(kind, name, x, y, width, length, fingers, number):
    """Return an sg13_lv_nmos or sg13_lv_pmos instance with its junctions, numbers written by number()."""
    area_s, area_d, perimeter_s, perimeter_d = junctions(width, fingers)
    model = f"sg13_lv_{kind}"
    attributes = (
        f"name={name} l={number(length)}u w={number(width)}u ng={fingers} m=1 model={model} spiceprefix=X\n"
        f"{MOS_FORMAT}\n"
        f"as={number(area_s)}p ad={number(area_d)}p ps={number(perimeter_s)}u pd={number(perimeter_d)}u\n")
    return instance(f"sg13g2_pr/{model}.sym", x, y, attributes)


def label(number, x, y, net, right=True):
    return instance("devices/lab_pin.sym", x, y, f"name=l{number} lab={net}", 1 if right else 0)


def port(kind, number, x, y, net):
    return instance(f"devices/{kind}.sym", x, y, f"name=p{number} lab={net}")


def text(x, y, body, size=0.2):
    return f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}"


def wire_load(name, x, y, value):
    """Return a cap_cpara instance, value being the capacitance in fF already written as text."""
    return instance("sg13g2_pr/cap_cpara.sym", x, y, f"name={name} model=cparasitic C={value}f spiceprefix=X")


class Sheet:
    """Schematic lines with net labels numbered from l1"""

    def __init__(self):
        self.lines = []
        self.labels = 0

    def label(self, x, y, net, right=True):
        self.labels += 1
        self.lines.append(label(self.labels, x, y, net, right))

    def text(self, x, y, body, size=0.2):
        self.lines.append(text(x, y, body, size))


def output_path(script):
    """Parse the command line of the script NAME.py and return the path of NAME.sch."""
    script = Path(script).resolve()
    cell = script.stem
    parser = argparse.ArgumentParser(description=f"Write the {cell} schematic.")
    parser.add_argument("--out", type=Path, default=script.parents[2] / "cells",
                        help="folder for the schematic (default: cells of the repository)")
    return parser.parse_args().out / f"{cell}.sch"


def write(path, lines, x, y):
    """Write the header, a note at (x, y) that names the script, and the lines."""
    # Put the note first, so instance names and lines that depend on position stay as they were
    note = text(x, y, f"Written by tools/schematic/{path.stem}.py. Change the script and rerun it.")
    content = "\n".join(HEADER + [note] + lines) + "\n"

    # Leave an unchanged file alone, so make does not remake its netlist
    if path.is_file() and path.read_bytes() == content.encode("ascii"):
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(content, encoding="ascii")
