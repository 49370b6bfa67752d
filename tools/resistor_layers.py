"""Resistor marker layers for a GDS written by Magic."""
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
PSD = (14, 0)


def mark(layout):
    """Add EXTBlock over every rppd and rhigh body, and nSD where an rhigh has pSD.

    Magic writes neither, and the kit's deck needs both: EXTBlock on every
    poly resistor, and nSD identical to pSD over an rhigh (Rhi.b).
    """
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    psd = layout.layer(*PSD)
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith(("rppd", "rhigh")):
            continue
        bodies = db.Region(cell.begin_shapes_rec(polyres))
        if bodies.is_empty():
            raise ValueError(f"resistor cell {cell.name} has no body on {POLYRES}")
        cell.shapes(extblock).insert(bodies)
        if cell.name.startswith("rhigh"):
            implant = db.Region(cell.begin_shapes_rec(psd)).interacting(bodies)
            if implant.is_empty():
                raise ValueError(f"rhigh cell {cell.name} has no pSD over its body")
            cell.shapes(nsd).insert(implant)
        marked += 1
    return marked


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: resistor_layers.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(sys.argv[1])
    marked = mark(layout)
    print(f"resistor_layers: marked {marked} resistor cells")
    layout.write(sys.argv[2])


if __name__ == "__main__":
    main()
