#!/usr/bin/env python3
"""Phase-frequency detector schematic"""
import xschem
from xschem import four_decimals as fmt

PORTS = [("ref", "ipin"), ("fb", "ipin"), ("loop_en", "ipin"),
         ("up", "opin"), ("upb", "opin"), ("dn", "opin"), ("dnb", "opin"),
         ("vdd", "iopin"), ("vss", "iopin")]

# Sizes, um
IN_N, IN_P = 0.5, 1.2
SENSE_N, SENSE_P = 0.42, 0.84
NAND_N, NAND_P = 1.2, 0.84
DLY_N, DLY_P, DLY_L = 0.6, 1.0, 0.13
EN_N, EN_P = 0.42, 0.64
NOR_N, NOR_P = 2.0, 2.0
GATE_N, GATE_P = 3.0, 2.4
TG_N, TG_P = 0.84, 1.68
PRE_N, PRE_P = 0.84, 2.8
DRV_N, DRV_P = 1.0, 2.4

devices = []   # (name, kind, d, g, s, b, w, l, reason)
cells = []     # (name, sym, pins, reason)


def mos(name, kind, d, g, s, w, reason, l=0.13):
    b = "vss" if kind == "n" else "vdd"
    devices.append((name, kind, d, g, s, b, w, l, reason))


def inv(tag, a, y, wn, wp, reason_n, reason_p, l=0.13):
    mos("MP" + tag, "p", y, a, "vdd", wp, reason_p, l)
    mos("MN" + tag, "n", y, a, "vss", wn, reason_n, l)


# Buffer ref and fb
for port in ("ref", "fb"):
    inv(port + "1", port, port + "_b", IN_N, IN_P,
        "0.5u: same buffer on ref and fb", "1.2u: equal rise and fall into the flop")
    inv(port + "2", port + "_b", port + "_clk", IN_N, IN_P,
        "0.5u: same buffer on ref and fb", "1.2u: drives one flop CLK pin")

# Add the flops
cells.append(("xup", "sg13g2_dfrbp_1",
              {"CLK": "ref_clk", "D": "vdd", "RESET_B": "rst_b", "Q": "q_up", "Q_N": "qn_up"},
              "kit flop, D tied high, reset by rst_b"))
cells.append(("xdn", "sg13g2_dfrbp_1",
              {"CLK": "fb_clk", "D": "vdd", "RESET_B": "rst_b", "Q": "q_dn", "Q_N": "qn_dn"},
              "kit flop, D tied high, reset by rst_b"))

# Detect the reset with a NAND of the flop states, buffered from Q_N to keep its load off Q
for side in ("up", "dn"):
    inv("sense" + side, "qn_" + side, "sense_" + side, SENSE_N, SENSE_P,
        "0.42u: sharp edge into the NAND", "0.84u: sharp edge into the NAND")
mos("MPnand1", "p", "both_b", "sense_up", "vdd", NAND_P, "0.84u: pull-up only ends the reset")
mos("MPnand2", "p", "both_b", "sense_dn", "vdd", NAND_P, "0.84u: pull-up only ends the reset")
mos("MNnand1", "n", "both_b", "sense_up", "nand_x", NAND_N, "1.2u: stacked, sets the detect edge")
mos("MNnand2", "n", "nand_x", "sense_dn", "vss", NAND_N, "1.2u: stacked, sets the detect edge")

# Delay the reset
inv("dly", "both_b", "both_dly", DLY_N, DLY_P,
    "0.6u: sets the reset width", "1u: sets the reset width, drives the 4u NOR input", DLY_L)

# Invert the enable
inv("en", "loop_en", "en_b", EN_N, EN_P, "0.42u: static enable", "0.64u: static enable")

# Drive rst_b with a NOR, low while both flops are set or loop_en is low
mos("MPnor1", "p", "nor_x", "en_b", "vdd", NOR_P, "2u: stacked, releases RESET_B")
mos("MPnor2", "p", "rst_b", "both_dly", "nor_x", NOR_P, "2u: stacked, releases RESET_B")
mos("MNnor1", "n", "rst_b", "both_dly", "vss", NOR_N, "2u: fast rst_b fall into 20 fF")
mos("MNnor2", "n", "rst_b", "en_b", "vss", NOR_N, "2u: holds rst_b low when disabled")

# Gate the outputs, forced low by rst_b so the outputs skip the slow flop reset
for side in ("up", "dn"):
    q = "q_" + side
    g = side + "_g"
    mos("MPg" + side + "1", "p", g, q, "vdd", GATE_P, "2.4u: matches the rst_b pull-up")
    mos("MPg" + side + "2", "p", g, "rst_b", "vdd", GATE_P, "2.4u: fast %s fall after rst_b" % side)
    mos("MNg" + side + "1", "n", g, q, side + "_x", GATE_N, "3u: stacked, settles %s before reset" % g)
    mos("MNg" + side + "2", "n", side + "_x", "rst_b", "vss", GATE_N, "3u: stacked, settles %s before reset" % g)
    mos("MNtg" + side, "n", side + "_pass", "vdd", g, TG_N, "0.84u: pass gate delay equals the pre-driver")
    mos("MPtg" + side, "p", side + "_pass", "vss", g, TG_P, "1.68u: pass gate delay equals the pre-driver")
    inv(side + "1", side + "_pass", side, DRV_N, DRV_P,
        "1u: 8 fF pump load", "2.4u: 8 fF pump load")
    inv(side + "2", g, side + "_mid", PRE_N, PRE_P,
        "0.84u: pre-driver of %sb" % side, "2.8u: centers the %s/%sb crossing" % (side, side))
    inv(side + "3", side + "_mid", side + "b", DRV_N, DRV_P,
        "1u: same driver as %s" % side, "2.4u: same driver as %s" % side)

# Estimate the wire loads
route = {"sense_up": 8, "sense_dn": 8, "ref": 5, "fb": 5, "loop_en": 5, "ref_clk": 5, "fb_clk": 5,
         "q_up": 5, "q_dn": 5, "qn_up": 10, "qn_dn": 10, "rst_b": 20, "en_b": 5,
         "up": 3, "upb": 3, "dn": 3, "dnb": 3, "vdd": 40}
terminals = {}
for name, kind, d, g, s, b, w, l, reason in devices:
    for net in (d, g, s):
        terminals[net] = terminals.get(net, 0) + 1
for name, sym, pins, reason in cells:
    for net in list(pins.values()) + ["vdd", "vss"]:
        terminals[net] = terminals.get(net, 0) + 1
caps = []
for net in sorted(terminals):
    if net == "vss":
        continue
    c = xschem.wire_capacitance(terminals[net], route.get(net, 2))
    caps.append(("C" + net, net, round(c, 1)))

path = xschem.output_path(__file__)
sheet = xschem.Sheet()
lines = sheet.lines
sheet.text(-400, -700, "Tristate phase-frequency detector")

# Place the ports in subcircuit order
for i, (net, sym) in enumerate(PORTS):
    lines.append(xschem.port(sym, i + 1, -400, -600 + 30 * i, net))

# Draw the transistors on a grid
x0, y0, dx, dy, per_row = 0, 0, 500, 200, 6
for i, (name, kind, d, g, s, b, w, l, reason) in enumerate(devices):
    x = x0 + dx * (i % per_row)
    y = y0 + dy * (i // per_row)
    lines.append(xschem.mos("nmos" if kind == "n" else "pmos", name, x, y, w, l, 1, fmt))
    top, bot = (d, s) if kind == "n" else (s, d)
    sheet.label(x + 20, y - 30, top, 1)
    sheet.label(x - 20, y, g, 0)
    sheet.label(x + 20, y + 30, bot, 1)
    sheet.label(x + 20, y, b, 1)
    if reason:
        sheet.text(x + 60, y - 60, reason)

# Draw the kit cells
ybase = y0 + dy * ((len(devices) + per_row - 1) // per_row) + 150
pin_xy = {"CLK": (-90, -20), "D": (-90, 0), "RESET_B": (-90, 20), "Q": (90, -20), "Q_N": (90, 0)}
for i, (name, sym, pins, reason) in enumerate(cells):
    x, y = x0 + 500 * i + 100, ybase
    lines.append(xschem.instance(f"sg13g2_stdcells/{sym}.sym", x, y, f"name={name} VDD=vdd VSS=vss prefix=sg13g2_"))
    for pin, net in pins.items():
        px, py = pin_xy[pin]
        sheet.label(x + px, y + py, net, 1 if px > 0 else 0)
    sheet.text(x - 80, y - 70, reason)

# Add the wire loads
ybase += 200
for i, (name, net, c) in enumerate(caps):
    x = x0 + 150 * (i % 10)
    y = ybase + 150 * (i // 10)
    lines.append(xschem.wire_load(name, x, y, fmt(c)))
    sheet.label(x, y - 30, net, 1)
    sheet.label(x, y + 30, "vss", 1)

xschem.write(path, lines, -420, -660)
print("wrote", path, len(devices), "MOS", len(cells), "cells", len(caps), "caps")
