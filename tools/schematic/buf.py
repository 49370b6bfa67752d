#!/usr/bin/env python3
"""Output buffer schematic"""
import xschem
from xschem import four_digits as fmt

# stage: (wn, ngn, wp, ngp, nmos reason, pmos reason)
STAGES = [
    (0.5, 1, 1.2, 1,
     "W=0.5u: fixed, same load as div input on x2",
     "W=1.2u: fixed, same load as div input on x2"),
    (1.8, 1, 5.0, 1,
     "W=1.8u: taper 4",
     "W=5u: P/N 2.8 nulls duty change"),
    (8.0, 2, 20.0, 4,
     "W=8u ng=2: taper 4",
     "W=20u ng=4: P/N 2.5 balances out edges"),
    (26.0, 8, 70.4, 16,
     "W=26u ng=8: taper 3.4, 44 ps fall into 200 fF",
     "W=70.4u ng=16: P/N 2.7 for equal out edges"),
]
WIRE = {  # net: (device terminals, route um)
    "in": (2, 10), "n1": (4, 10), "n2": (4, 20), "n3": (4, 30), "out": (2, 40),
}
VDD_WIRE = (2 * 4, 60)

sheet = xschem.Sheet()
lines = sheet.lines


def mos(kind, name, x, y, w, ng, note):
    lines.append(xschem.mos(kind, name, x, y, w, 0.13, ng, fmt))
    sheet.text(x - 60, y - 100 if kind == "pmos" else y + 50, note)


def cpara(name, x, y, net, ref, terminals, route):
    c = xschem.wire_capacitance(terminals, route)
    lines.append(xschem.wire_load(name, x, y, f"{c:.3g}"))
    sheet.label(x, y - 30, net)
    sheet.label(x, y + 30, ref)
    sheet.text(x + 20, y + 40, f"{terminals} terminals, {route} um route")


def main():
    path = xschem.output_path(__file__)

    # Place the ports
    lines.append(xschem.port("ipin", 1, -200, -250, "in"))
    lines.append(xschem.port("opin", 2, -120, -250, "out"))
    lines.append(xschem.port("iopin", 3, -120, -220, "vdd"))
    lines.append(xschem.port("iopin", 4, -120, -190, "vss"))

    # Draw the inverter chain
    nets = ["in", "n1", "n2", "n3", "out"]
    for i, (wn, ngn, wp, ngp, rn, rp) in enumerate(STAGES):
        x = i * 400
        a, y = nets[i], nets[i + 1]
        mos("pmos", f"MP{i + 1}", x, -40, wp, ngp, rp)
        sheet.label(x + 20, -70, "vdd")
        sheet.label(x - 20, -40, a, 0)
        sheet.label(x + 20, -10, y)
        sheet.label(x + 20, -40, "vdd")
        mos("nmos", f"MN{i + 1}", x, 60, wn, ngn, rn)
        sheet.label(x + 20, 30, y)
        sheet.label(x - 20, 60, a, 0)
        sheet.label(x + 20, 90, "vss")
        sheet.label(x + 20, 60, "vss")

    # Add the wire loads
    for i, net in enumerate(nets):
        terminals, route = WIRE[net]
        cpara(f"C{i + 1}", i * 400 - 100, 250, net, "vss", terminals, route)
    cpara("C6", 1700, 250, "vdd", "vss", *VDD_WIRE)

    xschem.write(path, lines, -220, -300)
    print(f"wrote {path}: {2 * len(STAGES)} MOS")


if __name__ == "__main__":
    main()
