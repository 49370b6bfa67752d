"""Resistor marker layers that Magic leaves out of an IHP GDS."""

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: gds_resistor_layers.py FILE.gds")
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    polyres = layout.layer(*POLYRES)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)

    # Mark every resistor cell that the kit's generators drew
    patched = 0
    for cell in layout.each_cell():
        name = cell.name
        if not (name.startswith("rppd_") or name.startswith("rhigh_")):
            continue
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        cell.shapes(extblock).insert(body)
        # rhigh takes nSD identical to its pSD over the body
        if name.startswith("rhigh_"):
            implant = db.Region(cell.shapes(psd)).interacting(body)
            cell.shapes(nsd).insert(implant)
        patched += 1
        print(f"gds_resistor_layers: {name}: EXTBlock" + (" and nSD" if name.startswith("rhigh_") else ""))

    layout.write(path)
    print(f"gds_resistor_layers: {patched} resistor cells marked in {path}")


if __name__ == "__main__":
    main()
